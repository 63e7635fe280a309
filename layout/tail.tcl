# resvane_tail: the PMOS tail block of the Resvane LC-VCO core (circuit/resvane_tail.spice).
#
# Sourced inside a Magic batch session started with the kit's magicrc. It draws every device cell
# with the kit's own generators (cell names tail_*), the block cell resvane_tail, and saves them all
# into Magic's current directory. It does not cd and does not quit.
#
# Coordinates are in um. The core's symmetry axis is x = 0, the block's bottom edge y = 0.
# Floorplan, top to bottom:
#   - top band: the tail row (72 fingers in two mirrored strips of 36, with the buffer leg XMB, the
#     reference diode XMD on x = 0 and a shorted dummy between them, dummies at every strip end),
#     flanked by 2 x 4 gate-filter MOS capacitors; VDD bus above it, CT drains on met2/met3;
#   - two rows of 20 gate-filter MOS capacitors sharing an n-tap VDD bus; the filter node F strapped
#     above and below; one n-well with an n-tap ring around all PMOS devices of the block;
#   - bottom band (p-substrate): the 646 kohm filter resistor folded in 51 series segments, the
#     enable switches, the delay RD/CD/XDD/XDS and the logic (its PMOS in an n-well island), and the
#     173 kohm delay resistor folded in 14 segments.
# Pins on met3: CT at the top edge on x = 0; VDD at both sides of the top band; VSS at both sides of
# the bottom edge; IREF, IBUF and EN at the bottom edge.

namespace eval ::rtail {
    variable H  53.7   ;# block height
    variable XE 54.3   ;# half width
}

# ---------------------------------------------------------------- drawing helpers
proc ::rtail::g {v} {
    # snap to the 0.005 um grid
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}
proc ::rtail::B {x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}
proc ::rtail::P {layer x1 y1 x2 y2} {
    B $x1 $y1 $x2 $y2
    paint $layer
}
# via1 centred at (x, y), 0.26 square; metals extended 0.06 along ax (v or h)
proc ::rtail::V1 {x y {ax v}} {
    set h 0.13
    if {$ax eq "v"} {set ex 0.0; set ey 0.06} else {set ex 0.06; set ey 0.0}
    P m1 [expr {$x-$h-$ex}] [expr {$y-$h-$ey}] [expr {$x+$h+$ex}] [expr {$y+$h+$ey}]
    P m2 [expr {$x-$h-$ex}] [expr {$y-$h-$ey}] [expr {$x+$h+$ex}] [expr {$y+$h+$ey}]
    P via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# via2 centred at (x, y), 0.28 square; met2 extended 0.05 along ax, met3 0.03 all round
proc ::rtail::V2 {x y {ax v}} {
    set h 0.14
    if {$ax eq "v"} {set ex 0.0; set ey 0.05} else {set ex 0.05; set ey 0.0}
    P m2 [expr {$x-$h-$ex}] [expr {$y-$h-$ey}] [expr {$x+$h+$ex}] [expr {$y+$h+$ey}]
    P m3 [expr {$x-$h-0.03}] [expr {$y-$h-0.03}] [expr {$x+$h+0.03}] [expr {$y+$h+0.03}]
    P via2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# via1 + via2 stacked at (x, y)
proc ::rtail::V12 {x y {ax v}} {
    V1 $x $y $ax
    V2 $x $y $ax
}
# tap strip: diffusion (nsd or psd) 0.41 wide with contacts, li, and optionally mcon + met1
proc ::rtail::TAP {type x1 y1 x2 y2 {metal 1}} {
    if {$type eq "n"} {set d nsd; set c nsc} else {set d psd; set c psc}
    P $d $x1 $y1 $x2 $y2
    P li $x1 $y1 $x2 $y2
    P $c [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    if {$metal} {
        P m1 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
        if {[expr {$x2-$x1}] > [expr {$y2-$y1}]} {
            P mcon [expr {$x1+0.15}] [expr {$y1+0.12}] [expr {$x2-0.15}] [expr {$y2-0.12}]
        } else {
            P mcon [expr {$x1+0.12}] [expr {$y1+0.15}] [expr {$x2-0.12}] [expr {$y2-0.15}]
        }
    }
}
# an empty cell of this name, whatever the current directory holds
proc ::rtail::fresh {name} {
    load $name -silent
    box values -20000um -20000um 20000um 20000um
    select area
    delete
    select clear
    box values 0 0 0 0
}
proc ::rtail::dev {name gen params} {
    fresh $name
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $name
}
# place cell at (x, y) of the block (cell origin there), optional orientation
proc ::rtail::place {cell inst x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
    identify $inst
}
proc ::rtail::pin {name layer x1 y1 x2 y2} {
    B $x1 $y1 $x2 $y2
    label $name c $layer
}
# S/D strip of a MOS: met1, 0.23 wide, at x from y1 to y2
proc ::rtail::strip {x y1 y2} {
    P m1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2
}

# ---------------------------------------------------------------- device cells
proc ::rtail::devices {} {
    set pl sky130_fd_pr__pfet_01v8_lvt
    set ps sky130_fd_pr__pfet_01v8
    set ns sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set rh sky130_fd_pr__res_high_po_0p35
    # tail strips: 38 fingers of 6.6 um (36 active, a dummy at each end), gates contacted below
    dev tail_pt  $pl {w 6.6 l 0.35 nf 38 guard 0 topc 0 botc 1}
    # the centre dummy: a single finger of the tail's unit
    dev tail_p1  $pl {w 6.6 l 0.35 nf 1 guard 0 topc 0 botc 1}
    # reference diode and buffer leg: single fingers 6.1 um wide, so that the tail's 72 fingers of
    # 6.6 um mirror the reference 1:78 (475.2 / 6.1 = 77.9) at the same L
    dev tail_p61 $pl {w 6.1 l 0.35 nf 1 guard 0 topc 0 botc 1}
    # gate-filter MOS capacitors, 10 um x 5 um each: rows of 20 (gates above / below) and flanks of 4
    dev tail_cfu $pl {w 10 l 5 nf 20 guard 0 topc 1 botc 0}
    dev tail_cfl $pl {w 10 l 5 nf 20 guard 0 topc 0 botc 1}
    dev tail_cff $pl {w 10 l 5 nf 4 guard 0 topc 0 botc 1}
    # RF: 51 series segments of 11.76 um (599.8 um); RD: 14 segments of 11.43 um (160.0 um)
    dev tail_rf  $rh {w 0.35 l 11.76 nx 51 guard 1}
    dev tail_rd  $rh {w 0.35 l 11.43 nx 14 guard 1}
    # switches, delay and logic
    dev tail_s1n $ns {w 5 l 0.15 nf 1 guard 0 topc 1 botc 0}
    dev tail_s2n $nl {w 10 l 0.25 nf 12 guard 0}
    dev tail_s3n $ns {w 5 l 0.15 nf 8 guard 0}
    dev tail_s3p $pl {w 4 l 0.35 nf 10 guard 0 topc 0 botc 1}
    dev tail_cd  $ns {w 6 l 5 nf 1 guard 0 topc 1 botc 0}
    dev tail_nl  $ns {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0}
    dev tail_nw  $ns {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
    dev tail_pl  $ps {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
    dev tail_mp  $ps {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
    dev tail_s1p $pl {w 4 l 0.35 nf 1 guard 0 topc 0 botc 1}
}

# ---------------------------------------------------------------- the block
proc ::rtail::build {} {
    variable H
    variable XE
    devices
    fresh resvane_tail

    # ---- vertical plan of the PMOS region (one n-well, VDD)
    set pd0 [expr {$H - 11.21}]        ;# bottom of the tail row and flank capacitor diffusion
    set pd1 [expr {$pd0 + 6.6}]        ;# top of the tail row diffusion
    set plo [expr {$pd0 - 0.435}]      ;# gate contact pads below pd0
    set phi [expr {$pd0 - 0.205}]
    set pu0 [expr {$pd0 - 11.635}]     ;# upper capacitor row diffusion [pu0, pu0 + 10]
    set pl1 [expr {$pu0 - 1.01}]       ;# lower capacitor row diffusion [pl1 - 10, pl1]
    set pl0 [expr {$pl1 - 10.0}]
    set ynw [expr {$pl0 - 1.38}]       ;# bottom of the n-well

    # ================================================================ tail row
    set xT 14.44
    set yT [expr {$pd0 + 3.12}]
    place tail_pt XTL [expr {-$xT}] $yT
    place tail_pt XTR $xT $yT
    place tail_p1 XDUM -1.3 $yT
    # the 6.1 um fingers sit 0.25 um lower, so that their diffusion and gate contact start where the
    # 6.6 um fingers' do (pd0); their sources reach the strips above through the extensions below
    place tail_p61 XMD 0 [expr {$yT - 0.25}]
    place tail_p61 XMB 1.3 [expr {$yT - 0.25}]
    set ybus [expr {$H - 4.25}]
    foreach x0 [list [expr {-$xT}] $xT] {
        for {set j 0} {$j <= 38} {incr j} {
            set xd [expr {$x0 + ($j - 19) * 0.64}]
            if {$j % 2 == 0 && $j >= 2 && $j <= 36} {
                # drain to CT: via1 along the strip
                P m1 [expr {$xd-0.13}] [expr {$pd0+0.29}] [expr {$xd+0.13}] [expr {$pd1-0.29}]
                P via1 [expr {$xd-0.13}] [expr {$pd0+0.35}] [expr {$xd+0.13}] [expr {$pd1-0.35}]
            } else {
                # source (or dummy) up to the VDD bus
                strip $xd [expr {$pd1-0.05}] [expr {$ybus+0.05}]
            }
        }
        set xg1  [expr {$x0 - 18.5 * 0.64}]
        set xg38 [expr {$x0 + 18.5 * 0.64}]
        set xd0  [expr {$x0 - 19 * 0.64}]
        set xd38 [expr {$x0 + 19 * 0.64}]
        # end dummies: gate tied to the outer (VDD) diffusion
        P m1 [expr {$xd0-0.115}] $plo [expr {$xg1+0.155}] $phi
        P m1 [expr {$xd0-0.115}] $plo [expr {$xd0+0.115}] [expr {$pd0+0.05}]
        P m1 [expr {$xg38-0.155}] $plo [expr {$xd38+0.115}] $phi
        P m1 [expr {$xd38-0.115}] $plo [expr {$xd38+0.115}] [expr {$pd0+0.05}]
        # TG strap over the 36 active gates
        P m1 [expr {$x0 - 17.5*0.64 - 0.155}] [expr {$pd0-0.9}] [expr {$x0 + 17.5*0.64 + 0.155}] $phi
        # CT band on met2 and via2 up to the CT plate
        set xa [expr {$x0 - 17 * 0.64}]
        set xb [expr {$x0 + 17 * 0.64}]
        P m2 [expr {$xa-0.2}] [expr {$pd0+0.3}] [expr {$xb+0.2}] [expr {$pd1-0.3}]
        P via2 [expr {$xa-0.1}] [expr {$pd0+0.45}] [expr {$xb+0.1}] [expr {$pd1-0.45}]
    }
    # centre: dummy (-1.3), diode XMD (0), buffer leg XMB (+1.3)
    foreach x {-1.62 -0.98 0.32 0.98} { strip $x [expr {$pd1-0.05}] [expr {$ybus+0.05}] }
    foreach x {0.32 0.98} { strip $x [expr {$pd0+4.5}] [expr {$pd1}] }
    P m1 -1.735 $plo -1.145 $phi
    P m1 -1.735 $plo -1.505 [expr {$pd0+0.05}]
    P m1 -0.435 $plo 0.155 $phi
    P m1 -0.435 $plo -0.205 [expr {$pd0+0.05}]
    P m1 1.145 [expr {$pd0-0.9}] 1.455 $phi
    P m1 -3.3 [expr {$pd0-0.9}] 3.3 [expr {$pd0-0.67}]
    # IREF (XMD drain) and IBUF (XMB drain) leave downwards on met2
    foreach x {-0.32 1.62} {
        P m1 [expr {$x-0.13}] [expr {$pd0+0.45}] [expr {$x+0.13}] [expr {$pd0+2.55}]
        P via1 [expr {$x-0.13}] [expr {$pd0+0.51}] [expr {$x+0.13}] [expr {$pd0+2.49}]
        P m2 [expr {$x-0.15}] 0.25 [expr {$x+0.15}] [expr {$pd0+2.55}]
    }
    # TG drop to the switches
    V1 13.8 [expr {$pd0-0.6}]
    P m2 13.65 2.2 13.95 [expr {$pd0-0.41}]

    # VDD bus above the tail row (met1 + met2) and the top n-tap
    P m1 -26.9 $ybus 26.9 [expr {$H-0.45}]
    TAP n -53.75 [expr {$H-0.91}] 53.75 [expr {$H-0.5}]
    P m2 [expr {-$XE+0.2}] $ybus [expr {$XE-0.2}] [expr {$H-0.45}]
    P via1 -26.6 [expr {$ybus+0.3}] 26.6 [expr {$H-0.75}]
    P via1 -53.5 [expr {$H-0.88}] 53.5 [expr {$H-0.53}]
    foreach s {-1 1} {
        set xo [expr {$s * ($XE - 0.6)}]
        P via2 [expr {$xo-0.3}] [expr {$ybus+0.3}] [expr {$xo+0.3}] [expr {$H-0.75}]
        P m3 [expr {$s*$XE}] [expr {$ybus+0.2}] [expr {$s*($XE-1.3)}] [expr {$H-0.65}]
        pin VDD m3 [expr {$s*$XE}] [expr {$ybus+0.2}] [expr {$s*($XE-1.3)}] [expr {$H-0.65}]
    }
    # CT plate on met3, pin at the top edge on x = 0
    P m3 -26.9 [expr {$pd0+0.2}] 26.9 $H
    pin CT m3 -5 [expr {$H-1.0}] 5 $H

    # ================================================================ flank capacitors
    set xF 38.075
    foreach s {-1 1} {
        place tail_cff [expr {$s > 0 ? "XCFR" : "XCFL"}] [expr {$s*$xF}] [expr {$pd0+4.82}]
        for {set j 0} {$j <= 4} {incr j} {
            strip [expr {$s*$xF + ($j-2)*5.29}] [expr {$pd0+9.95}] [expr {$H-0.9}]
        }
        # F: flank gates joined to the upper row's gate strap
        P m1 [expr {$s*48.49}] [expr {$pd0-1.43}] [expr {$s*27.66}] $phi
    }

    # ================================================================ capacitor rows
    place tail_cfu XCFU 0 [expr {$pu0 + 5.18}]
    place tail_cfl XCFD 0 [expr {$pl1 - 5.18}]
    for {set j 0} {$j <= 20} {incr j} {
        set x [expr {($j-10)*5.29}]
        strip $x [expr {$pu0-0.35}] [expr {$pu0+0.05}]
        strip $x [expr {$pl1-0.05}] [expr {$pl1+0.35}]
    }
    P m1 -52.735 [expr {$pd0-1.43}] 52.735 [expr {$pd0-1.2}]
    P m1 -52.735 [expr {$pl0-0.435}] 52.735 [expr {$pl0-0.205}]
    TAP n -53.75 [expr {$pu0-0.71}] 53.75 [expr {$pu0-0.3}]
    foreach s {-1 1} {
        set x [expr {$s*52.57}]
        V1 $x [expr {$pd0-1.315}] h
        V1 $x [expr {$pl0-0.32}] h
        P m2 [expr {$x-0.15}] [expr {$pl0-0.32}] [expr {$x+0.15}] [expr {$pd0-1.315}]
    }
    # n-tap ring and n-well
    TAP n -53.75 [expr {$pl0-1.2}] 53.75 [expr {$pl0-0.79}]
    TAP n -53.75 [expr {$pl0-1.2}] -53.34 [expr {$H-0.5}]
    TAP n 53.34 [expr {$pl0-1.2}] 53.75 [expr {$H-0.5}]
    P nwell -53.93 $ynw 53.93 [expr {$H-0.32}]

    # ================================================================ bottom band
    # VSS rail along the bottom edge
    P m1 [expr {-$XE+0.2}] 0.44 [expr {$XE-0.2}] 0.76
    foreach s {-1 1} {
        V12 [expr {$s*($XE-0.6)}] 0.6 h
        P m3 [expr {$s*$XE}] 0.2 [expr {$s*($XE-1.0)}] 1.0
        pin VSS m3 [expr {$s*$XE}] 0.2 [expr {$s*($XE-1.0)}] 1.0
    }

    # ---- RF: 51 segments, IREF at the bottom of the rightmost, F at the top of the leftmost
    set xr -25.775
    place tail_rf XRF $xr 9.11
    for {set i 1} {$i <= 50} {incr i} {
        set xa [expr {$xr + ($i-26)*0.83}]
        set xb [expr {$xa + 0.83}]
        if {$i % 2 == 0} {
            P m1 [expr {$xa-0.125}] 16.5 [expr {$xb+0.125}] 17.04
        } else {
            P m1 [expr {$xa-0.125}] 1.18 [expr {$xb+0.125}] 1.72
        }
    }
    P mcon -47.0 0.5 -4.55 0.67
    set x51 [expr {$xr + 25*0.83}]
    set x1  [expr {$xr - 25*0.83}]
    V1 $x51 2.13
    P m2 [expr {$x51-0.15}] 1.98 -0.17 2.28
    V1 $x1 16.2
    P m2 [expr {$x1-0.15}] 16.1 [expr {$x1+0.15}] [expr {$pl0-0.32}]
    V1 $x1 [expr {$pl0-0.32}] h

    # ---- RD: 14 segments, D at the bottom of the leftmost, EN at the bottom of the rightmost
    set xq 47.78
    place tail_rd XRD $xq 8.945
    for {set i 1} {$i <= 13} {incr i} {
        set xa [expr {$xq + ($i-7.5)*0.83}]
        set xb [expr {$xa + 0.83}]
        if {$i % 2 == 1} {
            P m1 [expr {$xa-0.125}] 16.17 [expr {$xb+0.125}] 16.71
        } else {
            P m1 [expr {$xa-0.125}] 1.18 [expr {$xb+0.125}] 1.72
        }
    }
    P mcon 41.9 0.5 53.7 0.67
    set xd1  [expr {$xq - 6.5*0.83}]
    set xd14 [expr {$xq + 6.5*0.83}]

    # ---- NMOS group in a p-tap ring (VSS on its bottom side); x positions right of S3N shift by dx
    set dx 2.3
    set xbr [expr {35.3 + $dx}]
    TAP p 3.3 0.5 [expr {$xbr+0.41}] 0.91
    TAP p 3.3 9.2 [expr {$xbr+0.41}] 9.61 0
    TAP p 3.3 0.5 3.71 9.61 0
    TAP p $xbr 0.5 [expr {$xbr+0.41}] 9.61 0
    # ---- PMOS n-well island with its n-tap ring (VDD on its top side)
    set xir [expr {28.61 + $dx}]
    P nwell 4.46 10.0 [expr {$xir+0.59}] 17.19
    TAP n 4.64 16.6 [expr {$xir+0.41}] 17.01
    TAP n 4.64 10.18 [expr {$xir+0.41}] 10.59 0
    TAP n 4.64 10.18 5.05 17.01 0
    TAP n $xir 10.18 [expr {$xir+0.41}] 17.01 0
    P m1 [expr {27.5+$dx}] 16.95 [expr {28.0+$dx}] [expr {$pl0-1.15}]

    # S1N: two 5 um fingers IREF | A | TG and TG | A | IREF
    place tail_s1n XS1Na 4.5 6.155
    place tail_s1n XS1Nb 5.55 6.155
    # S3N: 8 fingers of 5 um, IREF on even strips, F on odd; S3P above it: 10 fingers of 4 um,
    # F on even strips, IREF on odd
    set c3 8.7
    place tail_s3n XS3N $c3 6.0
    place tail_s3p XS3P $c3 13.15
    # S2N: 12 fingers of 10 um at L = 0.25, turned by 90 degrees: strips run along x
    set xs [expr {14.2 + $dx}]
    set ys 5.115
    place tail_s2n XS2N $xs $ys 90
    # logic NMOS (gates contacted above), XDS, XDD and CD
    set cI3 [expr {20.6+$dx}]; set cNB [expr {21.8+$dx}]; set cNA [expr {23.0+$dx}]
    set cDS [expr {24.2+$dx}]; set cI1 [expr {25.4+$dx}]; set cI0 [expr {26.6+$dx}]
    set cDD [expr {27.8+$dx}]; set cCD [expr {31.9+$dx}]
    place tail_nl XI3N $cI3 8.405
    place tail_nw XNAN2 $cNB 8.155
    place tail_nw XNAN1 $cNA 8.155
    place tail_nw XDS $cDS 8.155
    place tail_nl XI1N $cI1 8.405
    place tail_nl XI0N $cI0 8.405
    place tail_nw XDD $cDD 8.155
    place tail_cd XCD $cCD 5.655
    # PMOS in the island (gates contacted below)
    set cS1P 15.0
    set cMP 16.6
    place tail_s1p XS1P $cS1P 13.15
    place tail_mp XMP $cMP 12.15
    place tail_pl XI3P $cI3 11.65
    place tail_pl XNAP2 $cNB 11.65
    place tail_pl XNAP1 $cNA 11.65
    place tail_pl XI1P $cI1 11.65
    place tail_pl XI0P $cI0 11.65

    # ---- supplies of the small devices
    foreach {x yb} [list [expr {$cI3-0.22}] 8.0 [expr {$cNB-0.22}] 7.5 [expr {$cDS-0.22}] 7.5 \
            [expr {$cI1-0.22}] 8.0 [expr {$cI0-0.22}] 8.0 [expr {$cDD-0.22}] 7.5 \
            [expr {$cCD-2.645}] 2.5 [expr {$cCD+2.645}] 2.5] {
        strip $x 0.7 [expr {$yb+0.05}]
    }
    foreach {x yt} [list [expr {$cI3-0.22}] 12.33 [expr {$cNB-0.22}] 12.33 [expr {$cNA-0.22}] 12.33 \
            [expr {$cI1-0.22}] 12.33 [expr {$cI0-0.22}] 12.33 \
            [expr {$cMP+0.22}] 13.33] {
        strip $x [expr {$yt-0.05}] 16.6
    }

    # ---- gate lines of the logic columns (NMOS pad above, PMOS pad below)
    foreach c [list $cI3 $cNB $cNA $cI1 $cI0] {
        P m1 [expr {$c-0.145}] 8.66 [expr {$c+0.145}] 11.125
    }
    # inputs: a tab left of the gate line, vias in the met2 lane [c-0.6, c-0.3]
    # I3 <- AN (track 10.6), NAN2/NAP2 <- DN (9.9),
    # NAN1/NAP1 <- EN (track 2.4), I1 <- D (track 1.6), I0 <- EN (2.4)
    foreach {c yt} [list $cI3 10.6 $cNB 9.9] {
        set xl [expr {$c-0.45}]
        P m1 [expr {$xl-0.19}] [expr {$yt-0.13}] [expr {$c+0.145}] [expr {$yt+0.13}]
        V12 $xl $yt h
    }
    foreach {c yt} [list $cNA 2.4 $cI1 1.6 $cI0 2.4] {
        set xl [expr {$c-0.45}]
        P m1 [expr {$xl-0.19}] 8.87 [expr {$c+0.145}] 9.13
        V1 $xl 9.0 h
        P m2 [expr {$xl-0.15}] [expr {$yt-0.15}] [expr {$xl+0.15}] 9.13
        V2 $xl $yt
    }
    # outputs: met2 from the NMOS drain to the PMOS drain
    foreach {c yn} [list $cI3 8.25 $cNA 8.0 $cI1 8.25 $cI0 8.25] {
        set x [expr {$c+0.22}]
        V1 $x $yn
        V1 $x 11.83
        P m2 [expr {$x-0.15}] [expr {$yn-0.19}] [expr {$x+0.15}] 12.02
    }
    set xA   [expr {$cI3+0.22}]
    set xAN  [expr {$cNA+0.22}]
    set xDN  [expr {$cI1+0.22}]
    set xENB [expr {$cI0+0.22}]
    # NAND: NX between the series NMOS, the second PMOS drain to AN
    P m1 [expr {$cNB+0.105}] 7.6 [expr {$cNA-0.105}] 7.85
    V1 [expr {$cNB+0.22}] 11.83
    P m2 [expr {$cNB+0.07}] 11.64 [expr {$xAN+0.15}] 12.02
    # ENB: I0 output to the XDD gate, and down to its track
    V1 $cDD 8.78 h
    P m2 [expr {$xENB-0.15}] 8.63 [expr {$cDD+0.19}] 8.93
    P m2 [expr {$xENB-0.15}] 3.05 [expr {$xENB+0.15}] 8.1
    V2 $xENB 3.225
    # ENB over the I1 column to the XDS gate on met3
    V12 $cDS 8.78 h
    P m3 [expr {$cDS-0.17}] 8.61 [expr {$xENB+0.17}] 8.95
    V2 $xENB 8.78
    # XDS drain down to the rd4 track
    set xRD4 [expr {$cDS+0.22}]
    V1 $xRD4 7.95
    P m2 [expr {$xRD4-0.15}] 3.85 [expr {$xRD4+0.15}] 8.14
    V2 $xRD4 4.0

    # ---- S1N and S3N
    # S1N gate bridge (A)
    P m1 4.355 8.66 5.695 8.89
    # S3N gate: pads alternate above (even fingers) and below (odd), joined on the left
    set x3l [expr {$c3 - 2.5}]
    P m1 $x3l 8.66 [expr {$c3 + 3.5*0.48 + 0.145}] 8.89
    P m1 $x3l 3.11 [expr {$c3 + 2.5*0.48 + 0.145}] 3.34
    P m1 $x3l 3.11 [expr {$x3l+0.23}] 8.89
    # S3P gate strap (EN)
    P m1 [expr {$c3 - 4.5*0.64 - 0.155}] 10.895 [expr {$c3 + 4.5*0.64 + 0.155}] 11.125

    # ---- met3 tracks and their vias
    # A: I3 output -> S1N gates
    V1 4.6 8.78 h
    P m2 4.46 8.65 4.74 9.43
    V2 4.6 9.2
    V2 $xA 9.2
    P m3 4.43 9.03 [expr {$xA+0.17}] 9.37
    # DN: I1 output -> NAN2/NAP2
    V2 $xDN 9.9
    P m3 [expr {$cNB-0.62}] 9.73 [expr {$xDN+0.17}] 10.07
    # AN: NAND output -> I3 gate, S1P gate
    V1 $cS1P 11.01 h
    P m2 [expr {$cS1P-0.14}] 10.41 [expr {$cS1P+0.14}] 11.14
    V2 $cS1P 10.6
    V2 $xAN 10.6
    P m3 [expr {$cS1P-0.17}] 10.43 [expr {$xAN+0.17}] 10.77
    # rd4: RD's strap after the fourth segment from EN -> XDS drain, S2N gate bars
    set xq4 [expr {$xq + 2.5*0.83 + 0.415}]
    V1 $xq4 1.45
    P m2 [expr {$xq4-0.15}] 1.26 [expr {$xq4+0.15}] 4.19
    V2 $xq4 4.0
    P m3 [expr {$xs+5.275-0.17}] 3.83 [expr {$xq4+0.17}] 4.17
    V12 [expr {$xs+5.275}] 4.0
    # ENB: I0 output -> S3N gate (lower strap)
    V12 [expr {$c3-1.7}] 3.225 h
    P m3 [expr {$c3-1.7-0.17}] 3.055 [expr {$xENB+0.17}] 3.395
    # EN: pin, RD, MP gate, NAN1/NAP1, I0; S3P gate from the MP gate stub on an upper segment
    V1 $cMP 11.01 h
    P m2 [expr {$cMP-0.15}] 2.25 [expr {$cMP+0.15}] 11.14
    V2 $cMP 2.4
    V2 $cMP 9.9
    V1 [expr {$c3-2.7}] 11.01 h
    P m2 [expr {$c3-2.7-0.15}] 9.73 [expr {$c3-2.7+0.15}] 11.14
    V2 [expr {$c3-2.7}] 9.9
    P m3 [expr {$c3-2.7-0.17}] 9.73 [expr {$cMP+0.17}] 10.07
    V12 $xd14 2.4
    P m3 [expr {$cMP-0.17}] 2.23 [expr {$xd14+0.17}] 2.57
    P m3 44.0 0.0 44.5 2.57
    pin EN m3 44.0 0.0 44.5 0.7
    # D: RD -> CD gate, XDD drain, I1 gate
    set xD [expr {$cDD+0.22}]
    V1 $xD 7.95
    P m2 [expr {$xD-0.15}] 1.45 [expr {$xD+0.15}] 8.14
    V2 $xD 1.6
    set xg [expr {$cCD-1.9}]
    V1 $xg 8.78 h
    P m2 [expr {$xg-0.15}] 1.45 [expr {$xg+0.15}] 8.91
    V2 $xg 1.6
    V12 $xd1 1.6
    P m3 [expr {$cI1-0.45-0.17}] 1.43 [expr {$xd1+0.17}] 1.77

    # ---- S2N: gate bars both sides joined below, F bar (even strips), TG bar (odd strips)
    P m1 [expr {$xs-5.39}] 1.2 [expr {$xs-5.16}] 8.23
    P m1 [expr {$xs+5.16}] 1.2 [expr {$xs+5.39}] 7.69
    P m1 [expr {$xs-5.39}] 1.2 [expr {$xs+5.39}] 1.43
    set xFb [expr {$xs-4.2}]
    set xTb [expr {$xs-2.7}]
    for {set j 0} {$j <= 12} {incr j} {
        set y [expr {$ys - ($j-6)*0.54}]
        if {$j % 2 == 0} { V1 $xFb $y h } else { V1 $xTb $y h }
    }
    P m2 [expr {$xFb-0.15}] 1.74 [expr {$xFb+0.15}] [expr {$pl0-0.32}]
    V1 $xFb [expr {$pl0-0.32}] h
    # TG: S1N middle strips, S2N bar, S1P and MP
    P m1 4.605 6.8 5.445 7.1
    V12 5.025 6.95 h
    V2 $xTb 6.95
    P m3 4.855 6.78 [expr {$xTb+0.17}] 7.12
    V1 [expr {$cS1P-0.32}] 12.0
    V1 [expr {$cMP-0.22}] 12.0
    P m2 [expr {$xTb-0.15}] 11.81 [expr {$cMP-0.09}] 12.19
    # F: S3N odd strips and S3P even strips to the F bar
    for {set j 1} {$j <= 7} {incr j 2} { V1 [expr {$c3+($j-4)*0.48}] 5.15 }
    P m2 [expr {$c3-1.44-0.15}] 4.96 [expr {$xFb+0.15}] 5.34
    for {set j 0} {$j <= 10} {incr j 2} { V1 [expr {$c3+($j-5)*0.64}] 12.2 }
    P m2 [expr {$c3-3.2-0.15}] 12.01 [expr {$xFb+0.15}] 12.39
    # IREF: from the channel to S1N outer strips and S3N even strips (met1, then met2);
    # to S3P odd strips and S1P (met3)
    V1 -0.32 4.0
    P m1 -0.45 3.85 4.395 4.15
    foreach x {4.28 5.77} { V1 $x 4.0 }
    for {set j 0} {$j <= 8} {incr j 2} { V1 [expr {$c3+($j-4)*0.48}] 4.0 }
    P m2 4.13 3.81 [expr {$c3+1.92+0.15}] 4.19
    for {set j 1} {$j <= 9} {incr j 2} { V1 [expr {$c3+($j-5)*0.64}] 14.5 }
    P m2 [expr {$c3-2.56-0.15}] 14.31 [expr {$c3+2.56+0.15}] 14.69
    V2 $c3 14.5
    V12 [expr {$cS1P+0.32}] 14.5
    V2 -0.32 14.5
    P m3 -0.49 14.33 [expr {$cS1P+0.32+0.17}] 14.67
    # pins IREF and IBUF at the bottom edge
    V2 -0.32 0.4
    P m3 -0.62 0.0 -0.02 0.75
    pin IREF m3 -0.62 0.0 -0.02 0.75
    V2 1.62 0.4
    P m3 1.32 0.0 1.92 0.75
    pin IBUF m3 1.32 0.0 1.92 0.75

    save resvane_tail
}

::rtail::build
