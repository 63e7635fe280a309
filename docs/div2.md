# Divide-by-two (resvane_div2)

`resvane_div2` is the PLL's first divider. It takes the VCO buffer's CML output and gives two
half-rate outputs in quadrature. It is a pair of tail-less CML latches on the divider's own supply
(`circuit/resvane_div2.spice`), drawn by `layout/div2.tcl` (`docs/layout.md`). In each latch a
track pair and a cross-coupled hold pair share the 0.7 kohm poly loads, and each pair is switched at its common source by one clock device. The master
tracks while CKP is high and drives I, and the slave tracks while CKN is high and drives Q. The
slave's output returns inverted to the master's input.

The clock reaches the clock devices through 14 um MIM capacitors (about 390 fF), and their gates
are biased through 2 kohm from a diode that carries the reference current. The hold clock device
is twice as wide as the track clock device (48 um against 24 um, lvt), so at the clock crossing the
hold pair wins and the latch keeps its state. This keeps the divider from running free between
the clock's peaks at 1.5 GHz, where the small sine at the gates never turns a pair fully off. By
ratio to the bias diode the track device carries 0.3 mA and the hold device 0.6 mA at the crossing.
The measured supply current is lower (table below), because the clock devices' drains sit on
average only 0.11 V (ss) to 0.37 V (ff) above VSSD, where the diode has its full V_GS of 0.65 to
0.75 V.

The IREF pin is a low-density lvt diode (40 um, L = 0.5 um). Its current is mirrored 1:1 through a
PMOS pair into the clock bias diode, so the pin sits near 0.6 V and a cascoded source has room at
1.08 V. The bias chain draws 200 uA from VDDD, beside the pin's own 100 uA.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VDDD | supply | 1.08 to 1.32 V, the divider's own pin |
| VSSD | ground | 0 V |
| EN | input | 1.2 V CMOS. High divides, low stops the latches and presets them |
| IREF | input | the PLL sources 100 uA into the pin, which sits at 0.55 to 0.63 V (table below) |
| CKP, CKN | input | the VCO buffer's OUTP and OUTN, AC-coupled inside, so any DC level is accepted |
| IP, IN | output | master latch, 0 deg, 0.7 kohm loads to VDDD. Mean level about VDDD - 0.14 V (ss_lowrc) to VDDD - 0.27 V (ff), scaled from the 1 kohm loads' measured levels |
| QP, QN | output | slave latch, lagging I by 90 deg, the same levels |

## Enable and preset

With EN low the enable switches under the clock devices are open and the latches draw no current.
A small device then sinks current from IN, so IP sits above IN by 24 mV (ss_lowrc) to 60 mV (ff),
and a matched idle device on IP (and two on QP and QN) keeps the loads equal. The preset is released
through a weak inverter about 0.5 ns after the switches close, so the master still holds its preset
state at its first hold phase. The disabled supply current is the bias chain and the preset, 208 uA
(ss_lowrc) to 327 uA (ff). The reference stays on while EN is low, and EN does not switch the bias chain. The
clock gates' mean level still dips by about 60 mV when the clock devices first draw current and
recovers over a few ns, while the divider already divides.

## Results

Figures from `signoff run signoff/resvane_div2.toml` on commit 5b569f8 (**extracted**: the drawn
block's merged extraction, capacitance only, DRC and LVS clean). The bench `benches/div2.sp` drives
the clock pins from a 400 mVpp differential sine behind 460 ohm a side, loads I and Q each with a
replica of the block's track pair and its mirrored tail, and feeds IREF from a cascoded PMOS mirror
on its own supply. EN rises at 5 ns and each run ends 25 ns later. Steady figures are taken over the
last 10 ns. Swing, quadrature, start, current and device voltages are taken at 2.14 GHz in.

| Figure | Limit | tt | ss | ss_hot | ss_lowrc | ff |
|---|---|---|---|---|---|---|
| divides at 1.5 GHz | 1 | 1 | 1 | 1 | 1 | 1 |
| divides at 3.0 GHz | 1 | 1 | 1 | 1 | 1 | 1 |
| I swing (mVpp differential) | >= 300 | 929 | 744 | 826 | 542 | 1062 |
| Q swing (mVpp differential) | >= 300 | 926 | 742 | 822 | 542 | 1059 |
| quadrature error (deg) | <= 2 at tt | 0.74 | 0.75 | 0.73 | 0.61 | 0.69 |
| EN to dividing, t_div (ns) | <= 5 | 2.81 | 3.99 | 4.00 | 4.20 | 3.02 |
| VDDD current (mA) | <= 2.0 at tt | 1.50 | 1.08 | 1.20 | 1.09 | 2.00 |
| largest device voltage (V) | <= 1.8 | 1.21 | 1.09 | 1.09 | 1.09 | 1.33 |
| clock at the pins, 2.14 GHz (mVpp) | | 314 | 316 | 320 | 309 | 307 |
| clock at the pins, 3.0 GHz (mVpp) | | 293 | 283 | 281 | 284 | 294 |

"Divides" means that every output period of I and Q in the window is within 1 % of 2/f_in. t_div
runs from EN rising through VDD/2 to the end of the first output period after which every period
stays within 1 %, the later of I and Q. The largest device voltage is across the preset
inverter's pfet (XI2P) at every corner, VDDD plus at most 10 mV where its output dips below VSSD.
The clock at the pins falls at 3.0 GHz, because the 460 ohm source is loaded by the coupling
capacitors. Q lags I by 0.6 to 0.75 deg more than 90 deg at every corner: the slave's drains climb
further to their buses, so the Q outputs carry about 1 fF more wiring than the I outputs.

The drawn block is slower than the schematic. With 1 kohm loads the outputs' wiring (26 fF a side)
stopped the divider at 3.0 GHz at ss and ss_hot, so the loads are 0.7 kohm (`docs/failures.md`).
That costs swing (542 mVpp at ss_lowrc, 827 mVpp on the schematic with 1 kohm), and t_div rose from
2.8 ns to 4.0 to 4.2 ns at the slow corners.

Under mismatch (10 fixed-seed samples at tt, the same run) the quadrature error is 4.63 deg at
worst (limit 3, open in `signoff/pending`), with a standard deviation of the Q phase of 1.7 deg
around 90.78 deg. Two samples exceed 3 deg (4.63 and 3.29). The draw follows the extracted
netlist's instance numbering: the same circuit one layout revision earlier gave 2.53 deg at worst,
and the schematic run of commit 3f6cae7 gave 1.38 deg (standard deviation 0.79 deg); the seeds of
`signoff sim` on the schematic gave 2.58 deg (standard deviation 1.56 deg). The clock devices'
threshold offsets set this figure, because each latch switches where the track current overtakes
the hold current, and the wiring does not change it.

![resvane_div2 from EN](div2_start.png)

The plot shows I and Q from EN at 2.14 GHz in, at tt and ss_hot, with t_div marked (extracted,
the same run, `make div2-plot`).

## IREF

From the sign-off run above (extracted, commit 5b569f8).

| Corner | tt | ss | ss_hot | ss_lowrc | ff |
|---|---|---|---|---|---|
| V(IREF) (V) | 0.590 | 0.627 | 0.594 | 0.627 | 0.545 |
| room for the source, VDDD - V(IREF) (V) | 0.610 | 0.453 | 0.486 | 0.453 | 0.775 |
| current from the bench's cascoded source (uA) | 99.5 | 98.2 | 98.2 | 98.0 | 100.5 |

Over the crossings of `review/div2_crossings.toml` (`make review-div2-crossings`, **extracted**,
run on commit 5b569f8) the pin sits at 0.544 V (ff, 1.08 V, 70 C) to 0.628 V (ss, 1.32 V, 0 C). At
those crossings the divider also divides at 1.5 and 3.0 GHz, t_div is at most 4.20 ns (ss, low R
and C, 70 C), the smallest swing is 615 mVpp (the same crossing), the quadrature error at most
0.83 deg, the supply current at most 1.95 mA and the largest device voltage 1.33 V.