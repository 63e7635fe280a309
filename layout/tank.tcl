# resvane_tank: the tank side of the Resvane core (cross-coupled pair, varactors, switched bank,
# fixed MIM pair), drawn with the kit's device generators and wired with explicit paint and vias.
# Sourced inside a Magic batch session started with the kit's magicrc; it saves every cell it
# draws into Magic's current directory and neither changes directory nor quits.
#
# Coordinates are um, in the block's frame: the core's symmetry axis at x = 0, bottom edge y = 0.
# The left half carries TP, the right half TN; every tank-side shape on the left is painted with
# its mirror image on the right (tank_mpaint, mirrored instances), so TP and TN see equal
# capacitance. Floorplan, centre outwards: pair and bank switches on the axis (pair on top,
# switches and bit inverters below it), the inner-node pull-downs beside the switches, bias
# resistors beside them, MIMs (fixed MIM, bit-0 MIM, two bit-1 MIMs), varactor stack outermost.
# TP/TN bars on met4 + met5 along the top.

# Side of each fixed MIM (XCF1/XCF2), um. Re-sized after extraction to re-centre the tank;
# the floorplan leaves room for 14.8 .. 22.2 um (+-20 %).
set tank_cf_side 16.8

# ---------------------------------------------------------------------------------------------
# Helpers (all names carry the tank_ prefix: the core's top sources other blocks' scripts too)
# ---------------------------------------------------------------------------------------------

# um to Magic internal units (0.005 um)
proc tank_i {v} { return [expr {int(round($v * 200.0))}] }

proc tank_paint {layer x1 y1 x2 y2} {
    box values [tank_i $x1] [tank_i $y1] [tank_i $x2] [tank_i $y2]
    paint $layer
}

# paint a shape and its mirror image about x = 0
proc tank_mpaint {layer x1 y1 x2 y2} {
    tank_paint $layer $x1 $y1 $x2 $y2
    tank_paint $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# A via (Magic contact area x1..x2, y1..y2) with both metals grown around it far enough for the
# kit's enclosure rules in both directions.
proc tank_via {type x1 y1 x2 y2} {
    switch -- $type {
        mcon { set lo li;     set hi metal1; set glo 0.0;  set ghi 0.06 }
        via1 { set lo metal1; set hi metal2; set glo 0.06; set ghi 0.06 }
        via2 { set lo metal2; set hi metal3; set glo 0.06; set ghi 0.04 }
        via3 { set lo metal3; set hi metal4; set glo 0.06; set ghi 0.04 }
        via4 { set lo metal4; set hi metal5; set glo 0.0;  set ghi 0.13 }
    }
    tank_paint $lo [expr {$x1-$glo}] [expr {$y1-$glo}] [expr {$x2+$glo}] [expr {$y2+$glo}]
    tank_paint $hi [expr {$x1-$ghi}] [expr {$y1-$ghi}] [expr {$x2+$ghi}] [expr {$y2+$ghi}]
    tank_paint $type $x1 $y1 $x2 $y2
}

proc tank_mvia {type x1 y1 x2 y2} {
    tank_via $type $x1 $y1 $x2 $y2
    tank_via $type [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# A stack of vias from layer `from` to layer `to` on one area (each via on the same rectangle,
# grown to its own minimum where the area is smaller than that).
proc tank_stack {from to x1 y1 x2 y2} {
    set order {li metal1 metal2 metal3 metal4 metal5}
    set vias  {mcon via1 via2 via3 via4}
    set a [lsearch $order $from]
    set b [lsearch $order $to]
    for {set k $a} {$k < $b} {incr k} {
        tank_via [lindex $vias $k] $x1 $y1 $x2 $y2
    }
}

proc tank_mstack {from to x1 y1 x2 y2} {
    tank_stack $from $to $x1 $y1 $x2 $y2
    tank_stack $from $to [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Start a cell from nothing, whatever is on disk or in memory under that name.
proc tank_fresh {name} {
    load $name -silent
    select top cell
    box values -4000000 -4000000 4000000 4000000
    select area
    delete
    erase *
    box values 0 0 0 0
}

# One device cell from the kit's generator.
proc tank_device {name dev params} {
    tank_fresh $name
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $params]
    save $name
}

# Place cell `cell` as instance `inst` with its origin at (x, y) um, orientation as getcell's.
proc tank_place {cell inst x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [tank_i $x]i [tank_i $y]i
    } else {
        getcell $cell $orient child 0 0 parent [tank_i $x]i [tank_i $y]i
    }
    identify $inst
}

proc tank_label {name layer x1 y1 x2 y2} {
    box values [tank_i $x1] [tank_i $y1] [tank_i $x2] [tank_i $y2]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------------------------

# Pair row: 36 fingers of 5.14 um (185.04 um per device over two rows) plus one dummy at each end.
tank_device tank_pair_row sky130_fd_pr__nfet_01v8 {w 5.14 l 0.15 nf 38 guard 1}
# Varactor row: 15 single fingers of 5 um x 0.5 um; four rows a side make the 60 of each half.
tank_device tank_var_row sky130_fd_pr__pfet_01v8 {w 5 l 0.5 nf 15 guard 1}
# Bank switch: 13 fingers of 5 um (bit 0 = one, bit 1 = two in parallel).
tank_device tank_sw sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 13 guard 1}
# Inner-node pull-down, one 1 um finger beside each switch on each side (bit 1 gets two a node).
tank_device tank_pd sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 botc 0}
# Bank MIM unit, 12.4 um x 12.4 um.
tank_device tank_capb sky130_fd_pr__cap_mim_m3_1 {w 12.4 l 12.4}
# Fixed MIM.
tank_device tank_capf sky130_fd_pr__cap_mim_m3_1 [list w $tank_cf_side l $tank_cf_side]
# Bias resistor, 0.35 um x 19.1 um high-resistance poly.
tank_device tank_res sky130_fd_pr__res_high_po_0p35 {w 0.35 l 19.1}
# Off-level dividers: the upper segment alone, the two lower segments in one cell.
tank_device tank_rdiva sky130_fd_pr__res_high_po_0p35 {w 0.35 l 14.7 guard 0}
tank_device tank_rdivb sky130_fd_pr__res_high_po_0p35 {w 0.35 l 19 nx 2 guard 0}
# Bit inverters.
tank_device tank_invn sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 1}
tank_device tank_invp sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 2 guard 1}

# ---------------------------------------------------------------------------------------------
# Block cell
# ---------------------------------------------------------------------------------------------

# finger and diffusion centres (um from the device centre): pair rows, bank switches
proc tank_gx {i} { return [expr {($i - 18.5) * 0.48}] }
proc tank_dx {j} { return [expr {($j - 19) * 0.48}] }
proc tank_sx {j} { return [expr {($j - 6.5) * 0.48}] }

# The block is drawn inside a procedure so that its working variables stay local.
proc tank_build {} {
    global tank_cf_side
    tank_fresh resvane_tank

    # ---- floorplan numbers ----
    set tank_H      60.0     ;# top edge
    set tank_bar_y  51.5     ;# TP/TN bars (met4 + met5) from here to the top edge
    set tank_bar_xi  6.0     ;# inner end of the bars (the corridor |x| < 5 stays free of met4/met5)
    set tank_strap_x1 10.0   ;# TP/TN vertical straps (met4), |x| in [10.0, 12.6]
    set tank_strap_x2 12.6
    set tank_yR1    46.8     ;# pair rows
    set tank_yR2    39.5
    set tank_ys0    24.2     ;# bank switches: bit 0, bit 1 a, bit 1 b
    set tank_ys1a   17.0
    set tank_ys1b    9.8
    set tank_yinv    3.3     ;# bit inverters (both devices' centre)
    set tank_xv    -58.6     ;# varactor stack centre (left)
    set tank_yv    {26.0 33.2 40.4 47.6}
    set tank_ycf    30.7     ;# bottom edge of the fixed MIMs (their plates reach the cross wires)
    set tank_xcf   13.9      ;# inner edge of the fixed MIMs
    set tank_wTP   {28.3 31.3}  ;# cross wire: right fixed MIM bottom plate (TP) to the TP strap
    set tank_wTN   {31.9 34.9}  ;# cross wire: left fixed MIM bottom plate (TN) to the TN strap
    set tank_spine {-2.1 -0.3}  ;# VSS spine (met3) down the axis
    set tank_xb0    0.6      ;# B0 line (met3)
    set tank_xb1    1.8      ;# B1 line (met3)
    set tank_xr0    9.0      ;# bias resistors, |x|
    set tank_xr1    7.0
    set tank_yr    12.8

    # ---- pair ----
    # Units of two fingers (source-drain-source), A = XM1 (drain TP, gate TN), B = XM2.
    # Upper row ABBAABBAA BBAABBAAB, lower row its complement: common centroid in x and y, and the
    # mirror image of each unit about x = 0 is a unit of the other device.
    set tank_pat(R1) {A B B A A B B A A B B A A B B A A B}
    set tank_pat(R2) {B A A B B A A B B A A B B A A B B A}
    # bands (met2) over each row: VSS at the bottom, then the far band, then the near band
    set tank_band(R1,near) TN
    set tank_band(R1,far)  TP
    set tank_band(R2,near) TP
    set tank_band(R2,far)  TN

    tank_place tank_pair_row XPR1 0 $tank_yR1
    tank_place tank_pair_row XPR2 0 $tank_yR2


    foreach r {R1 R2} {
        set yc [set tank_y$r]
        set near $tank_band($r,near)
        set far  $tank_band($r,far)
        # band y ranges
        set by(VSS) [list [expr {$yc-2.42}] [expr {$yc-1.02}]]
        set by($far)  [list [expr {$yc-0.70}] [expr {$yc+0.70}]]
        set by($near) [list [expr {$yc+1.02}] [expr {$yc+2.42}]]
        # VSS band and its taps onto the ring sides
        lassign $by(VSS) b1 b2
        tank_paint metal2 -10.0 $b1 10.0 $b2
        foreach s {-1 1} {
            set xa [expr {$s < 0 ? -9.775 : 9.605}]
            set xb [expr {$xa + 0.17}]
            tank_paint li [expr {$xa-0.035}] [expr {$b1+0.08}] [expr {$xb+0.035}] [expr {$b2-0.08}]
            tank_via mcon $xa [expr {$b1+0.12}] $xb [expr {$b2-0.12}]
            tank_via via1 [expr {$xa-0.045}] [expr {$b1+0.12}] [expr {$xb+0.045}] [expr {$b2-0.12}]
        }
        # TP band runs out to the left strap, TN band to the right strap
        lassign $by(TP) t1 t2
        tank_paint metal2 -12.5 $t1 9.0 $t2
        tank_via via2 -12.4 [expr {$t1+0.1}] -10.2 [expr {$t2-0.1}]
        tank_via via3 -12.35 [expr {$t1+0.12}] -10.25 [expr {$t2-0.12}]
        lassign $by(TN) t1 t2
        tank_paint metal2 -9.0 $t1 12.5 $t2
        tank_via via2 10.2 [expr {$t1+0.1}] 12.4 [expr {$t2-0.1}]
        tank_via via3 10.25 [expr {$t1+0.12}] 12.35 [expr {$t2-0.12}]
        # sources: d0, odd diffusions, d38 on VSS
        set srcs {0 38}
        for {set j 1} {$j < 38} {incr j 2} { lappend srcs $j }
        foreach j $srcs {
            set x [tank_dx $j]
            lassign $by(VSS) b1 b2
            tank_paint metal1 [expr {$x-0.13}] [expr {$b1+0.07}] [expr {$x+0.13}] [expr {$b2-0.07}]
            tank_paint via1 [expr {$x-0.13}] [expr {$b1+0.1}] [expr {$x+0.13}] [expr {$b2-0.1}]
        }
        # units
        for {set k 0} {$k < 18} {incr k} {
            set u [lindex $tank_pat($r) $k]
            if {$u eq "A"} { set dn TP; set gn TN } else { set dn TN; set gn TP }
            # drain stripe to its band
            set x [tank_dx [expr {2*$k+2}]]
            lassign $by($dn) b1 b2
            tank_paint metal1 [expr {$x-0.13}] [expr {$b1+0.07}] [expr {$x+0.13}] [expr {$b2-0.07}]
            tank_paint via1 [expr {$x-0.13}] [expr {$b1+0.1}] [expr {$x+0.13}] [expr {$b2-0.1}]
            # join the unit's two gates with poly above the diffusion
            set g1 [tank_gx [expr {2*$k+1}]]
            set g2 [tank_gx [expr {2*$k+2}]]
            tank_paint poly [expr {$g1-0.075}] [expr {$yc+2.68}] [expr {$g2+0.075}] [expr {$yc+3.01}]
            # gate pad (on the odd gate, top side) up to met2
            tank_paint metal1 [expr {$g1-0.145}] [expr {$yc+2.73}] [expr {$g1+0.145}] [expr {$yc+3.16}]
            tank_paint via1 [expr {$g1-0.13}] [expr {$yc+2.82}] [expr {$g1+0.13}] [expr {$yc+3.08}]
            if {$gn eq $near} {
                tank_paint metal2 [expr {$g1-0.16}] [expr {$yc+2.30}] [expr {$g1+0.16}] [expr {$yc+3.11}]
            } else {
                tank_paint metal2 [expr {$g1-0.19}] [expr {$yc+2.79}] [expr {$g1+0.19}] [expr {$yc+3.11}]
                tank_paint metal3 [expr {$g1-0.17}] [expr {$yc-0.34}] [expr {$g1+0.17}] [expr {$yc+3.13}]
                tank_paint via2 [expr {$g1-0.14}] [expr {$yc+2.81}] [expr {$g1+0.14}] [expr {$yc+3.09}]
                tank_paint via2 [expr {$g1-0.14}] [expr {$yc-0.30}] [expr {$g1+0.14}] [expr {$yc+0.30}]
            }
        }
        # bottom gate pads (even gates) grown to the metal-1 minimum area; the same for g37's top pad
        for {set i 0} {$i < 38} {incr i 2} {
            set x [tank_gx $i]
            tank_paint metal1 [expr {$x-0.145}] [expr {$yc-3.16}] [expr {$x+0.145}] [expr {$yc-2.73}]
        }
        set x [tank_gx 37]
        tank_paint metal1 [expr {$x-0.145}] [expr {$yc+2.73}] [expr {$x+0.145}] [expr {$yc+3.16}]
        # dummy gates (g0 bottom pad, g37 top pad) to the ring
        set x [tank_gx 0]
        tank_paint li [expr {$x-0.165}] [expr {$yc-3.30}] [expr {$x+0.165}] [expr {$yc-2.76}]
        set x [tank_gx 37]
        tank_paint li [expr {$x-0.165}] [expr {$yc+2.76}] [expr {$x+0.165}] [expr {$yc+3.30}]
    }

    # ---- bank switches (each centred on the axis; 13 fingers, so each one is its own mirror image
    # with the P and N inner nodes exchanged) ----
    foreach {inst yc xb xp xn} [list \
            XS0  $tank_ys0  $tank_xb0 -13.75 13.75 \
            XS1A $tank_ys1a $tank_xb1 -36.9 36.9 \
            XS1B $tank_ys1b $tank_xb1 -36.9 36.9] {
        tank_place tank_sw $inst 0 $yc
        # P band (even diffusions) runs out to the left MIM, N band (odd) to the right MIM
        set p1 [expr {$yc-2.3}];  set p2 [expr {$yc-0.25}]
        set n1 [expr {$yc+0.25}]; set n2 [expr {$yc+2.3}]
        tank_paint metal2 $xp $p1 2.84 $p2
        tank_paint metal2 -2.84 $n1 $xn $n2
        for {set j 0} {$j <= 13} {incr j} {
            set x [tank_sx $j]
            if {$j % 2 == 0} {set b1 $p1; set b2 $p2} else {set b1 $n1; set b2 $n2}
            tank_paint metal1 [expr {$x-0.13}] [expr {$b1+0.07}] [expr {$x+0.13}] [expr {$b2-0.07}]
            tank_paint via1 [expr {$x-0.13}] [expr {$b1+0.1}] [expr {$x+0.13}] [expr {$b2-0.1}]
        }
        # gate bars: odd gates (top pads) and even gates (bottom pads), each up to the B line (met3)
        tank_paint metal1 -2.545 [expr {$yc+2.66}] 2.545 [expr {$yc+2.95}]
        tank_paint metal1 -3.025 [expr {$yc-2.95}] 3.025 [expr {$yc-2.66}]
        foreach {y1 y2} [list [expr {$yc+2.675}] [expr {$yc+2.935}] [expr {$yc-2.935}] [expr {$yc-2.675}]] {
            tank_paint via1 [expr {$xb-0.13}] $y1 [expr {$xb+0.13}] $y2
            tank_paint metal2 [expr {$xb-0.19}] [expr {$y1-0.03}] [expr {$xb+0.19}] [expr {$y2+0.03}]
            tank_paint metal3 [expr {$xb-0.17}] [expr {$y1-0.05}] [expr {$xb+0.17}] [expr {$y2+0.05}]
            tank_paint via2 [expr {$xb-0.14}] [expr {$y1-0.01}] [expr {$xb+0.14}] [expr {$y2+0.01}]
        }
        # guard ring to the VSS spine (top and bottom edges)
        foreach {y1 y2} [list [expr {$yc+3.2}] [expr {$yc+3.37}] [expr {$yc-3.37}] [expr {$yc-3.2}]] {
            set ym [expr {($y1+$y2)/2.0}]
            tank_via mcon -2.0 $y1 -0.4 $y2
            tank_via via1 -2.0 [expr {$ym-0.13}] -0.4 [expr {$ym+0.13}]
            tank_via via2 -2.0 [expr {$ym-0.14}] -0.4 [expr {$ym+0.14}]
        }
    }
    # inner nodes into the MIM bottom plates, through plate extensions (met3) beside each MIM, as
    # no via2 may sit under a MIM
    foreach {yc x1 x2} [list $tank_ys0 -13.75 -12.95 $tank_ys1a -37.1 -36.0 $tank_ys1b -37.1 -36.0] {
        tank_paint metal3 $x1 [expr {$yc-2.4}] $x2 [expr {$yc-0.15}]
        tank_paint via2 [expr {$x2-0.7}] [expr {$yc-2.2}] [expr {$x2-0.1}] [expr {$yc-0.35}]
        tank_paint metal3 [expr {-$x2}] [expr {$yc+0.15}] [expr {-$x1}] [expr {$yc+2.4}]
        tank_paint via2 [expr {-$x2+0.1}] [expr {$yc+0.35}] [expr {-$x2+0.7}] [expr {$yc+2.2}]
    }
    # B lines (met3) from the switch gates down to the inverters and the bottom edge
    tank_paint metal3 [expr {$tank_xb0-0.17}] 0 [expr {$tank_xb0+0.17}] [expr {$tank_ys0+2.99}]
    tank_paint metal3 [expr {$tank_xb1-0.17}] 0 [expr {$tank_xb1+0.17}] [expr {$tank_ys1a+2.99}]

    # ---- inner-node pull-downs, between each switch's ring and the bias resistors ----
    # Turned so that the gate contact faces the switch. The drain rises on met1 to its node's band,
    # which lies below the switch's centre for P and above it for N, so the two vias are not mirror
    # images. The gate drops to the switch's lower gate bar and the source joins its ring on li.
    foreach {inst yc} [list XPD0 $tank_ys0 XPD1A $tank_ys1a XPD1B $tank_ys1b] {
        set yd [expr {$yc-1.3}]
        tank_place tank_pd ${inst}P -5.0 $yd 90
        tank_place tank_pd ${inst}N 5.0 $yd 90h
        tank_mpaint metal1 -5.34 [expr {$yd+0.105}] -4.96 [expr {$yc+0.91}]
        tank_via via1 -5.28 [expr {$yc-0.85}] -5.02 [expr {$yc-0.59}]
        tank_via via1 5.02 [expr {$yc+0.59}] 5.28 [expr {$yc+0.85}]
        tank_mpaint metal1 -4.495 [expr {$yc-2.95}] -4.265 [expr {$yd-0.145}]
        tank_mpaint metal1 -4.495 [expr {$yc-2.95}] -3.0 [expr {$yc-2.66}]
        tank_mpaint li -5.2 [expr {$yc-2.1}] -4.9 [expr {$yd-0.22}]
        tank_mpaint li -5.2 [expr {$yc-2.1}] -3.7 [expr {$yc-1.9}]
    }

    # ---- bias resistors (20 kohm each) ----
    tank_place tank_res XR0P [expr {-$tank_xr0}] $tank_yr
    tank_place tank_res XR1P [expr {-$tank_xr1}] $tank_yr
    tank_place tank_res XR0N $tank_xr0 $tank_yr
    tank_place tank_res XR1N $tank_xr1 $tank_yr
    set tank_rt1 [expr {$tank_yr+9.495}]
    # R0P: top end on the A0P band of XS0
    tank_paint metal1 [expr {-$tank_xr0-0.16}] 22.4 [expr {-$tank_xr0+0.16}] 23.8
    tank_paint via1   [expr {-$tank_xr0-0.13}] 22.45 [expr {-$tank_xr0+0.13}] 23.75
    # R0N: top end on the A0N band of XS0
    tank_paint metal1 [expr {$tank_xr0-0.16}] 24.3 [expr {$tank_xr0+0.16}] 25.1
    tank_paint via1   [expr {$tank_xr0-0.13}] 24.6 [expr {$tank_xr0+0.13}] 24.96
    # R1P: top end over the A0P band, jumper (met3) down to the A1P band of XS1A
    tank_paint metal1 [expr {-$tank_xr1-0.16}] 24.0 [expr {-$tank_xr1+0.16}] 24.5
    tank_via via1 [expr {-$tank_xr1-0.13}] 24.16 [expr {-$tank_xr1+0.13}] 24.42
    tank_paint metal2 [expr {-$tank_xr1-0.19}] 24.13 [expr {-$tank_xr1+0.19}] 24.45
    tank_paint via2 [expr {-$tank_xr1-0.14}] 24.15 [expr {-$tank_xr1+0.14}] 24.43
    tank_paint metal3 [expr {-$tank_xr1-0.17}] 14.96 [expr {-$tank_xr1+0.17}] 24.47
    tank_paint via2 [expr {-$tank_xr1-0.14}] 15.0 [expr {-$tank_xr1+0.14}] 16.45
    # R1N: top end, jumper (met3) down to the A1N band of XS1A
    tank_paint metal1 [expr {$tank_xr1-0.16}] 22.4 [expr {$tank_xr1+0.16}] 23.8
    tank_via via1 [expr {$tank_xr1-0.13}] 22.45 [expr {$tank_xr1+0.13}] 23.75
    tank_via via2 [expr {$tank_xr1-0.14}] 22.5 [expr {$tank_xr1+0.14}] 23.7
    tank_paint metal3 [expr {$tank_xr1-0.17}] 17.46 [expr {$tank_xr1+0.17}] 23.74
    tank_paint via2 [expr {$tank_xr1-0.14}] 17.5 [expr {$tank_xr1+0.14}] 19.0
    # bottom ends on the MID0 / MID1 lines (met2), which run out to the dividers
    tank_paint metal2 -28.95 2.55 [expr {$tank_xr0+0.19}] 2.85
    tank_paint metal2 [expr {-$tank_xr1-0.19}] 1.85 28.95 2.15
    tank_mpaint metal1 [expr {-$tank_xr0-0.16}] 2.4 [expr {-$tank_xr0+0.16}] 3.0
    tank_mpaint via1 [expr {-$tank_xr0-0.13}] 2.57 [expr {-$tank_xr0+0.13}] 2.83
    tank_mpaint metal1 [expr {-$tank_xr1-0.16}] 1.7 [expr {-$tank_xr1+0.16}] 2.3
    tank_mpaint via1 [expr {-$tank_xr1-0.13}] 1.87 [expr {-$tank_xr1+0.13}] 2.13
    # resistor rings to each other and to the switch rings (li)
    tank_mpaint li [expr {-$tank_xr0+0.65}] 10.0 [expr {-$tank_xr1-0.65}] 10.6
    tank_mpaint li [expr {-$tank_xr1+0.65}] 10.0 -3.6 10.6

    # ---- bit inverters ----
    # pfets: two fingers, drain in the middle; XI1P is XI0P's mirror image
    set yn $tank_yinv
    set yp $yn
    tank_place tank_invn XI0N -1.2 $yn
    tank_place tank_invp XI0P -4.05 $yp
    tank_place tank_invn XI1N 1.2 $yn
    tank_place tank_invp XI1P 4.05 $yp h
    # pfet fingers joined at the top pad
    tank_mpaint poly -4.365 [expr {$yp+1.10}] -3.645 [expr {$yp+1.485}]
    # gates: bit 0 to the B0 line, bit 1 to the B1 line; up beside each pfet to its top pad
    tank_paint metal1 -3.3 [expr {$yn+0.41}] [expr {$tank_xb0+0.16}] [expr {$yn+0.64}]
    tank_paint metal1 1.055 [expr {$yn+0.41}] 3.3 [expr {$yn+0.64}]
    tank_mpaint metal1 -3.3 [expr {$yn+0.41}] -3.0 [expr {$yp+1.435}]
    tank_mpaint metal1 -3.955 [expr {$yp+1.205}] -3.0 [expr {$yp+1.435}]
    foreach xb [list $tank_xb0 $tank_xb1] {
        tank_paint metal1 [expr {$xb-0.16}] [expr {$yn+0.41}] [expr {$xb+0.16}] [expr {$yn+0.72}]
        tank_paint via1 [expr {$xb-0.13}] [expr {$yn+0.43}] [expr {$xb+0.13}] [expr {$yn+0.69}]
        tank_paint metal2 [expr {$xb-0.19}] [expr {$yn+0.40}] [expr {$xb+0.19}] [expr {$yn+0.72}]
        tank_paint via2 [expr {$xb-0.14}] [expr {$yn+0.42}] [expr {$xb+0.14}] [expr {$yn+0.70}]
    }
    # bottom gate pads grown to the metal-1 minimum area
    foreach x {-1.2 1.2} {
        tank_paint metal1 [expr {$x-0.145}] [expr {$yn-0.70}] [expr {$x+0.145}] [expr {$yn-0.41}]
    }
    tank_mpaint metal1 -4.75 [expr {$yp-1.435}] -4.145 [expr {$yp-1.205}]
    # outputs: drains together (the pfet's over met2), down under the resistor heads and out to
    # the dividers (met1)
    tank_mpaint metal1 -2.71 [expr {$yn-0.2}] -1.305 $yn
    tank_mpaint metal1 -2.71 0.85 -2.39 $yn
    tank_mvia via1 -4.18 [expr {$yn-0.2}] -3.92 [expr {$yn+0.06}]
    tank_mvia via1 -2.68 [expr {$yn-0.2}] -2.42 [expr {$yn+0.06}]
    tank_mpaint metal2 -4.24 [expr {$yn-0.26}] -2.36 [expr {$yn+0.12}]
    tank_mpaint metal1 -11.95 0.85 -2.39 1.05

    # ---- off-level dividers, bit 0 left and bit 1 right: B0N/B1N - upper segment - MID0/MID1 -
    # two lower segments - VSS, horizontal rows under the bank MIMs ----
    set ya 3.6
    tank_place tank_rdiva XD0A -20.93 $ya 90
    tank_place tank_rdivb XD0B -23.08 [expr {$ya+1.245}] 90
    tank_place tank_rdiva XD1A 20.93 $ya 90
    tank_place tank_rdivb XD1B 23.08 [expr {$ya+1.245}] 90
    # upper segment's inner head down to the inverter's output
    tank_mpaint metal1 -11.95 0.85 -11.65 [expr {$ya+0.125}]
    # lower segments joined at their inner heads
    tank_mpaint metal1 -12.8 [expr {$ya+0.705}] -11.6 [expr {$ya+1.785}]
    # tap: upper segment's outer head to the first lower segment's, and down to the MID line
    tank_mpaint metal1 -34.63 [expr {$ya-0.125}] -28.225 [expr {$ya+0.955}]
    tank_paint metal1 -28.9 2.5 -28.5 $ya
    tank_paint via1 -28.83 2.57 -28.57 2.83
    tank_paint metal1 28.5 1.8 28.9 $ya
    tank_paint via1 28.57 1.87 28.83 2.13
    # second lower segment's outer head to the VSS line
    tank_mpaint metal1 -35.4 [expr {$ya+1.535}] -32.525 [expr {$ya+1.785}]
    tank_mpaint metal1 -35.4 0.55 -35.1 [expr {$ya+1.785}]
    tank_mpaint via1 -35.38 0.6 -35.12 0.86
    # nfet sources and both nfet rings (li), ring to the VSS spine
    tank_paint li -1.07 [expr {$yn-0.1}] 1.07 [expr {$yn+0.1}]
    tank_via mcon -1.9 [expr {$yn+0.95}] -0.5 [expr {$yn+1.12}]
    tank_via via1 -1.9 [expr {$yn+0.905}] -0.5 [expr {$yn+1.165}]
    tank_via via2 -1.9 [expr {$yn+0.895}] -0.5 [expr {$yn+1.175}]
    # pfet sources to their n-well rings, rings to the VDD line (met2)
    tank_mpaint li -5.185 [expr {$yp-0.1}] -4.445 [expr {$yp+0.1}]
    tank_mpaint li -3.655 [expr {$yp-0.1}] -2.915 [expr {$yp+0.1}]
    tank_mvia mcon -4.45 [expr {$yp+1.745}] -3.65 [expr {$yp+1.915}]
    tank_mvia via1 -4.45 [expr {$yp+1.68}] -3.65 [expr {$yp+1.94}]
    tank_paint metal2 -5.2 4.9 4.6 5.3
    tank_via via2 -5.1 4.96 -4.5 5.24
    tank_paint metal3 -5.2 0 -4.4 5.28

    # ---- VSS: spine down the axis, bottom line (met2) to the varactor sources ----
    lassign $tank_spine tank_s1 tank_s2
    tank_paint metal3 $tank_s1 0 $tank_s2 [expr {$tank_yR1-1.02}]
    foreach yc [list $tank_yR1 $tank_yR2] {
        tank_via via2 [expr {$tank_s1+0.1}] [expr {$yc-2.32}] [expr {$tank_s2-0.1}] [expr {$yc-1.12}]
    }
    tank_paint metal2 -51.8 0.2 51.8 1.4
    tank_via via2 [expr {$tank_s1+0.1}] 0.3 [expr {$tank_s2-0.1}] 1.3

    # ---- MIMs ----
    set s $tank_cf_side
    # bank units: left ones flipped so that their bottom-plate contact strip faces outwards
    tank_place tank_capb XC0P  -20.83 21.5 h
    tank_place tank_capb XC0N   20.83 21.5
    tank_place tank_capb XC1PA -43.93 21.6 h
    tank_place tank_capb XC1NA  43.93 21.6
    tank_place tank_capb XC1PB -43.93 8.2 h
    tank_place tank_capb XC1NB  43.93 8.2
    # fixed MIMs, turned so that the bottom-plate contact strip lies along their lower edge
    set tank_xcfc [expr {$tank_xcf + $s/2.0}]
    set tank_ycfc [expr {$tank_ycf + $s/2.0 - 0.73}]
    tank_place tank_capf XCF1 [expr {-$tank_xcfc}] $tank_ycfc 90
    tank_place tank_capf XCF2 $tank_xcfc $tank_ycfc 90h
    # the two bit-1 units of a side share one bottom plate
    tank_mpaint metal3 -51.06 14.5 -36.8 15.3

    # ---- cross wires: each fixed MIM's bottom plate to the other side's strap ----
    lassign $tank_wTN w1 w2
    tank_paint metal2 -14.5 $w1 $tank_strap_x2 $w2
    tank_paint metal3 -14.5 $w1 [expr {$tank_s1-0.4}] $w2
    tank_paint metal3 [expr {$tank_s2+0.4}] $w1 12.45 $w2
    tank_paint via2 -12.0 [expr {$w1+0.2}] [expr {$tank_s1-0.6}] [expr {$w2-0.2}]
    tank_paint via2 [expr {$tank_s2+0.6}] [expr {$w1+0.2}] 9.8 [expr {$w2-0.2}]
    tank_via via3 10.25 [expr {$w1+0.2}] 12.35 [expr {$w2-0.2}]
    lassign $tank_wTP w1 w2
    tank_paint metal2 [expr {-$tank_strap_x2}] $w1 14.5 $w2
    tank_paint metal3 -12.45 $w1 [expr {$tank_s1-0.4}] $w2
    tank_paint metal3 [expr {$tank_s2+0.4}] $w1 12.5 $w2
    # (beside the bit-0 MIM the wire keeps 1.34 um off its capacitor layer)
    tank_paint metal3 12.5 [expr {$tank_ycf-1.66}] 14.5 $w2
    tank_paint via2 -9.8 [expr {$w1+0.2}] [expr {$tank_s1-0.6}] [expr {$w2-0.2}]
    tank_paint via2 [expr {$tank_s2+0.6}] [expr {$w1+0.2}] 12.3 [expr {$w2-0.2}]
    tank_via via3 -12.35 [expr {$w1+0.2}] -10.25 [expr {$w2-0.2}]

    # ---- varactors: four rows a side, n-well on VCTRL, sources/drains on VSS, gates on TP/TN ----
    set xv $tank_xv
    set k 0
    foreach yc $tank_yv {
        tank_place tank_var_row XVP$k $xv $yc
        tank_place tank_var_row XVN$k [expr {-$xv}] $yc h
        # sources and drains: band (met2) out to the VSS line
        tank_mpaint metal2 [expr {$xv-6.15}] [expr {$yc-2.2}] -50.8 [expr {$yc+2.2}]
        for {set j 0} {$j <= 15} {incr j} {
            set x [expr {$xv + ($j-7.5)*0.79}]
            tank_mpaint metal1 [expr {$x-0.13}] [expr {$yc-2.03}] [expr {$x+0.13}] [expr {$yc+2.03}]
            tank_mpaint via1 [expr {$x-0.13}] [expr {$yc-2.0}] [expr {$x+0.13}] [expr {$yc+2.0}]
        }
        # n-tap ring (left side) up to the VCTRL strip (met3)
        tank_mpaint li -65.22 [expr {$yc-2.9}] -64.97 [expr {$yc+2.9}]
        tank_mvia mcon -65.18 [expr {$yc-2.8}] -65.01 [expr {$yc+2.8}]
        tank_mpaint metal1 -65.7 [expr {$yc-2.86}] -64.95 [expr {$yc+2.86}]
        tank_mvia via1 -65.62 [expr {$yc-2.8}] -65.3 [expr {$yc+2.8}]
        tank_mvia via2 -65.63 [expr {$yc-2.8}] -65.29 [expr {$yc+2.8}]
        incr k
    }
    # gate bars (met1) along the pad rows, each stacked up to the met4 tank plane
    set yb {}
    lappend yb [list [expr {[lindex $tank_yv 0]-3.6}] [expr {[lindex $tank_yv 0]-2.705}]]
    for {set k 0} {$k < 3} {incr k} {
        set yc [lindex $tank_yv $k]
        lappend yb [list [expr {$yc+2.705}] [expr {$yc+4.495}]]
    }
    lappend yb [list [expr {[lindex $tank_yv 3]+2.705}] [expr {[lindex $tank_yv 3]+3.6}]]
    foreach b $yb {
        lassign $b y1 y2
        set ym [expr {($y1+$y2)/2.0}]
        set h [expr {($y2-$y1) > 1.0 ? 0.5 : 0.3}]
        tank_mpaint metal1 [expr {$xv-5.76}] $y1 [expr {$xv+5.76}] $y2
        foreach dx {-4.0 0.0 4.0} {
            set x [expr {$xv+$dx}]
            tank_mstack metal1 metal4 [expr {$x-1.5}] [expr {$ym-$h}] [expr {$x+1.5}] [expr {$ym+$h}]
        }
    }
    # one n-well for the whole stack
    tank_mpaint nwell [expr {$xv-6.76}] [expr {[lindex $tank_yv 0]-3.595}] [expr {$xv+6.76}] [expr {[lindex $tank_yv 3]+3.595}]
    # VSS line from the varactor bands down to the bottom line
    tank_mpaint metal2 -51.8 0.2 -50.8 [expr {[lindex $tank_yv 3]+2.2}]
    # VCTRL: strip down the outer edge of each stack, bus (met3) across under the bars
    tank_mpaint metal3 -66.0 0 -64.8 59.5
    tank_paint metal3 -66.0 54.5 66.0 59.5

    # ---- tank planes and bars (met4 + met5) ----
    tank_mpaint metal4 [expr {-$tank_strap_x2}] 0 [expr {-$tank_strap_x1}] $tank_bar_y
    tank_mpaint metal4 -14.3 16.0 [expr {-$tank_strap_x2+0.1}] 27.0
    tank_mpaint metal4 -49.0 2.4 -37.2 $tank_bar_y
    tank_mpaint metal4 -65.0 22.3 -52.2 $tank_bar_y
    tank_mpaint metal4 [expr {-$tank_xcf-$s+0.195}] [expr {$tank_ycf+0.195}] [expr {-$tank_xcf-0.195}] $tank_bar_y
    tank_mpaint metal4 -65.0 $tank_bar_y [expr {-$tank_bar_xi}] $tank_H
    tank_mpaint metal5 -65.0 $tank_bar_y [expr {-$tank_bar_xi}] $tank_H
    tank_mpaint via4 -64.7 [expr {$tank_bar_y+0.3}] [expr {-$tank_bar_xi-0.3}] [expr {$tank_H-0.3}]

    # ---- ports ----
    tank_label TP metal5 -28.0 $tank_bar_y -12.0 $tank_H
    tank_label TN metal5 12.0 $tank_bar_y 28.0 $tank_H
    tank_label VCTRL metal3 -66.0 0 -64.8 1.0
    tank_label B0 metal3 [expr {$tank_xb0-0.17}] 0 [expr {$tank_xb0+0.17}] 1.0
    tank_label B1 metal3 [expr {$tank_xb1-0.17}] 0 [expr {$tank_xb1+0.17}] 1.0
    tank_label VDD metal3 -5.2 0 -4.4 1.0
    tank_label VSS metal3 $tank_s1 0 $tank_s2 1.0
    tank_label TP metal4 [expr {-$tank_strap_x2}] 0 [expr {-$tank_strap_x1}] 2.0
    tank_label TN metal4 $tank_strap_x1 0 $tank_strap_x2 2.0

    save resvane_tank
}

tank_build
