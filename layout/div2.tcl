# Run by `make layout-div2` from build/layout_div2 (Magic in batch with the kit's magicrc); every
# cell is saved there, and the block is also written as resvane_div2.gds.
#
# Floorplan (um, the axis at x = 0): the master latch left of the axis, the slave right, each the
# mirror image of the other. Per latch, bottom to top: enable switches, clock devices, track and
# hold pairs (track column inner, hold column outer), the four output buses (metal 4, between
# two VDDD lines), the loads. The coupling MIMs sit outside the latches, and the presets between
# them at the height of the pairs, so that their drains reach the buses directly. Below the latches: the VSSD rail, the NB run to the bias resistors, the reference and enable nfets,
# a channel of metal-4 tracks, the PMOS row and the VDDD bus along the bottom edge.
# Wiring rule below the latches: metal 3 runs vertically, metal 4 horizontally.

namespace eval ::div2 {
    variable S 1        ;# 1 draws the slave (x > 0), -1 its mirror image, the master
    variable dev        ;# device records by instance name
    variable XE 42.5    ;# half width
    variable YBOT -28.9 ;# bottom edge
    variable YTOP 48.7  ;# top edge
}

# ---------------------------------------------------------------- drawing helpers
proc ::div2::g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# paint in canonical coordinates; x is mirrored when S = -1
proc ::div2::P {layer x1 y1 x2 y2} {
    variable S
    set x1 [expr {$S * $x1}]; set x2 [expr {$S * $x2}]
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# a via area with both metals grown for enclosure; Magic fills it with cuts
proc ::div2::V {type x1 y1 x2 y2} {
    array set metals {via1 {m1 m2 0.04 0.04} via2 {m2 m3 0.05 0.05} via3 {m3 m4 0.065 0.065}
                      via4 {m4 m5 0.065 0.12}}
    lassign $metals($type) lo hi glo ghi
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    P $lo [expr {$x1-$glo}] [expr {$y1-$glo}] [expr {$x2+$glo}] [expr {$y2+$glo}]
    P $hi [expr {$x1-$ghi}] [expr {$y1-$ghi}] [expr {$x2+$ghi}] [expr {$y2+$ghi}]
    P $type $x1 $y1 $x2 $y2
}

# tap strip: diffusion with contacts and li; optionally mcon and metal 1
proc ::div2::TAP {type x1 y1 x2 y2 {metal 1}} {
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

proc ::div2::fresh {name} {
    load $name -silent
    box values -20000um -20000um 20000um 20000um
    select area
    catch {delete}
    select clear
    box values 0 0 0 0
}

proc ::div2::gen {name gen params} {
    fresh $name
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $name
}

# x centres (um) of a generated MOS cell's source/drain strips, read back from its .mag
proc ::div2::strips {name} {
    set f [open $name.mag]
    set scale 0.01
    set layer ""
    set xs {}
    while {[gets $f line] >= 0} {
        if {[string match "magscale 1 2" $line]} { set scale 0.005 }
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {$layer in {ndiffc pdiffc} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend xs [format %.3f [expr {($a + $c) * $scale / 2.0}]]
        }
    }
    close $f
    set xs [lsort -real -unique $xs]
    if {[llength $xs] < 2} { error "no strips found in $name.mag" }
    return $xs
}

# ---------------------------------------------------------------- a MOS device and its straps
# Places CELL as INST centred at (x, y), flipped when drawn mirrored, and draws: gate bars over the
# contacts above and below, joined by a riser on the right; a gate pad (via1 and via2) on the
# riser at the top or bottom (gpad t/b); and, for nf > 1, metal-2 bands over the even strips
# (lower half, A) and the odd strips (upper half, B). With ears, band A runs out to a via2 pad on
# the left and band B to one on the right, beyond the riser; a single finger gets the same from
# its two strips. Returns the record: c y w H p, gate pad centre gy, and the metal-3 x ranges of
# the gate pad (gx1 gx2), the left ear (lx1 lx2) and the right ear (rx1 rx2), band y ranges.
proc ::div2::mos {inst cell x y w gpad {ears 1}} {
    variable S
    variable dev
    set sx [strips $cell]
    set n [llength $sx]
    set p [expr {[lindex $sx 1] - [lindex $sx 0]}]
    set H [expr {([lindex $sx end] - [lindex $sx 0]) / 2.0}]
    box values 0 0 0 0
    if {$S < 0} {
        getcell $cell h child 0 0 parent [g [expr {-$x}]]um [g $y]um
    } else {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    }
    identify $inst

    set hw [expr {$w / 2.0}]
    set xl [expr {$x - $H + $p / 2.0 - 0.25}]
    set xr1 [expr {$x + $H + 0.52}]
    set xr2 [expr {$x + $H + 0.82}]
    # gate bars and riser
    P m1 $xl [expr {$y + $hw + 0.16}] $xr2 [expr {$y + $hw + 0.44}]
    P m1 $xl [expr {$y - $hw - 0.44}] $xr2 [expr {$y - $hw - 0.16}]
    P m1 $xr1 [expr {$y - $hw - 0.44}] $xr2 [expr {$y + $hw + 0.44}]
    # gate pad
    if {$gpad eq "t"} { set gy [expr {$y + $hw + 0.3}] } else { set gy [expr {$y - $hw - 0.3}] }
    V via1 [expr {$x + $H + 0.54}] [expr {$gy - 0.13}] [expr {$x + $H + 0.80}] [expr {$gy + 0.13}]
    V via2 [expr {$x + $H + 0.53}] [expr {$gy - 0.14}] [expr {$x + $H + 0.81}] [expr {$gy + 0.14}]

    if {$n > 2} {
        set bh [expr {$hw - 0.2}]
        set ya1 [expr {$y - $bh}]; set ya2 [expr {$y - 0.25}]
        set yb1 [expr {$y + 0.25}]; set yb2 [expr {$y + $bh}]
        for {set i 0} {$i < $n} {incr i} {
            set s [expr {$x + [lindex $sx $i]}]
            if {$i % 2 == 0} { set v1 $ya1; set v2 $ya2 } else { set v1 $yb1; set v2 $yb2 }
            P m1 [expr {$s - 0.13}] $v1 [expr {$s + 0.13}] $v2
            P via1 [expr {$s - 0.13}] [expr {$v1 + 0.03}] [expr {$s + 0.13}] [expr {$v2 - 0.03}]
        }
        P m2 [expr {$x - $H - 0.18}] $ya1 [expr {$x + $H + 0.18}] $ya2
        P m2 [expr {$x - $H - 0.18}] $yb1 [expr {$x + $H + 0.18}] $yb2
    } else {
        set t [expr {min(0.25, $hw - 0.08)}]
        set s0 [expr {$x + [lindex $sx 0]}]
        set s1 [expr {$x + [lindex $sx 1]}]
        set u [expr {$t + 0.04}]
        foreach s [list $s0 $s1] {
            P m1 [expr {$s - 0.13}] [expr {$y - $t - 0.03}] [expr {$s + 0.13}] [expr {$y + $t + 0.03}]
            P via1 [expr {$s - 0.13}] [expr {$y - $t}] [expr {$s + 0.13}] [expr {$y + $t}]
            P m2 [expr {$s - 0.13}] [expr {$y - $u}] [expr {$s + 0.13}] [expr {$y + $u}]
        }
        set ya1 [expr {$y - 0.2}]; set ya2 [expr {$y + 0.2}]
        set yb1 $ya1; set yb2 $ya2
        if {$ears} {
            P m2 [expr {$x - $H - 1.4}] [expr {$y - $u}] $s0 [expr {$y + $u}]
            P m2 $s1 [expr {$y - $u}] [expr {$x + $H + 2.15}] [expr {$y + $u}]
            P m2 [expr {$x - $H - 1.4}] $ya1 [expr {$x - $H - 0.35}] $ya2
            P m2 [expr {$x + $H + 1.2}] $yb1 [expr {$x + $H + 2.15}] $yb2
        }
    }
    if {$ears} {
        if {$n > 2} {
            P m2 [expr {$x - $H - 1.4}] $ya1 [expr {$x - $H}] $ya2
            P m2 [expr {$x + $H}] $yb1 [expr {$x + $H + 2.15}] $yb2
        }
        V via2 [expr {$x - $H - 1.25}] [expr {$ya1 + 0.05}] [expr {$x - $H - 0.45}] [expr {$ya2 - 0.05}]
        V via2 [expr {$x + $H + 1.3}] [expr {$yb1 + 0.05}] [expr {$x + $H + 2.0}] [expr {$yb2 - 0.05}]
    }
    set dev($inst) [dict create c $x y $y w $w H $H p $p gy $gy \
        gx1 [expr {$x + $H + 0.48}] gx2 [expr {$x + $H + 0.86}] \
        lx1 [expr {$x - $H - 1.3}] lx2 [expr {$x - $H - 0.4}] \
        rx1 [expr {$x + $H + 1.25}] rx2 [expr {$x + $H + 2.05}] \
        ya1 $ya1 ya2 $ya2 yb1 $yb1 yb2 $yb2]
    return $dev($inst)
}

proc ::div2::get {inst key} { variable dev; return [dict get $dev($inst) $key] }

# metal-3 run of a device's pad (gate g, left ear l, right ear r) to y, with a via3 landing on the
# metal-4 run y1 .. y2 there when land is 1
proc ::div2::drop {inst which y1 y2 {land 1}} {
    set x1 [get $inst ${which}x1]; set x2 [get $inst ${which}x2]
    switch $which {
        g { set y0 [get $inst gy] }
        l { set y0 [expr {([get $inst ya1] + [get $inst ya2]) / 2.0}] }
        r { set y0 [expr {([get $inst yb1] + [get $inst yb2]) / 2.0}] }
    }
    set lo [expr {min($y0, $y1)}]; set hi [expr {max($y0, $y2)}]
    P m3 $x1 $lo $x2 $hi
    if {$land} { V via3 [expr {$x1 + 0.03}] [expr {$y1 + 0.07}] [expr {$x2 - 0.03}] [expr {$y2 - 0.07}] }
}

# ---------------------------------------------------------------- device cells
proc ::div2::devices {} {
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    # latches
    gen div2_pair  $n  {w 4 l 0.15 nf 4 guard 0}
    gen div2_ckt   $nl {w 4 l 0.15 nf 6 guard 0}
    gen div2_ckh   $nl {w 4 l 0.15 nf 12 guard 0}
    gen div2_ent   $n  {w 4 l 0.15 nf 6 guard 0}
    gen div2_enh   $n  {w 4 l 0.15 nf 12 guard 0}
    gen div2_pre   $n  {w 1 l 0.5 nf 1 guard 0}
    gen div2_load  sky130_fd_pr__res_generic_po {w 1 l 14 guard 0}
    # reference and bias
    gen div2_refn  $nl {w 5 l 0.5 nf 8 guard 0}
    gen div2_refp  $pl {w 5 l 0.5 nf 16 guard 0}
    gen div2_bias  $nl {w 4 l 0.15 nf 2 guard 0}
    gen div2_bsw   $n  {w 4 l 0.15 nf 2 guard 0}
    gen div2_rb    sky130_fd_pr__res_high_po_0p35 {l 1.7 guard 0}
    # enable logic
    gen div2_i0n   $n  {w 1 l 0.15 nf 1 guard 0}
    gen div2_i0p   $p  {w 2 l 0.15 nf 1 guard 0}
    gen div2_i1n   $n  {w 4 l 0.15 nf 1 guard 0}
    gen div2_i1p   $pl {w 4 l 0.35 nf 4 guard 0}
    gen div2_i2n   $n  {w 0.42 l 1 nf 1 guard 0}
    gen div2_i2p   $p  {w 1 l 0.15 nf 1 guard 0}
    # coupling MIM; its bottom plate reached through the generator's metal-4 strip on one side
    gen div2_cc    sky130_fd_pr__cap_mim_m3_1 {w 14 l 14}
}

# ---------------------------------------------------------------- one latch
# Slave in canonical coordinates (x > 0); the master is its mirror image (S = -1). Arguments: the
# latch's instance prefix, its outputs (X1 on the track device 1's drain, X2), the gates of its
# track pair and of its hold pair, its track and hold clock buses, and its outer preset's gate.
namespace eval ::div2 {
    variable xa 4.3         ;# track column
    variable xb 11.7        ;# hold column
    variable yE 4.0         ;# enable switches
    variable yC 10.0        ;# clock devices
    variable yP 16.0        ;# pairs
    variable yR 37.9        ;# loads (their heads 7.1 to 9.05 um from the centre)
    # metal-4 buses (y1 y2)
    variable bus
    array set bus {
        VSSD {0.3 3.8}  ENQ {4.6 5.2}  CGP {8.3 8.9}  CGN {9.3 9.9}
        IN {21.2 21.7}  IP {22.8 23.3}  QN {24.4 24.9}  QP {26.0 26.5}
        VDDD {44.7 48.7}
    }
}

proc ::div2::onbus {inst which net {land 1}} {
    variable bus
    lassign $bus($net) y1 y2
    drop $inst $which $y1 $y2 $land
}

# a drain or load current onto an output bus: a via3 array on the bus, widened locally
proc ::div2::land {x net} {
    variable bus
    lassign $bus($net) b1 b2
    P m4 [expr {$x - 0.7}] [expr {$b1 - 0.3}] [expr {$x + 0.7}] [expr {$b2 + 0.3}]
    P m3 [expr {$x - 0.62}] [expr {$b1 - 0.25}] [expr {$x + 0.62}] [expr {$b2 + 0.25}]
    V via3 [expr {$x - 0.55}] [expr {$b1 - 0.17}] [expr {$x + 0.55}] [expr {$b2 + 0.17}]
}

proc ::div2::latch {s pre x1 x2 in1 in2 hold1 hold2 ckt ckh pre1gate} {
    variable S; variable xa; variable xb; variable yE; variable yC; variable yP; variable yR
    variable bus
    set S $s

    # devices: enable switches, clock devices, pairs
    mos ${pre}ET div2_ent $xa $yE 4 t 0
    mos ${pre}EH div2_enh $xb $yE 4 t 0
    mos ${pre}CT div2_ckt $xa $yC 4 b 0
    mos ${pre}CH div2_ckh $xb $yC 4 b 0
    mos ${pre}T1 div2_pair [expr {$xa - 1.6}] $yP 4 t 0
    mos ${pre}T2 div2_pair [expr {$xa + 1.6}] $yP 4 t 0
    mos ${pre}H1 div2_pair [expr {$xb - 1.6}] $yP 4 t 0
    mos ${pre}H2 div2_pair [expr {$xb + 1.6}] $yP 4 t 0

    # stacked bands joined on metal 2: enable drain to clock source, clock drain to pair sources
    foreach col [list $xa $xb] H {1.44 2.88} {
        P m2 [expr {$col - $H - 0.18}] [expr {$yE + 0.25}] [expr {$col + $H + 0.18}] [expr {$yC - 0.25}]
    }
    P m2 [expr {$xa - 2.74}] [expr {$yC + 0.25}] [expr {$xa + 2.74}] [expr {$yP - 0.25}]
    P m2 [expr {$xb - 3.06}] [expr {$yC + 0.25}] [expr {$xb + 3.06}] [expr {$yP - 0.25}]

    # enable sources down to the VSSD rail (via2, via3) and to the bottom tap (via1)
    foreach col [list $xa $xb] H {1.44 2.88} {
        set a [expr {$col - $H}]; set b [expr {$col + $H - 0.25}]
        V via2 $a [expr {$yE - 1.7}] $b [expr {$yE - 0.35}]
        V via3 $a [expr {$yE - 1.7}] $b [expr {$yE - 0.35}]
        P m2 [expr {$col - $H - 0.18}] 0.8 [expr {$col + $H + 0.18}] [expr {$yE - 0.25}]
        V via1 [expr {$col - $H}] 0.85 [expr {$col + $H}] 1.16
    }

    # gates: enable switches to ENQ, clock devices to their buses
    onbus ${pre}ET g ENQ
    onbus ${pre}EH g ENQ
    onbus ${pre}CT g $ckt
    onbus ${pre}CH g $ckh

    # pairs: drains and gates up to the output buses (drain via2 on the device's centre strip)
    foreach d {T1 T2 H1 H2} out [list $x1 $x2 $x1 $x2] gate [list $in1 $in2 $hold1 $hold2] {
        set c [get ${pre}$d c]
        V via2 [expr {$c - 0.14}] [expr {$yP + 0.4}] [expr {$c + 0.14}] [expr {$yP + 1.6}]
        P m3 [expr {$c - 0.2}] [expr {$yP + 0.35}] [expr {$c + 0.2}] [lindex $bus($out) 1]
        land $c $out
        onbus ${pre}$d g $gate
    }

    # presets between the latch and its MIM: X2's idle twin inner, X1's device outer
    mos ${pre}P2 div2_pre 17.6 $yP 1 t
    mos ${pre}P1 div2_pre 22.1 $yP 1 t
    foreach d {P2 P1} out [list $x2 $x1] {
        onbus ${pre}$d l VSSD
        onbus ${pre}$d r $out
    }
    onbus ${pre}P2 g VSSD
    if {$pre1gate eq "VSSD"} { onbus ${pre}P1 g VSSD }

    # loads: top heads to the VDDD rail, bottom heads down to the outputs
    foreach d {RN RP} xl {9.0 16.2} out [list $x1 $x2] {
        box values 0 0 0 0
        if {$S < 0} {
            getcell div2_load child 0 0 parent [g [expr {-$xl}]]um [g $yR]um
        } else {
            getcell div2_load child 0 0 parent [g $xl]um [g $yR]um
        }
        identify ${pre}$d
        set hb1 [expr {$yR - 9.05}]; set hb2 [expr {$yR - 7.1}]
        set ht1 [expr {$yR + 7.1}]; set ht2 [expr {$yR + 9.05}]
        foreach {h1 h2} [list $hb1 $hb2 $ht1 $ht2] {
            V via1 [expr {$xl - 0.3}] [expr {$h1 + 0.05}] [expr {$xl + 0.3}] [expr {$h2 - 0.05}]
            V via2 [expr {$xl - 0.6}] [expr {$h1 + 0.05}] [expr {$xl + 0.6}] [expr {$h2 - 0.05}]
        }
        V via3 [expr {$xl - 0.6}] [expr {$ht1 + 0.05}] [expr {$xl + 0.6}] [expr {$ht2 - 0.05}]
        P m3 [expr {$xl - 0.35}] [lindex $bus($out) 0] [expr {$xl + 0.35}] $hb2
        land $xl $out
    }

    # p-tap ladder: bottom rail (metal 1), rungs between the rows, outer spine; the inner spine
    # on the axis is shared with the other latch
    TAP p 0 0.8 16.41 1.21
    foreach yr [list [expr {$yE + 3.0}] [expr {$yC + 3.0}] [expr {$yP + 3.0}]] {
        TAP p 0 [expr {$yr - 0.205}] 16.41 [expr {$yr + 0.205}] 0
    }
    P psd 16.0 0.8 16.41 [expr {$yP + 3.205}]
    P li 16.0 0.8 16.41 [expr {$yP + 3.205}]

    # coupling MIM (CKN and CGN on the slave's side), the generator's metal-4 strip on its bottom
    # plate facing the axis; the bias resistor under the strip, to NB
    set xm 33.0
    box values 0 0 0 0
    if {$S < 0} {
        getcell div2_cc child 0 0 parent [g -$xm]um 9.0um
    } else {
        getcell div2_cc h child 0 0 parent [g $xm]um 9.0um
    }
    identify ${pre}CC
    set xs [expr {$xm - 7.67}]
    box values 0 0 0 0
    if {$S < 0} {
        getcell div2_rb child 0 0 parent [g -$xs]um -1.0um
    } else {
        getcell div2_rb child 0 0 parent [g $xs]um -1.0um
    }
    identify ${pre}RB
    # top head up to the bottom plate (metal 3)
    V via1 [expr {$xs - 0.13}] -0.15 [expr {$xs + 0.13}] 1.8
    V via2 [expr {$xs - 0.14}] 0.0 [expr {$xs + 0.14}] 1.6
    P m3 [expr {$xs - 0.3}] -0.1 [expr {$xs + 0.3}] 2.2
    # bottom head down to the NB run
    V via1 [expr {$xs - 0.13}] -3.8 [expr {$xs + 0.13}] -1.85
    V via2 [expr {$xs - 0.14}] -3.7 [expr {$xs + 0.14}] -2.0
    P m3 [expr {$xs - 0.3}] -3.9 [expr {$xs + 0.3}] -1.9
    V via3 [expr {$xs - 0.25}] -3.73 [expr {$xs + 0.25}] -3.27
    # the clock bus of this side's MIM runs from the strip across both latches
    set ck [expr {$s > 0 ? "CGN" : "CGP"}]
    lassign $bus($ck) c1 c2
    P m4 -15.55 $c1 [expr {$xm - 7.43}] $c2
}

# ---------------------------------------------------------------- the block
proc ::div2::build {} {
    variable S; variable XE; variable YBOT; variable YTOP; variable bus
    devices
    fresh resvane_div2

    latch 1  XS QN QP IP IN QP QN CGN CGP VSSD
    latch -1 XM IN IP QN QP IP IN CGP CGN ENP
    set S 1

    # inner tap spine on the axis
    P psd -0.205 0.8 0.205 19.205
    P li -0.205 0.8 0.205 19.205

    # buses across the block
    foreach net {VSSD ENQ} x {23.5 15.55} {
        lassign $bus($net) y1 y2
        P m4 -$x $y1 $x $y2
    }
    # VDDD lines below and above the buses, so that every output bus has two neighbours; they reach
    # the side straps through via4 pads
    # each bus runs from its pins beside the presets to the far latch's track gates
    foreach net {IN IP QN QP} x1 {-25.0 -25.0 -7.9 -7.9} x2 {7.9 7.9 25.0 25.0} {
        lassign $bus($net) y1 y2
        P m4 $x1 $y1 $x2 $y2
    }
    foreach y1 {19.6 27.6} {
        set y2 [expr {$y1 + 0.5}]
        P m4 -$XE $y1 $XE $y2
        foreach s {-1 1} {
            P m4 [expr {$s * 40.8}] [expr {$y1 - 0.45}] [expr {$s * $XE}] [expr {$y2 + 0.45}]
            V via4 [expr {$s * ($XE - 1.6)}] [expr {$y1 - 0.38}] [expr {$s * ($XE - 0.2)}] [expr {$y2 + 0.38}]
        }
    }
    lassign $bus(VDDD) y1 y2
    P m4 -$XE $y1 $XE $y2

    # ---- reference and enable nfets (row at y = -8), sources up to the VSSD rail
    set y1 -8.0
    mos XMDP div2_refn -17.39 $y1 5 b
    mos XMDR div2_refn  -7.17 $y1 5 b
    mos XMBS div2_bsw    3.93 $y1 4 b
    mos XMB  div2_bias   8.90 $y1 4 b
    mos XI0N div2_i0n   13.44 $y1 1 b
    mos XI1N div2_i1n   19.80 $y1 4 b
    set h2n [expr {([lindex [strips div2_i2n] end] - [lindex [strips div2_i2n] 0]) / 2.0}]
    set c2p 25.1
    mos XI2N div2_i2n [expr {$c2p - $h2n + 0.24}] $y1 0.42 b
    foreach d {XMDP XMDR XMBS XI0N XI1N XI2N} {
        drop $d l 0.5 1.4
    }
    # NBS: XMBS drain to XMB source on metal 3
    P m3 [get XMBS rx1] [get XMB ya1] [get XMB lx2] [get XMBS yb2]
    # row's p-tap (metal 1) joined to the source drops
    TAP p -22.0 -4.7 23.8 -4.29
    foreach d {XMDP XMDR XMBS XI0N XI1N XI2N} {
        V via1 [get $d lx1] -4.65 [get $d lx2] -4.34
        V via2 [get $d lx1] -4.65 [get $d lx2] -4.34
    }

    # ---- PMOS row (y = -21.8) in one n-well, sources down to the VDDD bus
    set y2 -21.8
    mos XMPD div2_refp -14.73 $y2 5 t
    mos XMPO div2_refp   1.81 $y2 5 t
    mos XI0P div2_i0p  13.44 $y2 2 t
    mos XI1P div2_i1p  18.76 $y2 4 t
    mos XI2P div2_i2p  $c2p  $y2 1 t
    P nwell -22.9 -25.9 27.3 -18.4
    TAP n -22.5 -25.45 26.9 -25.04
    set vb1 [expr {$YBOT}]; set vb2 [expr {$YBOT + 4.0}]
    P m4 -$XE $vb1 $XE $vb2
    foreach d {XMPD XMPO XI0P XI1P XI2P} {
        drop $d l $vb1 $vb2
        V via1 [get $d lx1] -25.4 [get $d lx2] -25.09
        V via2 [get $d lx1] -25.4 [get $d lx2] -25.09
    }

    # ---- channel tracks (metal 4) between the rows
    array set tr {IREF {-12.0 -11.4} NR {-12.9 -12.3} NB {-13.8 -13.2} EN {-14.7 -14.1}
                  ENB {-15.6 -15.0} ENQ {-16.5 -15.9} ENP {-17.4 -16.8} VDDD {-18.3 -17.7}}
    set conn {
        XMDP g IREF  XMDP r IREF  XMDR g IREF  XMDR r NR
        XMB g NB  XMB r NB  XMBS g VDDD
        XI0N g EN  XI0N r ENB  XI1N g ENB  XI1N r ENQ  XI2N g ENQ  XI2N r ENP
        XMPD g NR  XMPD r NR  XMPO g NR  XMPO r NB
        XI0P g EN  XI0P r ENB  XI1P g ENB  XI1P r ENQ  XI2P g ENQ  XI2P r ENP
    }
    set span [dict create]
    foreach {d which net} $conn {
        lassign $tr($net) t1 t2
        drop $d $which $t1 $t2
        set xc [expr {([get $d ${which}x1] + [get $d ${which}x2]) / 2.0}]
        dict lappend span $net $xc
    }
    # vertical runs leaving the channel: IREF and EN down to their pins, NB up to the bias run,
    # ENQ up to the latches, VDDD down to the bus
    set runs {IREF -24.5 ENDOWN  EN 28.3 ENDOWN  NB -0.5 NBUP  ENQ 0.5 ENQUP  VDDD -25.5 VDOWN}
    foreach {net xv kind} $runs {
        lassign $tr($net) t1 t2
        dict lappend span $net $xv
        switch $kind {
            ENDOWN { P m3 [expr {$xv - 0.3}] $YBOT [expr {$xv + 0.3}] $t2 }
            VDOWN  { P m3 [expr {$xv - 0.2}] $vb1 [expr {$xv + 0.2}] $t2
                     V via3 [expr {$xv - 0.17}] [expr {$vb1 + 0.1}] [expr {$xv + 0.17}] [expr {$vb2 - 0.1}] }
            NBUP   { P m3 [expr {$xv - 0.2}] $t1 [expr {$xv + 0.2}] -3.2
                     V via3 [expr {$xv - 0.17}] -3.73 [expr {$xv + 0.17}] -3.27 }
            ENQUP  { lassign $bus(ENQ) e1 e2
                     P m3 [expr {$xv - 0.2}] $t1 [expr {$xv + 0.2}] $e2
                     V via3 [expr {$xv - 0.17}] [expr {$e1 + 0.07}] [expr {$xv + 0.17}] [expr {$e2 - 0.07}] }
        }
        V via3 [expr {$xv - 0.17}] [expr {$t1 + 0.07}] [expr {$xv + 0.17}] [expr {$t2 - 0.07}]
    }
    # ENP: the master's preset gate is mirrored, so its metal 3 comes straight down to the track
    set S -1
    lassign $tr(ENP) t1 t2
    P m3 [get XMP1 gx1] $t1 [get XMP1 gx2] [get XMP1 gy]
    V via3 [expr {[get XMP1 gx1] + 0.03}] [expr {$t1 + 0.07}] [expr {[get XMP1 gx2] - 0.03}] [expr {$t2 - 0.07}]
    set S 1
    dict lappend span ENP [expr {-([get XMP1 gx1] + [get XMP1 gx2]) / 2.0}]
    dict for {net xs} $span {
        lassign $tr($net) t1 t2
        P m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.45}] $t1 [expr {[tcl::mathfunc::max {*}$xs] + 0.45}] $t2
    }
    # NB run to both bias resistors
    P m4 -25.7 -3.8 25.7 -3.2

    # ---- supply straps: VSSD metal 5 down the axis, VDDD metal 5 up both sides
    P m5 -2.5 $YBOT 2.5 3.8
    V via4 -2.3 0.5 2.3 3.6
    foreach s {-1 1} {
        set a [expr {$s * ($XE - 3.4)}]; set b [expr {$s * $XE}]
        P m5 $a $YBOT $b $YTOP
        V via4 [expr {$s * ($XE - 3.2)}] [expr {$vb1 + 0.2}] [expr {$s * ($XE - 0.2)}] [expr {$vb2 - 0.2}]
        lassign $bus(VDDD) t1 t2
        V via4 [expr {$s * ($XE - 3.2)}] [expr {$t1 + 0.2}] [expr {$s * ($XE - 0.2)}] [expr {$t2 - 0.2}]
    }

    # ---- ports, in resvane_div2's order
    set ports {
        VDDD metal4 {-42.5 -28.9 42.5 -27.9}
        VSSD metal5 {-2.5 -28.9 2.5 -27.9}
        EN   metal3 {28.0 -28.9 28.6 -27.9}
        IREF metal3 {-24.8 -28.9 -24.2 -27.9}
        CKP  metal4 {-39.5 8.5 -38.5 9.5}
        CKN  metal4 {38.5 8.5 39.5 9.5}
        IP   metal4 {-25.0 22.8 -24.0 23.3}
        IN   metal4 {-25.0 21.2 -24.0 21.7}
        QP   metal4 {24.0 26.0 25.0 26.5}
        QN   metal4 {24.0 24.4 25.0 24.9}
    }
    set i 1
    foreach {name layer r} $ports {
        lassign $r x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $i
        incr i
    }

    save resvane_div2
    gds write resvane_div2.gds
}

::div2::build
quit -noprompt
