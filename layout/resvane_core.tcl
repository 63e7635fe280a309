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
#   y  86.7 - 93  channel: the tank's VDD (met2, right), VSS (met3, left), B0/B1 (met3 -> met4)
#   y  33 - 86.7  resvane_tail  (layout/tail.tcl): 1:72 mirror, gate filter, enable, 108.6 x 53.7
#   y  28.7 - 33  channel: IBUF (met3), IREF (met3, to the left), TP/TN met4 jogs onto the buffer
#   y  10 - 28.7  resvane_buf   (layout/buf.tcl): CML buffer and its coupling MIMs, 49.9 x 18.7
#   y   0 - 10    channel: met2 buses VSS, VDD and EN; every other pin on met3/met4 to the edge
# Vertical runs: VCTRL (met3) at the far left, the VSS strap (met3) beside it, IREF (met3) inside
# it; the VDD strap (met3) on the right with EN (met3) inside it; B0/B1 on met4 over the tail;
# TP/TN on met4 from the tank's bottom pins over the tail to the buffer; CT on met4 from the tail's
# drain plate up the axis through the tank's free corridor. met4 and met5 are free over the tail.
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

    # ---- VSS: tank spine (-2.1 .. -0.3, YK) down to YK-3, left to the VSS strap (-62 .. -60),
    # which runs down to the bottom bus (met2, y 2 .. 3.5); the tail's left VSS pin
    # (-54.3 .. -53.3, YT+0.2 .. YT+1.0) joins the strap; the buffer's VSS (-0.4 .. 0.4, YB)
    # runs down to the bus and on to the edge as the core's VSS pin.
    P metal3 -2.1 [expr {$YK-3.0}] -0.3 [expr {$YK+0.5}]
    P metal3 -62.0 [expr {$YK-3.0}] -0.3 [expr {$YK-2.0}]
    P metal3 -62.0 2.0 -60.0 [expr {$YK-2.0}]
    P metal3 -62.0 [expr {$YT+0.2}] -53.8 [expr {$YT+1.0}]
    V via2 -61.6 2.3 -60.4 3.2
    P metal2 -62.0 2.0 0.4 3.5
    P metal3 -0.4 0 0.4 [expr {$YB+0.5}]
    V via2 -0.25 2.3 0.25 3.2

    # ---- VDD: tank pin (-5.2 .. -4.4, YK) down to a via2 above the VSS run, met2 down under it and
    # right to the VDD strap (60 .. 62), which runs down to the bottom bus (met2, y 4.5 .. 6); the
    # tail's right VDD pin (53.0 .. 54.3, YT+49.65 .. YT+53.05) joins the strap; the buffer's VDD
    # (-6 .. -5, YB) runs down to the bus and on to the edge as the core's VDD pin.
    P metal3 -5.2 [expr {$YK-1.6}] -4.4 [expr {$YK+0.5}]
    V via2 -5.05 [expr {$YK-1.45}] -4.55 [expr {$YK-0.95}]
    P metal2 -5.2 [expr {$YK-5.0}] -4.4 [expr {$YK-0.9}]
    P metal2 -5.2 [expr {$YK-5.0}] 62.0 [expr {$YK-4.0}]
    V via2 60.4 [expr {$YK-4.85}] 61.6 [expr {$YK-4.15}]
    P metal3 60.0 4.5 62.0 [expr {$YK-4.0}]
    P metal3 53.8 [expr {$YT+49.8}] 62.0 [expr {$YT+52.9}]
    V via2 60.4 4.8 61.6 5.7
    P metal2 -6.0 4.5 62.0 6.0
    P metal3 -6.0 0 -5.0 [expr {$YB+0.5}]
    V via2 -5.75 4.8 -5.25 5.7

    # ---- B0 / B1: tank pins (0.43 .. 0.77 and 1.63 .. 1.97, YK) down, right on met3 in the channel
    # to x = 30 / 32, up to met4 and down over the tail and beside the buffer to the edge.
    P metal3 0.43 [expr {$YK-3.0}] 0.77 [expr {$YK+0.5}]
    P metal3 0.43 [expr {$YK-3.0}] 30.6 [expr {$YK-2.4}]
    P metal3 1.63 [expr {$YK-1.7}] 1.97 [expr {$YK+0.5}]
    P metal3 1.63 [expr {$YK-1.7}] 32.6 [expr {$YK-1.1}]
    V via3 29.8 [expr {$YK-2.95}] 30.6 [expr {$YK-2.45}]
    V via3 31.8 [expr {$YK-1.65}] 32.6 [expr {$YK-1.15}]
    P metal4 29.75 0 30.65 [expr {$YK-2.4}]
    P metal4 31.75 0 32.65 [expr {$YK-1.1}]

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
    pin VDD   metal3 1  -6.0   0 -5.0   1.0
    pin VSS   metal3 2  -0.4   0  0.4   1.0
    pin EN    metal3 3  44.0   0 44.5   1.0
    pin IREF  metal3 4 -56.0   0 -55.4  1.0
    pin VCTRL metal3 5 -66.0   0 -64.8  1.0
    pin B0    metal4 6  29.75  0 30.65  1.0
    pin B1    metal4 7  31.75  0 32.65  1.0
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
