# resvane_core: the drawn core of Resvane (pair, tail, varactors, bank, buffer), assembled from the
# three block layouts and wired with explicit paint and vias. Run by `make layout`:
#   cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       ../../layout/resvane_core.tcl
# Every cell is saved into Magic's current directory (build/layout), and the core is also written
# as build/layout/resvane_core.gds (for the layout picture; signoff reads the .mag).
#
# Floorplan (um, the symmetry axis at x = 0, the core's bottom edge at y = 0):
#   y 153         top edge: TP (left) and TN (right) on met5 for the coil, CT on met4 on the axis
#   y  93 - 153   resvane_tank  (layout/tank.tcl): pair, bank, fixed MIMs, varactors, 132 x 60
#   y  86.7 - 93  channel: the tank's VDD (met3, to the left VDD strap), B0/B1 (met3 -> met4)
#   y  33 - 86.7  resvane_tail  (layout/tail.tcl): 1:78 mirror, gate filter, enable, 108.6 x 53.7
#   y  28.7 - 33  channel: IBUF (met3), IREF (met3, to the left), TP/TN met4 jogs onto the buffer
#   y  10 - 28.7  resvane_buf   (layout/buf.tcl): CML buffer and its coupling MIMs, 49.9 x 18.7
#   y   0 - 10    channel: the VDD pin (met4 bus), the VSS pin (the met5 strap), the EN bus (met2),
#                 the tail's VSS run (met2); the other pins drop to the edge on met3
# Vertical runs: VCTRL (met3) at the far left, IREF (met3) inside it, EN (met3) on the right; the
# VDD straps (met4 under met5, |x| 34 .. 54.3) up both sides of the tail; the VSS strap (met5) down
# the axis from the pair; B0/B1 on met4 over the tail; TP/TN on met4 from the tank's bottom pins
# over the tail to the buffer; CT on met4 from the tail's drain plate up the axis through the
# tank's free corridor.
# Ports are labelled on metal in this cell at the core's edges, in resvane_core's port order:
#   VDD VSS EN IREF VCTRL B0 B1 TP TN CT OUTP OUTN.

set core_dir [file dirname [file normalize [info script]]]
foreach block {tank tail buf} { source [file join $core_dir $block.tcl] }

namespace eval ::core {
    variable YB 10.0     ;# buffer's bottom edge
    variable YT 33.0     ;# tail's bottom edge
    variable YK 93.0     ;# tank's bottom edge
    variable YTOP 153.0  ;# top edge (tank top = YK + 60)
}

proc ::core::P {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# A via area (x1..x2, y1..y2) with both metals grown for enclosure; Magic fills it with cuts.
proc ::core::V {type x1 y1 x2 y2} {
    array set metals {via2 {metal2 metal3 0.06 0.065} via3 {metal3 metal4 0.065 0.065}
                      via4 {metal4 metal5 0.065 0.12}}
    lassign $metals($type) lo hi glo ghi
    P $lo [expr {$x1-$glo}] [expr {$y1-$glo}] [expr {$x2+$glo}] [expr {$y2+$glo}]
    P $hi [expr {$x1-$ghi}] [expr {$y1-$ghi}] [expr {$x2+$ghi}] [expr {$y2+$ghi}]
    P $type $x1 $y1 $x2 $y2
}
proc ::core::place {cell inst y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0um ${y}um
    identify $inst
}
proc ::core::pin {name layer idx x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
}

proc ::core::build {} {
    variable YB; variable YT; variable YK; variable YTOP
    load resvane_core -silent
    box values -200000 -200000 200000 200000
    select area
    catch {delete}
    select clear

    place resvane_buf  xbuf  $YB
    place resvane_tail xtail $YT
    place resvane_tank xtank $YK

    # ---- CT: the tail's met3 drain plate (x +-26.9, YT+42.69 .. YT+53.7) up to the top edge on
    # met4, 8 um wide, through the tank's corridor (|x| < 5 free of met4/met5).
    V via3 -3.6 [expr {$YT+43.3}] 3.6 [expr {$YT+53.1}]
    P metal4 -4.0 [expr {$YT+43.2}] 4.0 $YTOP

    # ---- TP / TN: the tank's bottom met4 pins (|x| 10.0 .. 12.6) down over the tail to a jog that
    # lands on the buffer's coupling-MIM top plates (|x| 12.855 .. 22.465, up to YB+18.7).
    foreach s {-1 1} {
        P metal4 [expr {$s*10.0}] [expr {$YB+17.5}] [expr {$s*12.6}] [expr {$YK+1.0}]
        P metal4 [expr {$s*10.0}] [expr {$YB+17.5}] [expr {$s*16.0}] [expr {$YB+20.0}]
    }

    # ---- IBUF: tail pin (1.32 .. 1.92, YT) down, left, down to the buffer pin (-0.3 .. 0.3, YB+18.7).
    P metal3 1.32 [expr {$YB+20.0}] 1.92 [expr {$YT+0.5}]
    P metal3 -0.3 [expr {$YB+20.0}] 1.92 [expr {$YB+20.6}]
    P metal3 -0.3 [expr {$YB+18.2}] 0.3 [expr {$YB+20.6}]

    # ---- IREF: tail pin (-0.62 .. -0.02, YT) down to YB+21.3, left to x = -56, down to the edge.
    P metal3 -0.62 [expr {$YB+21.3}] -0.02 [expr {$YT+0.5}]
    P metal3 -56.0 [expr {$YB+21.3}] -0.02 [expr {$YB+21.9}]
    P metal3 -56.0 0 -55.4 [expr {$YB+21.9}]

    # ---- VCTRL: the tank's pin (-66.0 .. -64.8, YK) straight down to the edge.
    P metal3 -66.0 0 -64.8 [expr {$YK+0.5}]

    # ---- VSS: the pair's return straight down the axis on a metal-5 strap. Each pair row's
    # metal-2 source band (|x| < 10, yc-2.42 .. yc-1.02) drops through via2 and via3 pads at
    # |x| 4.6 .. 9.6 onto a metal-4 pad spanning both rows, and via4 onto the strap, which runs to
    # the bottom edge as the VSS pin. The strap is 15 um wide, 19.6 um only over the pads: wider, its
    # edges would sit beside the TP/TN metal-4 runs over the tail and load the tank. The buffer's VSS and the tail's (logic only, through a metal-2
    # run from its left pin) join the strap through a via stack on the axis below the buffer.
    foreach s {-1 1} {
        foreach yc [list [expr {$YK+46.8}] [expr {$YK+39.5}]] {
            V via2 [expr {$s*4.75}] [expr {$yc-2.32}] [expr {$s*9.45}] [expr {$yc-1.12}]
            V via3 [expr {$s*4.95}] [expr {$yc-2.32}] [expr {$s*9.25}] [expr {$yc-1.12}]
            P metal3 [expr {$s*4.6}] [expr {$yc-2.42}] [expr {$s*9.6}] [expr {$yc-1.02}]
        }
        P metal4 [expr {$s*4.6}] [expr {$YK+37.6}] [expr {$s*9.6}] [expr {$YK+50.0}]
        V via4 [expr {$s*4.75}] [expr {$YK+37.8}] [expr {$s*9.45}] [expr {$YK+49.55}]
    }
    P metal5 -7.5 0 7.5 [expr {$YK+49.9}]
    P metal5 -9.8 [expr {$YK+37.4}] 9.8 [expr {$YK+49.9}]
    P metal3 -1.7 0 1.7 [expr {$YB+0.5}]
    V via3 -1.5 5.0 1.5 9.3
    V via4 -1.4 5.0 1.4 9.3
    P metal4 -1.7 4.5 1.7 9.7
    # tail's left VSS pin (-54.3 .. -53.3, YT+0.2 .. YT+1.0) down on metal 2 and across to the axis
    P metal2 -54.0 5.5 -53.4 [expr {$YT+0.75}]
    P metal2 -54.0 5.5 1.5 6.5
    V via2 -1.4 5.6 1.4 6.4

    # ---- VDD: a metal-4 bus along the bottom edge (the VDD pin) and two straps, metal 4 under
    # metal 5, up the sides of the tail (|x| 34 .. 54.3) onto its metal-2 bus from both sides,
    # through metal-3 pads (|x| 27.3 .. 54.3, the tail's VDD pins at the outer ends) and via2 arrays. The buffer's rail
    # is fed at both ends from the bus through metal-3 risers; the tank's VDD (the bit inverters)
    # reaches the left strap on metal 3 through the channel above the tail.
    P metal4 -54.3 0 54.3 4.0
    foreach s {-1 1} {
        P metal4 [expr {$s*34.0}] 0 [expr {$s*54.3}] [expr {$YT+53.3}]
        P metal5 [expr {$s*34.0}] 0 [expr {$s*54.3}] [expr {$YT+53.3}]
        V via4 [expr {$s*34.3}] 0.3 [expr {$s*54.0}] [expr {$YT+53.0}]
        P metal3 [expr {$s*27.3}] [expr {$YT+49.65}] [expr {$s*54.3}] [expr {$YT+53.05}]
        V via2 [expr {$s*27.45}] [expr {$YT+49.8}] [expr {$s*52.9}] [expr {$YT+52.9}]
        V via3 [expr {$s*34.2}] [expr {$YT+49.8}] [expr {$s*54.1}] [expr {$YT+52.9}]
        P metal3 [expr {$s*18.2}] 0.5 [expr {$s*22.4}] [expr {$YB+1.2}]
        V via2 [expr {$s*18.35}] [expr {$YB+0.5}] [expr {$s*22.25}] [expr {$YB+1.1}]
        V via3 [expr {$s*18.35}] 0.7 [expr {$s*22.25}] 3.3
    }
    P metal3 -5.2 [expr {$YK-4.4}] -4.4 [expr {$YK+0.5}]
    P metal3 -40.0 [expr {$YK-4.4}] -4.4 [expr {$YK-3.6}]
    P metal4 -40.2 [expr {$YT+53.3}] -34.0 [expr {$YK-3.4}]
    V via3 -39.85 [expr {$YK-4.25}] -34.35 [expr {$YK-3.75}]

    # ---- B0 / B1: tank pins (0.43 .. 0.77 and 1.63 .. 1.97, YK) down, right on met3 in the channel
    # to x = 30 / 32, up to met4 and down over the tail and beside the buffer to the edge.
    P metal3 0.43 [expr {$YK-3.0}] 0.77 [expr {$YK+0.5}]
    P metal3 0.43 [expr {$YK-3.0}] 30.6 [expr {$YK-2.4}]
    P metal3 1.63 [expr {$YK-1.7}] 1.97 [expr {$YK+0.5}]
    P metal3 1.63 [expr {$YK-1.7}] 32.6 [expr {$YK-1.1}]
    V via3 29.8 [expr {$YK-2.95}] 30.6 [expr {$YK-2.45}]
    V via3 31.8 [expr {$YK-1.65}] 32.6 [expr {$YK-1.15}]
    P metal4 29.75 5.0 30.65 [expr {$YK-2.4}]
    P metal4 31.75 5.0 32.65 [expr {$YK-1.1}]
    V via3 29.8 5.2 30.6 6.2
    V via3 31.8 5.2 32.6 6.2
    P metal3 29.75 0 30.65 6.4
    P metal3 31.75 0 32.65 6.4

    # ---- EN: the tail's pin (44.0 .. 44.5, YT) straight down to the edge; the met2 bus
    # (y 7.5 .. 8.5) takes it left to the buffer's EN (-17.3 .. -16.7, YB).
    P metal3 44.0 0 44.5 [expr {$YT+0.5}]
    V via2 44.0 7.7 44.5 8.3
    P metal2 -17.3 7.5 44.5 8.5
    V via2 -17.25 7.7 -16.75 8.3
    P metal3 -17.3 7.5 -16.7 [expr {$YB+0.5}]

    # ---- OUTP / OUTN: the buffer's pins straight down to the edge.
    P metal3 2.1 0 2.9 [expr {$YB+0.5}]
    P metal3 -2.9 0 -2.1 [expr {$YB+0.5}]

    # ---- ports, in resvane_core's order
    pin VDD   metal4 1 -54.3   0 54.3   1.0
    pin VSS   metal5 2  -7.5   0  7.5   1.6
    pin EN    metal3 3  44.0   0 44.5   1.0
    pin IREF  metal3 4 -56.0   0 -55.4  1.0
    pin VCTRL metal3 5 -66.0   0 -64.8  1.0
    pin B0    metal3 6  29.75  0 30.65  1.0
    pin B1    metal3 7  31.75  0 32.65  1.0
    pin TP    metal5 8 -28.0 [expr {$YTOP-1.0}] -12.0 $YTOP
    pin TN    metal5 9  12.0 [expr {$YTOP-1.0}]  28.0 $YTOP
    pin CT    metal4 10 -4.0 [expr {$YTOP-1.0}]   4.0 $YTOP
    pin OUTP  metal3 11  2.1   0  2.9   1.0
    pin OUTN  metal3 12 -2.9   0 -2.1   1.0

    save resvane_core
    gds write resvane_core.gds
}

::core::build
quit -noprompt
