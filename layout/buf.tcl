# resvane_buf: layout of the Resvane CML output buffer (circuit/resvane_buf.spice).
#
# Sourced inside a Magic batch session started with the kit's magicrc. It draws every
# device with the kit's own generator into a cell of its own (buf_*), places them in
# resvane_buf, paints the wiring and saves all cells into Magic's current directory.
# It does not quit and does not change directory.
#
# Floorplan (um; symmetric about x = 0, bottom edge at y = 0; left = TP / GP / OUTN):
#   y  0.0 -  1.2  VDD rail (met2); bottom-edge pins EN, VDD, OUTN, VSS, OUTP (met3)
#   y  1.8 -  2.2  bias resistors XRBP | XRBN, horizontal (VDD ends inner, GP/GN ends outer)
#   y  3.0 -  5.0  load resistors XRLN | XRLP, horizontal (OUTN/OUTP ends inner, VDD ends outer)
#   y  5.6 - 18.4  p-tap ring (VSS) around the mirror (bottom) and the input pair (top);
#                  the clamp XMSW sits beside the pair, inside the ring
#   y 13.7 - 18.7  coupling MIMs XCCP | XCCN outside the ring, top plates (met4) = TP | TN
#   y  5.5 -  7.7  left of the ring: enable inverter XMPI (n-well, n-tap ring) and XMNI
# Mirror: 24 fingers of 4 um / 0.5 um, D T T T T T T T T T T d d T T T T T T T T T T D
#   (D dummy, T tail, d diode): the diode at the centre, the tail's two halves either side.
# Pair: 18 fingers of 5 um / 0.15 um, D AA BB BB AA AA BB BB AA D (A = XM1, B = XM2),
#   common centroid on x = 0; dummies have gate, source and drain on CS.

namespace eval ::bufl {
    # ---------------------------------------------------------------- helpers
    proc fresh {name} {
        load $name -silent
        box values -200000 -200000 200000 200000
        select area
        catch {delete}
        select clear
        box values 0 0 0 0
    }
    proc dev {name type params} {
        fresh $name
        sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
        save $name
    }
    # paint a rectangle, in um, in the edit cell
    proc R {layer x1 y1 x2 y2} {
        if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
        if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    # a rectangle and its mirror image about x = 0
    proc RS {layer x1 y1 x2 y2} {
        R $layer $x1 $y1 $x2 $y2
        R $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
    }
    # via1 region centred at (cx, cy), w x h (>= 0.26), with metal1 and metal2 pads around it
    proc V1 {cx cy {w 0.26} {h 0.26}} {
        set x1 [expr {$cx - $w/2.0}]; set x2 [expr {$cx + $w/2.0}]
        set y1 [expr {$cy - $h/2.0}]; set y2 [expr {$cy + $h/2.0}]
        R m1 [expr {$x1-0.04}] [expr {$y1-0.04}] [expr {$x2+0.04}] [expr {$y2+0.04}]
        R m2 [expr {$x1-0.04}] [expr {$y1-0.04}] [expr {$x2+0.04}] [expr {$y2+0.04}]
        R via1 $x1 $y1 $x2 $y2
    }
    # via2 region centred at (cx, cy), w x h (>= 0.28), with metal2 and metal3 pads around it
    proc V2 {cx cy {w 0.28} {h 0.28}} {
        set x1 [expr {$cx - $w/2.0}]; set x2 [expr {$cx + $w/2.0}]
        set y1 [expr {$cy - $h/2.0}]; set y2 [expr {$cy + $h/2.0}]
        R m2 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
        R m3 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
        R via2 $x1 $y1 $x2 $y2
    }
    proc V1S {cx cy {w 0.26} {h 0.26}} { V1 $cx $cy $w $h; V1 [expr {-$cx}] $cy $w $h }
    proc V2S {cx cy {w 0.28} {h 0.28}} { V2 $cx $cy $w $h; V2 [expr {-$cx}] $cy $w $h }
    # place a device cell with its origin at (x, y)
    proc place {cell inst x y {orient ""}} {
        box values 0 0 0 0
        if {$orient eq ""} {
            getcell $cell child 0 0 parent ${x}um ${y}um
        } else {
            getcell $cell $orient child 0 0 parent ${x}um ${y}um
        }
        identify $inst
    }
    # a port label on metal
    proc pin {name layer idx x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $idx
    }
}

# ==================================================================== device cells
# input pair: both gate contacts on every finger (min_allc 0), pitch widened to 0.55 um so
# the contacts fit (min_effl 0.255); gates wired here (viagate 0)
::bufl::dev buf_pair sky130_fd_pr__nfet_01v8 \
    {w 5 l 0.15 nf 18 guard 0 min_allc 0 min_effl 0.255 viagate 0 topc 1 botc 1}
# mirror: gate contacts on top only
::bufl::dev buf_mir sky130_fd_pr__nfet_01v8 \
    {w 4 l 0.5 nf 24 guard 0 topc 1 botc 0 viagate 0}
# clamp XMSW (inside the main p-tap ring), inverter XMNI / XMPI with their own rings
::bufl::dev buf_sw sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 botc 0}
::bufl::dev buf_ni sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 1}
::bufl::dev buf_pi sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 1}
# loads and bias resistors
::bufl::dev buf_rl sky130_fd_pr__res_generic_po {w 2 l 18 guard 0}
::bufl::dev buf_rb sky130_fd_pr__res_high_po_0p35 {l 20 guard 0}
# coupling MIM: the generator's bottom-plate riser to met4 is removed (the plate is
# reached on met3), so met4 carries the top plate only
set ::bufl::cc_side 4.6
::bufl::fresh buf_cc
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $::bufl::cc_side l $::bufl::cc_side]]
set cc_half [expr {$::bufl::cc_side / 2.0}]
box values [expr {$cc_half + 0.4}]um [expr {-$cc_half - 0.2}]um [expr {$cc_half + 0.93}]um \
    [expr {$cc_half + 0.2}]um
erase via3
erase m4
paint m3
save buf_cc

# ==================================================================== block
::bufl::fresh resvane_buf
namespace eval ::bufl {
    # ---- key coordinates (um)
    set R0 5.6                  ;# bottom outer edge of the main p-tap ring
    set yM [expr {$R0 + 2.865}] ;# mirror cell origin (its diffusion: yM-2.155 .. yM+1.845)
    set yP [expr {$yM + 6.2}]   ;# pair cell origin (its diffusion: yP-2.5 .. yP+2.5)
    set yT 18.7                 ;# top edge
    set rxo 10.335              ;# ring outer half width
    set rxi 9.925               ;# ring inner half width
    set ryt [expr {$yP + 3.76}] ;# ring top outer edge
    set yB 2.0                  ;# bias resistor row
    set yL 4.0                  ;# load resistor row
    set xcB -12.68              ;# left bias resistor centre (its ends at xcB +- 12.08)
    set xcL -12.0               ;# left load resistor centre (its ends at xcL +- 11.15)
    set hC [expr {$cc_side / 2.0}]
    set xC [expr {-11.0 - $hC - 0.93}] ;# left MIM centre (bottom plate's inner edge at x = -11)
    set yC [expr {$yT - $hC - 0.2}]    ;# MIM centre (bottom plate top at yT)
    set yS 6.6                  ;# inverter row
    set xI -19.0                ;# XMPI
    set xN -15.3                ;# XMNI
    set xW -8.0                 ;# XMSW (its origin at y = yP)

    # ---- devices
    place buf_mir XMIR 0 $yM
    place buf_pair XPAIR 0 $yP
    place buf_sw XMSW $xW $yP
    place buf_pi XMPI $xI $yS 90
    place buf_ni XMNI $xN $yS 90
    place buf_rl XRLN $xcL $yL 90
    place buf_rl XRLP [expr {-$xcL}] $yL 90
    place buf_rb XRBP $xcB $yB 90
    place buf_rb XRBN [expr {-$xcB}] $yB 90
    place buf_cc XCCP $xC $yC
    place buf_cc XCCN [expr {-$xC}] $yC h

    # ---- main p-tap ring (VSS): tap diffusion, contacts, li all round; met1 on the bottom side
    set rc [expr {($rxo + $rxi) / 2.0}]     ;# contact centre line, x
    set ybc [expr {$R0 + 0.205}]            ;# bottom side centre line
    set ytc [expr {$ryt - 0.205}]           ;# top side centre line
    R psd [expr {-$rxo}] $R0 $rxo [expr {$R0 + 0.41}]
    R psd [expr {-$rxo}] [expr {$ryt - 0.41}] $rxo $ryt
    RS psd [expr {-$rxo}] $R0 [expr {-$rxi}] $ryt
    R psc [expr {-$rxo + 0.4}] [expr {$ybc - 0.085}] [expr {$rxo - 0.4}] [expr {$ybc + 0.085}]
    R psc [expr {-$rxo + 0.4}] [expr {$ytc - 0.085}] [expr {$rxo - 0.4}] [expr {$ytc + 0.085}]
    RS psc [expr {-$rc - 0.085}] [expr {$R0 + 0.4}] [expr {-$rc + 0.085}] [expr {$ryt - 0.4}]
    R li [expr {-$rc - 0.085}] [expr {$ybc - 0.085}] [expr {$rc + 0.085}] [expr {$ybc + 0.085}]
    R li [expr {-$rc - 0.085}] [expr {$ytc - 0.085}] [expr {$rc + 0.085}] [expr {$ytc + 0.085}]
    RS li [expr {-$rc - 0.085}] [expr {$ybc - 0.085}] [expr {-$rc + 0.085}] [expr {$ytc + 0.085}]
    # bottom side: met1 bar over the ring, mcon along it
    R m1 [expr {-$rxo}] $R0 $rxo [expr {$yM - 2.31}]
    R mcon [expr {-$rc + 0.4}] [expr {$ybc - 0.085}] [expr {$rc - 0.4}] [expr {$ybc + 0.085}]

    # ---- mirror wiring
    # strips s(k) at x = -9.48 + 0.79 k (k = 0..24), fingers f(k) at x = -9.085 + 0.79 k
    # VSS: s0, s24 and the odd strips run down into the ring's met1 bar
    for {set k 0} {$k <= 24} {incr k} {
        set sx [expr {-9.48 + 0.79 * $k}]
        if {$k == 0 || $k == 24 || ($k % 2) == 1} {
            R m1 [expr {$sx - 0.115}] [expr {$yM - 2.4}] [expr {$sx + 0.115}] [expr {$yM - 2.0}]
        } elseif {$k == 12} {
            # diode drain: up into the gate bar (IBUF)
            R m1 [expr {$sx - 0.115}] [expr {$yM + 1.7}] [expr {$sx + 0.115}] [expr {$yM + 2.2}]
        } else {
            # tail drains: via1 to the CS bar
            V1 $sx [expr {$yM - 0.15}] 0.26 2.4
        }
    }
    R m2 -8.1 [expr {$yM - 1.7}] 8.1 [expr {$yM + 1.4}]
    # gate bar (IBUF) over the top gate contacts of fingers 1..22
    R m1 -8.595 [expr {$yM + 2.005}] 8.595 [expr {$yM + 2.55}]
    for {set k 1} {$k <= 22} {incr k} {
        set fx [expr {-9.085 + 0.79 * $k}]
        R mcon [expr {$fx - 0.085}] [expr {$yM + 2.035}] [expr {$fx + 0.085}] [expr {$yM + 2.205}]
    }
    # dummies (fingers 0, 23): gate contact joined to the outer strip (VSS) on li
    RS li -9.565 [expr {$yM + 1.8}] -9.335 [expr {$yM + 2.205}]

    # ---- pair wiring
    # strips s(k) at x = -4.95 + 0.55 k (k = 0..18), fingers f(k) at x = -4.675 + 0.55 k
    # drains: s2 s8 s10 s16 = XM1 (OUTN), s4 s6 s12 s14 = XM2 (OUTP); odd strips and s0, s18 = CS
    set ycs [expr {$yP - 1.65}]; set yop $yP; set yon [expr {$yP + 1.65}]
    for {set k 0} {$k <= 18} {incr k} {
        set sx [expr {-4.95 + 0.55 * $k}]
        if {$k in {2 8 10 16}} {
            V1 $sx $yon 0.26 1.1
        } elseif {$k in {4 6 12 14}} {
            V1 $sx $yop 0.26 1.1
        } else {
            V1 $sx $ycs 0.26 1.1
        }
    }
    R m2 -5.2 [expr {$yP - 2.3}] 5.2 [expr {$yP - 1.0}]
    R m2 -5.2 [expr {$yP - 0.6}] 5.2 [expr {$yP + 0.6}]
    R m2 -5.2 [expr {$yP + 1.0}] 5.2 [expr {$yP + 2.3}]
    # gates: XM1 (GP) fingers contacted on top, XM2 (GN) fingers at the bottom
    R m1 -11.9 [expr {$yP + 2.66}] 4.325 [expr {$yP + 3.2}]
    R m1 -4.325 [expr {$yP - 3.2}] 11.9 [expr {$yP - 2.66}]
    for {set k 1} {$k <= 16} {incr k} {
        set fx [expr {-4.675 + 0.55 * $k}]
        if {$k in {1 2 7 8 9 10 15 16}} {
            R mcon [expr {$fx - 0.085}] [expr {$yP + 2.69}] [expr {$fx + 0.085}] [expr {$yP + 2.86}]
        } else {
            R mcon [expr {$fx - 0.085}] [expr {$yP - 2.86}] [expr {$fx + 0.085}] [expr {$yP - 2.69}]
        }
    }
    # dummies (fingers 0, 17): top gate contact joined to the outer strip (CS) on li
    RS li -5.035 [expr {$yP + 2.44}] -4.84 [expr {$yP + 2.86}]
    # CS: pair bar down to the mirror bar
    RS m2 -2.0 [expr {$yM + 1.0}] -1.0 [expr {$yP - 1.2}]

    # ---- IBUF: gate bar up to the top edge on met3 at x = 0
    V1 0 [expr {$yM + 2.28}] 0.34 0.3
    V2 0 [expr {$yM + 2.28}] 0.34 0.3
    R m3 -0.3 [expr {$yM + 2.0}] 0.3 $yT

    # ---- clamp XMSW (left, beside the pair): source to the ring, drain to IBUF, gate = ENB
    R li [expr {-$rc - 0.085}] [expr {$yP - 0.4}] [expr {$xW - 0.135}] [expr {$yP + 0.4}]
    V1 [expr {$xW + 0.22}] [expr {$yP - 1.5}] 0.26 0.6
    R m2 [expr {$xW + 0.05}] [expr {$yM + 2.0}] [expr {$xW + 0.39}] [expr {$yP - 1.5}]
    V1 [expr {$xW + 0.22}] [expr {$yM + 2.28}] 0.26 0.3
    R m1 [expr {$xW - 0.2}] [expr {$yP + 2.16}] [expr {$xW + 0.2}] [expr {$yP + 2.52}]
    V1 $xW [expr {$yP + 2.34}] 0.26 0.26
    # ENB: from the clamp gate along the ring's inside, down and out to the inverter
    R m2 -9.8 [expr {$yP + 2.18}] [expr {$xW + 0.17}] [expr {$yP + 2.5}]
    R m2 -9.8 [expr {$yS + 0.5}] -9.48 [expr {$yP + 2.5}]
    R m2 [expr {$xI - 0.2}] [expr {$yS + 0.5}] -9.48 [expr {$yS + 0.82}]

    # ---- inverter (rotated cells: S/D strips at y = yS +- 0.22, gate contacts at x = x0 +- d)
    # XMPI: top strip ENB, bottom strip VDD (li to its n-tap ring)
    R m1 [expr {$xI - 0.2}] [expr {$yS + 0.08}] [expr {$xI + 0.2}] [expr {$yS + 0.42}]
    V1 $xI [expr {$yS + 0.25}] 0.26 0.26
    R m2 [expr {$xI - 0.17}] [expr {$yS + 0.1}] [expr {$xI + 0.17}] [expr {$yS + 0.82}]
    R li [expr {$xI - 0.2}] [expr {$yS - 0.875}] [expr {$xI + 0.2}] [expr {$yS - 0.135}]
    # XMNI: top strip ENB, bottom strip VSS (li to its p-tap ring)
    R m1 [expr {$xN - 0.2}] [expr {$yS + 0.08}] [expr {$xN + 0.2}] [expr {$yS + 0.42}]
    V1 $xN [expr {$yS + 0.25}] 0.26 0.26
    R m2 [expr {$xN - 0.17}] [expr {$yS + 0.1}] [expr {$xN + 0.17}] [expr {$yS + 0.82}]
    R li [expr {$xN - 0.15}] [expr {$yS - 0.875}] [expr {$xN + 0.15}] [expr {$yS - 0.135}]
    # EN: XMPI right gate contact to XMNI left gate contact, via stack to the EN pin
    R m1 [expr {$xI + 0.705}] [expr {$yS - 0.145}] [expr {$xN - 0.41}] [expr {$yS + 0.145}]
    V1 -17.0 $yS 0.3 0.3
    V2 -17.0 $yS 0.3 0.3
    R m3 -17.3 0 -16.7 [expr {$yS + 0.2}]
    # unused gate contacts of the inverter: met1 grown to the minimum area
    R m1 [expr {$xI - 1.0}] [expr {$yS - 0.145}] [expr {$xI - 0.705}] [expr {$yS + 0.145}]
    R m1 [expr {$xN + 0.41}] [expr {$yS - 0.145}] [expr {$xN + 0.72}] [expr {$yS + 0.145}]
    # XMNI ring to the main ring (VSS) on li
    R li [expr {$xN + 0.95}] [expr {$yS - 0.5}] [expr {-$rc + 0.085}] [expr {$yS + 0.1}]
    # XMPI ring to VDD: met2 from the left VDD riser
    R mcon [expr {$xI - 1.415}] [expr {$yS - 0.3}] [expr {$xI - 1.245}] [expr {$yS + 0.1}]
    V1 [expr {$xI - 1.33}] [expr {$yS - 0.1}] 0.26 0.4

    # ---- resistors (rotated: ends at x = xc +- half length, met1 heads along x)
    # loads: inner heads OUTN / OUTP, outer heads VDD
    set lin1 [expr {$xcL + 9.025}]; set lin2 [expr {$xcL + 11.13}]
    set lout1 [expr {$xcL - 11.13}]; set lout2 [expr {$xcL - 9.025}]
    # bias: inner heads VDD, outer heads GP / GN
    set bin1 [expr {$xcB + 9.945}]; set bin2 [expr {$xcB + 12.05}]
    set bout1 [expr {$xcB - 12.05}]; set bout2 [expr {$xcB - 9.945}]

    # VDD rail and its feeds
    R m2 -22.6 0.4 22.6 1.2
    RS m1 -1.6 0.4 -1.0 [expr {$yB + 0.1}]
    V1S -1.3 0.8 0.4 0.5
    V1S -22.0 $yL 0.8 1.2
    RS m2 -22.6 0.4 -21.4 [expr {$yL + 0.7}]
    R m2 -22.6 $yL -21.4 [expr {$yS + 0.15}]
    R m2 -22.6 [expr {$yS - 0.35}] [expr {$xI - 1.16}] [expr {$yS + 0.15}]
    V2 -5.5 0.8 0.7 0.5
    R m3 -6.0 0 -5.0 1.2

    # OUTN / OUTP: load inner head to the pair's drain bar, and down to the bottom edge
    V1S -2.5 $yL 0.6 1.2
    V2S -2.5 $yL 0.6 1.2
    RS m3 -2.9 0 -2.1 [expr {$yon + 0.6}]
    V2 -2.5 $yon 0.6 1.0
    V2 2.5 $yop 0.6 1.0

    # GP / GN: bias outer head up to the MIM bottom plate; pair gate bars to the plate
    RS m1 $bout1 [expr {$yB - 0.3}] [expr {$bout1 + 0.83}] [expr {$yB + 0.4}]
    V1S [expr {$bout1 + 0.4}] [expr {$yB + 0.05}] 0.5 0.5
    V2S [expr {$bout1 + 0.4}] [expr {$yB + 0.05}] 0.5 0.5
    RS m3 -24.7 [expr {$yB - 0.3}] -23.9 [expr {$yC - $hC + 0.7}]
    RS m3 -24.7 [expr {$yC - $hC - 0.2}] [expr {$xC - $hC - 0.9}] [expr {$yC - $hC + 0.7}]
    V1 -11.5 [expr {$yP + 2.93}] 0.5 0.3
    V2 -11.5 [expr {$yP + 2.93}] 0.5 0.32
    V1 11.5 [expr {$yP - 2.93}] 0.5 0.3
    V2 11.5 [expr {$yP - 2.93}] 0.5 0.32
    # GN's via sits below its plate: a met3 run up to it, mirrored on GP to keep the gates matched
    RS m3 11.2 [expr {$yP - 3.1}] 11.8 [expr {$yC - $hC + 0.1}]

    # VSS: ring met1 bar down to the bottom edge
    V1 0 [expr {$R0 + 0.28}] 18.0 0.26
    V2 0 [expr {$R0 + 0.28}] 3.0 0.28
    R m3 -1.7 0 1.7 [expr {$R0 + 0.5}]

    # TP / TN: MIM top plates (met4) extended to the top edge
    set tpx1 [expr {$xC - $hC - 0.535}]; set tpx2 [expr {$xC + $hC - 0.925}]
    RS m4 $tpx1 [expr {$yC + $hC - 0.5}] $tpx2 $yT

    # ---- pins (port order of the schematic: VDD VSS EN TP TN IBUF OUTP OUTN)
    pin VDD  metal3 1 -6.0 0 -5.0 1.2
    pin VSS  metal3 2 -0.4 0 0.4 1.2
    pin EN   metal3 3 -17.3 0 -16.7 1.2
    pin TP   metal4 4 $tpx1 [expr {$yT - 1.0}] $tpx2 $yT
    pin TN   metal4 5 [expr {-$tpx2}] [expr {$yT - 1.0}] [expr {-$tpx1}] $yT
    pin IBUF metal3 6 -0.3 [expr {$yT - 1.0}] 0.3 $yT
    pin OUTP metal3 7 2.1 0 2.9 1.2
    pin OUTN metal3 8 -2.9 0 -2.1 1.2
}
save resvane_buf
