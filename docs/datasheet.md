# Resvane datasheet

Resvane is a 1.2 V differential LC voltage-controlled oscillator macro on SKY130 for the line-rate
PLL of a serial optical-link transceiver: carrier 2.11 to 2.17 GHz, phase-noise estimate at most
-110 dBc/Hz at 1 MHz offset, at most 11 mW. An NMOS cross-coupled pair (nfet_01v8) is fed at the
centre tap of a lumped coil by a PMOS tail mirrored 1:78 from the PLL's 100 uA reference; a
pfet_01v8 varactor pair and a two-bit switched MIM bank tune it, and a resistively loaded CML
buffer drives the PLL's divide-by-two.

**Where the figures come from.** Every figure below says whether it comes from the **extracted**
core (the drawn core, capacitance only, with the lumped coil and its leads, and the supply leads in
the macro's top), the **schematic**, or
the **model** (the Verilog-A model), and names its run. The sign-off figures come from the CI run of `.ci/run` on a clean clone of commit b88bb43 (`signoff run` of the three configurations: the core's ending SIGNOFF PASS, the macro's SIGNOFF OPEN on one planted fault that is no longer caught, every row met, and the divider's SIGNOFF OPEN on its mismatch row); figures from review runs outside CI name their make target and the commit they ran on. The phase noise is an **estimate**
from `.noise` densities at the operating point and nudged transients (ngspice has no periodic noise
analysis); it is labelled so wherever it appears. Corners: tt (1.2 V, 27 C), ss (1.08 V, 0 C, R/C
high), ss_hot (1.08 V, 70 C, high), ss_lowrc (1.08 V, 0 C, low), ff (1.32 V, 70 C, low). All
transistor figures but the power-up's are taken with the bench's reference sink, a simple NMOS
mirror (`benches/lib/iref_sink.spice`) that passes 92.4 uA at ss and ss_lowrc, 94.3 uA at ss_hot,
97.2 uA at tt and 99.4 uA at ff; see the IREF pin below for what 100 uA would change.

## Pins and levels

| Pin | Kind | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the macro's own pin: tail, reference diode, buffer, logic; a metal-4 bus, 108.6 um along the core's bottom edge |
| VSS | ground | 0 V | one substrate tap; the metal-5 strap on the axis, 15 um wide at the bottom edge |
| EN | input, 1.2 V CMOS | high = run | start-up within 50 ns of the rising edge at every corner, also after a power-up, with EN driven as the benches drive it: a 100 ps edge through 200 ohm or less; turn-off and disabled current below. Until EN passes the enable inverter's threshold the pin sinks current into the first four segments of the delay resistor (held at VSS while the inverter's output is high), so a minimum or 4x standard-cell buffer on the macro's supply (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_4) leaves EN below that threshold at ss and ss_lowrc; the macro then does not start, or with the 4x buffer at ss starts later than 50 ns |
| IREF | reference input | the PLL sinks 100 uA from the pin | the pin sits at VDD minus the reference diode's V_SG: 0.214 V (ss, 0 C) to 0.668 V (ff) enabled, extracted; the reference may stay on while EN is low (the diode keeps conducting); once it starts, EN must wait at least 300 ns |
| VCTRL | analog input | 0.2 V to VDD - 0.2 V | the varactors' n-well; no DC current; the benches drive it through 1 kohm with 2 pF to VSS |
| B0, B1 | input, 1.2 V CMOS | code = B0 + 2 B1 | a higher code adds capacitance (a lower band); a minimum standard-cell buffer (sky130_fd_sc_hd__buf_1) on the macro's supply drives them, as the power-up start-up row is signed off; the PLL selects the band at its operating supply and temperature, and selects it again when they move (tuning below) |
| OUTP, OUTN | CML output | common mode VDD - 0.11 V to VDD - 0.18 V; 594 (ss) to 832 (ff) mVpp differential at the divider's input at the design centre (extracted; top bench, CI run of commit b88bb43) | drive an AC-coupled CML input (the benches load it with a transistor CML divide-by-two on its own supply) |

The coil (`circuit/resvane_ind.spice`, 2.55 nH differential, Q = 8 at 2.14 GHz, centre-tapped, with
the core's tank wiring as its leads) sits outside the drawn core and lands on TP, TN and CT at the
core's top edge.

**Supply.** VDD and VSS are drawn as a power network: every segment and via array carries at most
half of the kit's DC current-density limit at the highest supply current the top bench finds,
8.64 mA at ff (the segment table is in `docs/layout.md`). The network's resistance is simulated in
every bench as the macro's supply leads, kit metal and via resistors that follow the resistor corner
and temperature: 0.17 ohm in VDD and 0.34 ohm in VSS at tt, 0.23 and 0.55 ohm at ss_hot, 0.16 and
0.28 ohm at ff (from the kit's model parameters). The drop they cause at the design centre is in
the table of every corner below.

## Block diagram

```
 VDD ──┬────────────────────────────────┬───────────────────────────┐
       │ resvane_tail                   │ IBUF (100 uA bias leg)    │ resvane_buf (CML)
 IREF ─┤ lvt PMOS mirror 1:78, gate     ├──────────────────────────►│ AC-coupled NMOS pair,
 EN ───┤ filter 646k/15p, fast enable,  │                           │ poly loads, 1 mA tail
       │ filter re-tied while disabled  │                           │
       └──────────────┬─────────────────┘                           │
                      │ CT (centre tap)                             ├──► OUTP/OUTN ──► CML ÷2
            resvane_ind: 2.55 nH, Q = 8, with the core's            │   (bench load, own supply)
            tank wiring as its leads                                │
               ┌──────┴──────┐                                      │
              TP             TN ────────────────────────────────────┘
               ├── resvane_var:  2 x 60 pfet_01v8 5/0.5, gate on tank, n-well on VCTRL, S/D on VSS
               ├── resvane_bank: 2-bit cap_mim_m3_1 – nfet switch – cap_mim_m3_1, fixed MIM pair
               └── resvane_pair: cross-coupled nfet_01v8 2 x 185/0.15 ── VSS
```

## Design point and its plane

The coil's inductance and the pair's width were chosen on the plane of excess gain against tuning
range ("Design of the Voltage Controlled Oscillator for Low Voltage", Korean-language journal paper,
2012, translated title, section 2.3 and its equation 2): L = 2.55 nH, W = 185 um per device, the
lowest Leeson estimate inside the region where the excess gain is at least 2.5 at tt and 1.8 at
ss_hot in the lowest band and the tank still covers the carrier (`design/plane.txt`, made by
`make plane` from ngspice characterisation runs of the kit's devices, schematic level).

![Design plane](../design/plane.png)

## Results

Worst over the corners each row names, from the CI run of commit b88bb43 (`spec/table.md` of
`signoff run signoff/resvane.toml`). **Extracted**: the drawn core extracted, with the lumped coil
(signoff's table says "met on the schematic" for these rows because the coil, which the
specification keeps outside the core, has no layout). **Model**: the Verilog-A model against those
transistor runs.

| Row | Limit | Figure | Where | From | Bench |
|---|---|---|---|---|---|
| main_tt: frequency, code 1, VCTRL = VDD/2 | 2.11-2.17 GHz | 2.149 GHz | tt | extracted | top |
| main: divider input swing while dividing | >= 400 mVpp | 594 mVpp | ss | extracted | top |
| startup: EN to 90 % amplitude, codes 0 and 3, VCTRL ends | <= 50 ns | 30.6 ns | ss_hot, code 3, 0.2 V | extracted | top |
| startup_powerup: the same after a 10 ns or 1 us supply ramp, to 90 % of the steady amplitude for good, band bits through sky130_fd_sc_hd__buf_1 (project's row) | <= 50 ns | 30.0 ns | ss_hot, code 3, 0.2 V, 10 ns ramp | extracted | top |
| startup_mc: 10 fixed-seed mismatch samples | <= 50 ns | 24.8 ns | tt, sample 7 | extracted | top |
| startup_1v0 (stretch), at the design centre (code 1, VCTRL = VDD/2) | <= 50 ns at 1.0 V | 25.8 ns | ss, 1.0 V | extracted | top |
| excess_gain_tt | >= 2 | 3.55 | tt | extracted | gain |
| excess_gain | >= 1.5 | 1.81 | ss_hot | extracted | gain |
| cover: margin of the best monotone code over 2.11-2.17 GHz, with the bench's sink (92.4 uA at ss_lowrc; a full 100 uA leaves less, tuning below) | >= 0 MHz | +20.0 MHz | ss_lowrc | extracted | tune |
| kvco: largest neighbour slope | <= 370 MHz/V | 262 MHz/V | ss_hot | extracted | tune |
| swing: smallest tank swing | >= 600 mVpp | 1558 mVpp | ss | extracted | tune |
| pn: phase-noise **estimate** at 1 MHz, the worst of 2.11, 2.14 and 2.17 GHz | <= -110 dBc/Hz | -117.3 dBc/Hz | tt, 2.17 GHz | extracted | pnoise |
| pn_stretch (estimate) | -115 dBc/Hz | -117.3 dBc/Hz | tt, 2.17 GHz | extracted | pnoise |
| power: the macro's own pin | <= 11 mW | 9.09 mW | tt | extracted | top |
| model: frequency against the transistors, between fit points | within 1 % | 0.021 % | ss | model | model |
| model, every corner (stretch row, printed) | within 1 % | 0.098 % | ss_hot | model | model |
| pn_every_corner: the estimate where the PLL locks, every corner (project's stretch row) | <= -110 dBc/Hz | -116.1 dBc/Hz | ff, 2.17 GHz | extracted | pnoise |
| device_voltage: largest \|V_GS\|, \|V_GD\|, \|V_GB\|, \|V_DS\| of any MOS device (project's row) | <= 1.8 V | 1.687 V | ff, code 0, VCTRL VDD - 0.2 V | extracted | top |
| excess gain of the drawn core alone (`resvane_core.toml`) | >= 1.5 | 1.81 | ss_hot | extracted | gain |
| supply drop, VDD and VSS leads (project's stretch row, budget) | <= 10 mV | 5.00 mV | ss_hot | extracted | top |

At the design centre (code 1, VCTRL = VDD/2), every corner (extracted, top bench of the CI run of commit b88bb43,
printed by `docs/datasheet_figures.py`). The power row binds at tt; at ff the macro draws 11.4 mW,
above the 11 mW that binds at tt. The tail current is read in the coil's centre-tap
lead, the reference's at the IREF pin; the rest of the VDD pin's current is the buffer and its bias
leg (with the logic's leakage).

| Figure | tt (1.2 V) | ss (1.08 V) | ss_hot (1.08 V) | ss_lowrc (1.08 V) | ff (1.32 V) |
|---|---|---|---|---|---|
| f (GHz) | 2.1494 | 2.0804 | 2.0964 | 2.1833 | 2.2027 |
| tank (mVpp) | 2375 | 1909 | 1576 | 2702 | 2834 |
| divider input (mVpp) | 758 | 594 | 595 | 612 | 832 |
| power (mW) | 9.09 | 6.84 | 7.05 | 6.67 | 11.36 |
| tail (mA) | 6.66 | 5.62 | 5.78 | 5.46 | 7.50 |
| buffer and bias leg (mA) | 0.82 | 0.63 | 0.66 | 0.63 | 1.00 |
| supply drop, VDD and VSS leads (mV) | 3.76 | 3.98 | 5.00 | 2.06 | 3.58 |
| IREF pin (mA) | 0.097 | 0.092 | 0.094 | 0.092 | 0.099 |
| IREF enabled (V) | 0.434 | 0.214 | 0.274 | 0.214 | 0.668 |
| IREF disabled (V) | 0.436 | 0.215 | 0.275 | 0.215 | 0.670 |
| VDD disabled (uA) | 118.5 | 109.2 | 111.2 | 114.1 | 155.4 |
| t90 (ns) | 23.3 | 22.7 | 25.5 | 18.7 | 16.3 |


## Curves

![Tuning curves](tuning.png)

Tuning per band code at every corner (`docs/tuning.png`, extracted, tune bench of the CI run of commit b88bb43, drawn by
`make plots`). Each code is monotone in VCTRL at every corner, and at every corner one code spans
2.11-2.17 GHz.

![Start-up](startup.png)

Start-up from EN (`docs/startup.png`, extracted, top bench of the CI run of commit b88bb43): at the design centre at tt,
and at the slowest start-up point (ss_hot, code 3, VCTRL 0.2 V). The lower panels show the tail's
current (1 ns mean) ramping up through the fast enable path.

![Budgets](budget.png)

Phase-noise estimate by term and power by part at tt (`docs/budget.png`, extracted, pnoise and top
benches of the CI run of commit b88bb43). The phase-noise terms are an estimate.

![Layout](layout.png)

The drawn core (`docs/layout.png`, `make layout-png`): 132 x 153 um, **0.0202 mm²** without the coil
(budget 0.03 mm²).

## Tuning: bands and Kvco per band

Extracted, tune bench of the CI run of commit b88bb43 (printed by `docs/datasheet_figures.py`): the frequency at both
ends of the control window and the largest slope between neighbouring points of the five, per code.
The Kvco row of the specification is at most 370 MHz/V.

The covering code differs between corners, and a code chosen at one supply and temperature does not
keep 2.11 to 2.17 GHz inside the control window when supply and temperature then move across their
ranges. The PLL therefore selects the band at its operating supply and temperature, and selects it
again when they move. The margins here are taken with the bench's reference sink, which passes
92.4 uA at ss_lowrc. A full 100 uA puts more current in the tail and lowers the upper ends of the
bands at the slow corners by several MHz (7.8 MHz at the design centre at ss_lowrc with 98.2 uA,
the IREF table below), which leaves a smaller cover margin at ss_lowrc.

| Corner | Code | f at 0.2 V (GHz) | f at VDD - 0.2 V (GHz) | Kvco max (MHz/V) | covers 2.11-2.17 |
|---|---|---|---|---|---|
| tt | 0 | 2.1305 | 2.2708 | 188 | no |
| tt | 1 | 2.0748 | 2.2084 | 182 | yes |
| tt | 2 | 2.0234 | 2.1505 | 177 | no |
| tt | 3 | 1.9746 | 2.0951 | 171 | no |
| ss | 0 | 2.0763 | 2.2138 | 217 | yes |
| ss | 1 | 2.0122 | 2.1458 | 215 | no |
| ss | 2 | 1.9511 | 2.0813 | 213 | no |
| ss | 3 | 1.8925 | 2.0188 | 213 | no |
| ss_hot | 0 | 2.0850 | 2.2302 | 257 | yes |
| ss_hot | 1 | 2.0107 | 2.1531 | 260 | no |
| ss_hot | 2 | 1.9405 | 2.0793 | 262 | no |
| ss_hot | 3 | 1.8766 | 2.0090 | 256 | no |
| ss_lowrc | 0 | 2.1705 | 2.2914 | 185 | no |
| ss_lowrc | 1 | 2.1215 | 2.2385 | 179 | no |
| ss_lowrc | 2 | 2.0764 | 2.1900 | 175 | yes |
| ss_lowrc | 3 | 2.0330 | 2.1429 | 169 | no |
| ff | 0 | 2.1745 | 2.3241 | 174 | no |
| ff | 1 | 2.1233 | 2.2651 | 168 | no |
| ff | 2 | 2.0763 | 2.2109 | 163 | yes |
| ff | 3 | 2.0315 | 2.1588 | 157 | no |

## Pushing

From the pnoise bench at tt (extracted, the CI run of commit b88bb43), at its worst carrier point (code 1,
VCTRL = 0.741 V, 2.1705 GHz):

- tail-current pushing -22.4 MHz/mA: the shift for a current injected at the centre tap at
  constant mirror bias (+-0.2 mA);
- supply pushing -101.4 MHz/V: the macro's VDD pin nudged by +-20 mV, every other pin on its own
  source.

## Phase noise and figure of merit (estimates)

At tt the pnoise bench's worst carrier point is 2.17 GHz (code 1, VCTRL = 0.741 V; extracted, pnoise
bench of the CI run of commit b88bb43). There the phase-noise **estimate** at 1 MHz is
-117.27 dBc/Hz (limit -110, stretch -115), with these terms:

| Term | dBc/Hz at 1 MHz (estimate) |
|---|---|
| tank loss (4kT/R_p) | -132.0 |
| pair, white, at f0 | -122.9 |
| tail at 2 f0 | -132.2 |
| centre-tap FM (the tail's 1 MHz noise) | -120.6 |
| VCTRL-pin FM (with the bench's 1 kohm) | -126.1 |
| pair common-mode FM (design review DR16) | -129.1 |
| **sum** | **-117.27** |

The figure of merit, FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW), is 174.4 dB from
the estimate, f0 of that point (2.1705 GHz) and the top bench's power at tt (9.09 mW): **an
estimate**, like the phase noise it rests on.

**Across the control voltage.** The estimate at the five control voltages of code 1, the code that
covers the carrier at tt (extracted, `make review-pn-vctrl`, with the supply leads, run with the benches and circuits of commit ebd5612); the slope is the
pnoise bench's own df/dVCTRL (+-10 mV nudge) at each point:

| vc | VCTRL (V) | f0 (GHz) | df/dVCTRL (MHz/V) | estimate (dBc/Hz) | centre tap | VCTRL pin | pair common mode |
|---|---|---|---|---|---|---|---|
| 0.0 | 0.2 | 2.0755 | 159 | -118.51 | -122.7 | -126.8 | -129.3 |
| 0.25 | 0.4 | 2.1095 | 179 | -117.57 | -120.9 | -125.8 | -129.6 |
| 0.5 | 0.6 | 2.1460 | 183 | -116.67 | -119.4 | -125.6 | -129.4 |
| 0.75 | 0.8 | 2.1812 | 163 | -116.31 | -118.7 | -126.6 | -128.3 |
| 1.0 | 1.0 | 2.2091 | 112 | -116.86 | -119.5 | -129.9 | -126.5 |

The steepest point (VCTRL = 0.6 V, 183 MHz/V) gives -116.7 dBc/Hz and the flattest (1.0 V,
112 MHz/V) -116.9 dBc/Hz; the highest estimate in the code, -116.3 dBc/Hz, is at 0.8 V, where the
centre-tap term is largest.

**Where a PLL locks, at every corner** (extracted, pnoise bench of the CI run of commit b88bb43,
printed by `docs/datasheet_figures.py`). At each corner the covering code is the tune bench's, and
VCTRL is the control voltage that the search found for the carrier; f is what that point's own run
gave. The estimates are in dBc/Hz at 1 MHz. The specification's row is judged at tt only, and the
stretch row `pn_every_corner` prints the worst of the three points at every locked corner.

| Corner | code | 2110 MHz: VCTRL (V), f (GHz), estimate (dBc/Hz) | 2140 MHz: VCTRL (V), f (GHz), estimate (dBc/Hz) | 2170 MHz: VCTRL (V), f (GHz), estimate (dBc/Hz) | worst (dBc/Hz) |
|---|---|---|---|---|---|
| tt | 1 | 0.407, 2.1100, -118.28 | 0.571, 2.1400, -117.64 | 0.741, 2.1705, -117.27 | -117.27 |
| ss | 0 | 0.376, 2.1100, -119.67 | 0.517, 2.1399, -119.17 | 0.656, 2.1702, -118.73 | -118.73 |
| ss_hot | 0 | 0.302, 2.1094, -116.96 | 0.422, 2.1401, -116.88 | 0.540, 2.1703, -116.97 | -116.88 |
| ss_lowrc | 2 | 0.412, 2.1099, -119.36 | 0.587, 2.1400, -118.68 | 0.761, 2.1703, -118.17 | -118.17 |
| ff | 2 | 0.413, 2.1099, -116.86 | 0.598, 2.1401, -116.28 | 0.793, 2.1707, -116.07 | -116.07 |

**At the crossings** (`review/crossings.toml`; extracted, `make review-pn-crossings` with J=2 on
commit db5c69e, whose fixed MIMs were 16.75 um against 16.8 um now and whose benches stepped at
2 ps; at the five corners that run read within 0.05 dB of the CI run above):

| Corner | code | 2110 MHz: VCTRL (V), estimate | 2140 MHz: VCTRL (V), estimate | 2170 MHz: VCTRL (V), estimate | worst (dBc/Hz) | centre tap at the worst |
|---|---|---|---|---|---|---|
| x_ss_1v32 | 0 | 0.423, -118.73 | 0.580, -118.05 | 0.739, -117.44 | -117.44 | -121.1 |
| x_ff_1v08 | 2 | 0.240, -118.33 | 0.406, -117.73 | 0.569, -117.33 | -117.33 | -121.4 |
| x_ss_lowrc_hot | 3 | 0.450, -118.70 | 0.613, -118.36 | 0.797, -118.49 | -118.36 | -123.8 |
| x_ff_highrc | 0 | 0.299, -117.15 | 0.441, -116.55 | 0.580, -116.26 | -116.26 | -120.9 |
| x_tt_0c | 1 | 0.470, -118.29 | 0.645, -117.63 | 0.821, -117.23 | -117.23 | -120.0 |
| x_tt_70c | 1 | 0.274, -118.13 | 0.430, -117.54 | 0.582, -117.15 | -117.15 | -121.8 |
| x_ff_1v32_cold | 1 | 0.419, -117.09 | 0.628, -116.36 | 0.832, -115.92 | -115.92 | -117.6 |
| x_ss_1v32_lowrc | 2 | 0.578, -117.59 | 0.776, -116.89 | 0.982, -116.58 | -116.58 | -118.3 |

The worst point is the top of the carrier range, 2.17 GHz, at all but two corners (ss_hot and
x_ss_lowrc_hot, where the three points lie within 0.4 dB), as the swing grows with VCTRL at
every corner (at tt 2.37 Vpp at 2.11 GHz, 2.44 Vpp at 2.17 GHz). The worst corner is the fast,
cold crossing (x_ff_1v32_cold, -115.9 dBc/Hz), where the tail's 1 MHz noise on the centre tap is
the largest term. Every corner and crossing reads better than -112 dBc/Hz.

The filter switch S2 of the tail is a low-threshold device. With a standard-threshold S2 (layout and
schematic) the same bench at ff reads -110.25 dBc/Hz at 2.17 GHz, with the centre-tap term at
-110.7: that S2 was barely on at ff and its channel noise dominated the tail's 1 MHz noise.


## Device voltages against the 1.8 V devices' rating (design review DR17)

The top bench prints the largest |V_GS|, |V_GD|, |V_GB| and |V_DS| of each block's MOS devices over
the last 30 ns of the run (steady oscillation), with the devices and their terminals read from the
schematic files and the voltages from the extracted core's nets. All devices are the kit's 1.8 V
devices, and the `device_voltage` row holds the largest at 1.8 V at every corner.

Two places are set by the tank's swing. The buffer's gates are biased at VDD and coupled to the
tank through 4.6 um MIMs, so about half the tank's amplitude per side reaches them (the pair's
gate-bulk). The off bank switch's inner nodes are biased through the bit's divider and swing with
the tank about that level (the switch's gate-drain). The pair's and varactors' figures are the
differential tank swing itself.

Largest over the top bench's five points (the design centre and the start-up row's four) at each
corner and crossing (code B, vc: VCTRL = 0.2 V + vc (VDD - 0.4 V); extracted core, signoff sim of
the top bench at each corner and at each crossing of `review/crossings.toml`, commit 07f2569):

| Corner | Largest (V) | Device and terminals | Point |
|---|---|---|---|
| tt | 1.506 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| ss | 1.312 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| ss_hot | 1.268 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| ss_lowrc | 1.461 | \|VGS\| of XM2 in pair | code 0, vc 1 |
| ff | 1.685 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| x_ss_1v32 | 1.599 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| x_ff_1v08 | 1.403 | \|VGS\| of XM2 in pair | code 0, vc 1 |
| x_ss_lowrc_hot | 1.375 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| x_ff_highrc | 1.549 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| x_tt_0c | 1.527 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| x_tt_70c | 1.475 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| x_ff_1v32_cold | 1.750 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| x_ss_1v32_lowrc | 1.717 | \|VGB\| of XM1 in buf | code 0, vc 1 |

By block (V), the same runs:

| Block | tt | ss | ss_hot | ss_lowrc | ff | x_ff_1v08 | x_ff_1v32_cold | x_ff_highrc | x_ss_1v32 | x_ss_1v32_lowrc | x_ss_lowrc_hot | x_tt_0c | x_tt_70c |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pair | 1.33 | 1.11 | 1.04 | 1.46 | 1.59 | 1.40 | 1.73 | 1.13 | 1.24 | 1.66 | 1.37 | 1.38 | 1.26 |
| tail | 1.20 | 1.08 | 1.08 | 1.09 | 1.33 | 1.09 | 1.33 | 1.32 | 1.32 | 1.33 | 1.09 | 1.21 | 1.20 |
| var | 1.33 | 1.11 | 1.04 | 1.46 | 1.59 | 1.40 | 1.73 | 1.13 | 1.24 | 1.66 | 1.37 | 1.38 | 1.26 |
| bank | 1.30 | 1.15 | 1.13 | 1.13 | 1.53 | 1.24 | 1.61 | 1.38 | 1.40 | 1.49 | 1.14 | 1.32 | 1.28 |
| buf | 1.51 | 1.31 | 1.27 | 1.41 | 1.68 | 1.39 | 1.75 | 1.55 | 1.60 | 1.72 | 1.38 | 1.53 | 1.48 |

The largest is 1.75 V, the buffer pair's gate-bulk at the fast, cold crossing (1.32 V, 0 C, low R
and C, tank 3433 mVpp at code 0, VCTRL VDD - 0.2 V). These are peaks of each cycle in steady
oscillation, not DC levels.

Since that run the bank's inverters have 4 um pull-ups (design review DR33), and the benches step
at 4 ps. The CI run of commit b88bb43, with the bank's inner-node pull-downs and the tail's slow handover, gives
the same worst device at every locked corner, within 0.002 V (`device_voltage` row, printed by
`docs/datasheet_figures.py`):

| Corner | Largest (V) | Device and terminals | Point |
|---|---|---|---|
| tt | 1.507 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| ss | 1.313 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| ss_hot | 1.268 | \|VGB\| of XM1 in buf | code 0, vc 1 |
| ss_lowrc | 1.459 | \|VGS\| of XM2 in pair | code 0, vc 1 |
| ff | 1.687 | \|VGB\| of XM1 in buf | code 0, vc 1 |

At the fast, cold crossing the largest is now 1.755 V, the drain-source of the bit-0 inner-node
pull-down (XPD0P) at code 0, VCTRL VDD - 0.2 V, where that bit is off and its inner node swings with
the tank about the off level; the buffer's gate-bulk reads 1.753 V there and the off switch's
gate-drain 1.70 V. At x_ss_1v32_lowrc the largest is 1.718 V, the buffer's gate-bulk (extracted,
`make -j2 review-stress-x_ff_1v32_cold review-stress-x_ss_1v32_lowrc` on commit b88bb43, the start-up
row's four points and the design centre of each).

## Enable, disable and the reference

**Start-up.** From EN rising to 90 % of the settled tank amplitude, at the start-up row's four
points of each corner (extracted, top bench of the CI run of commit b88bb43; the limit is 50 ns), the macro started
at its DC operating point with EN low:

| Corner | code 0, VCTRL 0.2 V | code 0, VCTRL VDD - 0.2 V | code 3, VCTRL 0.2 V | code 3, VCTRL VDD - 0.2 V |
|---|---|---|---|---|
| tt | 23.5 | 23.3 | 24.2 | 24.0 |
| ss | 22.7 | 20.9 | 25.5 | 23.6 |
| ss_hot | 26.0 | 23.4 | 30.6 | 27.3 |
| ss_lowrc | 18.8 | 18.0 | 20.1 | 18.9 |
| ff | 16.8 | 16.5 | 17.1 | 17.2 |

The tail comes up through a fast enable path (the reference's own current charges the tail gate),
then its gate is handed to the noise filter (RF, 646 kohm at tt as drawn and simulated, into CF,
15 pF) 30 to 56 ns after EN (ff to ss; S1's gate A read in a copy of the top bench's deck that
writes it out, code 3, VCTRL 0.2 V, extracted core of merge fc59909), through a filter switch whose
gate rises slowly, so the tank's envelope moves by under 1 % at the handover. Under mismatch (10 fixed-seed samples at tt, CI run of commit
b88bb43) the slowest start-up was 24.8 ns (sample 7, whose tail comes up slowest: i90 26.7 ns; the
other nine 22.4 to 24.3 ns). The samples are drawn over the extracted netlist, so a new layout draws
a new set. The specification's stretch row, at 1.0 V, ss, 0 C, runs the design centre (code 1,
VCTRL = VDD/2): 25.8 ns (CI run of commit b88bb43). At the start-up row's four points at 1.0 V
(`make review-startup-1v0`, merge fc59909) it reads 25.3 and 22.8 ns at code 0 and 29.9 and 27.1 ns
at code 3 (VCTRL 0.2 V and VDD - 0.2 V).

**Start-up after a power-up** (the project's row startup_powerup, `docs/enable.md`). VDD, the
reference current, the band-bit levels and VCTRL rise from zero over 10 ns or 1 us, and EN rises
300 ns after the ramp. The band bits come through minimum standard-cell buffers
(sky130_fd_sc_hd__buf_1) on a supply that follows VDD, and the reference is the cascoded sink
(97.8 uA at ss). t90 is the time from which the envelope stays at or above 90 % of the steady
amplitude, that of a run started at the DC operating point with EN high. Extracted, top bench of
the CI run of commit b88bb43, after the 10 ns / the 1 us ramp, in ns; the last column is the lowest
end-of-run level over the corner's eight runs:

| Corner | code 0, VCTRL 0.2 V | code 0, VCTRL VDD - 0.2 V | code 3, VCTRL 0.2 V | code 3, VCTRL VDD - 0.2 V | end of run (% of steady) |
|---|---|---|---|---|---|
| tt | 23.7 / 23.7 | 23.5 / 23.4 | 24.4 / 24.4 | 24.3 / 24.1 | 98.2 |
| ss | 21.6 / 21.7 | 20.0 / 20.0 | 24.8 / 24.7 | 22.8 / 22.9 | 97.5 |
| ss_hot | 25.4 / 25.3 | 22.8 / 22.8 | 30.0 / 29.8 | 26.8 / 26.7 | 96.4 |
| ss_lowrc | 18.2 / 18.2 | 17.4 / 17.4 | 19.6 / 19.6 | 18.3 / 18.3 | 98.2 |
| ff | 17.7 / 17.7 | 17.2 / 17.1 | 18.0 / 18.0 | 18.1 / 18.1 | 98.9 |

The last 1 to 4 % of the amplitude comes in over microseconds: the filter switch's gate charge
leaves the filter node a few mV above the bias, and RF into CF (tau ~10 us) takes it back. With the
bench's 1 kohm bit drive and simple mirror sink (`make -j5 review-powerup J=1`, merge fc59909) the
worst is 31.4 ns (ss_hot, code 3, VCTRL 0.2 V).

**Enable conditions** (design review DR23, `docs/enable.md`, band 3, VCTRL 0.2 V). The reference
must lead EN by **at least 300 ns** (from the start of its 10 ns rise to the enable edge): shown at
every corner on the extracted core (`make -j5 review-enable-lead`), each starting within 50 ns and
within 0.5 % of its normal amplitude. With EN low for 1 us and high again the macro restarts within
50 ns at every corner (slowest 39.3 ns at ss_hot), and with the reference rising together with EN
it does not start within 50 ns, which is therefore not supported; these two cases were run on the
schematic only (`make -j5 review-enable`, before the core was drawn).

**Turn-off and the disabled current** (design review DR21; extracted, `make -j3 review-disable`:
top bench at the design centre, EN falling 100 ns after it rose and staying low for 1 us, run with the
benches and circuits of merge fc59909). t_off is from EN falling through VDD/2 to the tail current's 1 ns mean falling
under 10 % of its enabled mean; the disabled current is the VDD pin's mean from 400 ns after EN
falls to the next edge (it creeps down over the first few hundred ns).

| Corner | t_off (ns) | disabled VDD current, 400 ns after EN falls (uA) |
|---|---|---|
| tt | 6.6 | 118.5 |
| ss | 15.1 | 109.3 |
| ss_hot | 10.7 | 111.3 |
| ss_lowrc | 15.1 | 114.2 |
| ff | 4.8 | 155.4 |

With EN low the reference diode keeps conducting, so most of the disabled current is the
reference's own 100 uA (the bench's sink passes 92-99 uA). At the design centre one band bit is off,
and its off-level divider draws 17 to 24 uA over the corners, enabled or not (design review DR33);
the rest is leakage, the largest through the off tail at ff. The tail gate is pulled up by a 2 um
switch, which sets the turn-off time, and S2's gate is emptied at the same edge. Before the first
enable edge of every sign-off run the same current (`idd_off_ua`, CI run of commit b88bb43) reads
118.5 uA at tt, 109.2 at ss, 111.2 at ss_hot, 114.1 at ss_lowrc and 155.4 at ff.

**The IREF pin** (design review DR24). Enabled, the pin sits at VDD less the reference diode's V_SG;
disabled, within 2 mV of the same level (extracted, top bench of the CI run of commit b88bb43, `iref_on_v` and
`iref_off_v`):

| | tt (1.2 V) | ss (1.08 V) | ss_hot (1.08 V) | ss_lowrc (1.08 V) | ff (1.32 V) |
|---|---|---|---|---|---|
| IREF enabled (V) | 0.434 | 0.214 | 0.274 | 0.214 | 0.668 |
| IREF disabled (V) | 0.436 | 0.215 | 0.275 | 0.215 | 0.670 |
| reference current with the bench sink (uA) | 97.2 | 92.4 | 94.3 | 92.4 | 99.4 |

The PLL's reference sink must therefore hold 100 uA down to **0.20 V** at the slow, cold corner. The
bench's simple mirror sink does not (92.4 uA at ss); a wide-swing cascoded NMOS sink
(`benches/lib/iref_sink_cascode.spice`, bench load) holds 98 % of its current from 0.20-0.24 V up
and, at the pin, 97.8 uA at ss, at its knee. `make -j3 review-iref-sink J=2` (extracted, the design
centre, with the supply leads, run with the benches and circuits of commit 2949232) compares the two
sinks:

| Corner | sink | IREF pin (V) | reference (uA) | tail (mA) | f (GHz) | tank (mVpp) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | bench mirror | 0.434 | 97.2 | 6.656 | 2.1504 | 2370 | 9.08 |
| tt | cascoded | 0.429 | 99.9 | 6.813 | 2.1466 | 2401 | 9.29 |
| ss | bench mirror | 0.214 | 92.4 | 5.600 | 2.0820 | 1904 | 6.81 |
| ss | cascoded | 0.203 | 97.8 | 5.898 | 2.0788 | 1968 | 7.17 |
| ss_hot | bench mirror | 0.274 | 94.3 | 5.809 | 2.0974 | 1583 | 7.08 |
| ss_hot | cascoded | 0.263 | 98.8 | 6.060 | 2.0965 | 1642 | 7.38 |
| ss_lowrc | bench mirror | 0.214 | 92.4 | 5.501 | 2.1828 | 2706 | 6.72 |
| ss_lowrc | cascoded | 0.202 | 98.2 | 5.774 | 2.1750 | 2778 | 7.05 |
| ff | bench mirror | 0.668 | 99.4 | 7.463 | 2.2036 | 2815 | 11.28 |
| ff | cascoded | 0.667 | 100.0 | 7.494 | 2.2027 | 2822 | 11.32 |

With a full 100 uA the tail carries about 5 % more current at the slow corners, with a little more
swing and a slightly faster start; at ff the macro's power is then 11.32 mW (11.28 mW with the bench
sink). The remedy the design review names, halving the reference diode's current density with the
1:78 ratio kept, raised the pin by 0.13 V but doubled the tail gate's capacitance that the
reference slews at enable and took t90 at ss_hot from 30.4 to 58.5 ns (schematic; `docs/failures.md`),
so it is not taken: the pin's low level at ss stays open in `signoff/pending` (iref_compliance).


## The Verilog-A model

`model/resvane_vco.va` is a Verilog-A model of the macro for loop simulation, compiled by OpenVAF
(`make` puts it in `build/model/resvane_vco.osdi`). It is continuous-time only (no events): its
phase is held on an internal node through `ddt`, and every input is decoded smoothly. Its equations
are written out at the head of the file:

- **Tuning.** Per band code b, the tank's normalised capacitance s_b = (f_ref/f)^2 is a cubic in
  x = VCTRL - VDD_fit/2 over the control window, continued along its tangent outside the window, so
  a loop may overshoot it; the codes are mixed by logistic weights of B0 and B1 about VDD/2, and f =
  f_ref/sqrt(s) + kvdd (VDD - vdd_fit).
- **Output.** OUTP - OUTN is a limited sine of the phase, scaled by the enable envelope, at the
  buffer's common mode and swing, behind 500 ohm per side.
- **Enable.** EN drives a first-order envelope with the macro's start-up time (t90, 90 % of the
  amplitude) and turn-off time (t_off, to 10 %); the supply current follows it.
- **IREF.** A diode-like load to VDD that holds the pin near the macro's level at 100 uA.

**The fit.** `model/fit.py` fits each code's cubic by least squares to transistor runs of the
macro (the extracted core and the coil) at five control voltages, 0.2 V to VDD - 0.2 V, at one
corner. The model bench (`benches/model/model_bench.py`, signoff's `model` bench) does this at every
corner in each sign-off run: it runs the transistors at the five fit points and at the four points
between them in each code, fits, compiles the model, runs it at the same points with the same
sources and loads, and prints the largest frequency error at the points between the fit points.
The specification's model row (within 1 %) judges ss; the other corners are printed.

| Corner | code 0 (%) | code 1 (%) | code 2 (%) | code 3 (%) | largest, check points (%) | largest, fit points (%) |
|---|---|---|---|---|---|---|
| tt | 0.002 | 0.006 | 0.010 | 0.012 | 0.012 | 0.009 |
| ss | 0.013 | 0.018 | 0.020 | 0.017 | 0.020 | 0.017 |
| ss_hot | 0.039 | 0.061 | 0.084 | 0.103 | 0.103 | 0.059 |
| ss_lowrc | 0.002 | 0.005 | 0.000 | 0.002 | 0.005 | 0.003 |
| ff | 0.004 | 0.003 | 0.001 | 0.005 | 0.005 | 0.002 |

**Using it.** Compile it (`make`, or `openvaf model/resvane_vco.va -o resvane_vco.osdi`), load it
in ngspice with `pre_osdi resvane_vco.osdi` in the `.control` block, and instantiate the macro with
a model card:

```
.include model/cards/tt.inc                 $ .model resvane_vco_fit resvane_vco (fitted at tt)
N1 vdd vss en iref vctrl b0 b1 outp outn resvane_vco_fit
```

`model/cards/CORNER.inc` holds the card fitted at each corner in the CI run of commit b88bb43 (generated by `make
model-cards` from that run's model bench; each file says so). Without a card, `.model NAME
resvane_vco` gives the defaults, which are tt's fit. The tuning coefficients and the output and
reference levels come from the fit; the enable times, the supply currents and the supply pushing
are tt's figures from the transistor runs named in this datasheet, the same at every corner. The
model does not model noise, amplitude dynamics beyond the envelope, or the band bits' settling; its
frequency is the only figure compared with the transistors.

**Example loop.** `benches/model_loop.sp` (`make model-loop`) is an example of using the model, not
a sign-off bench: an ideal multiplier phase detector and an ideal charge-pump current into a series
R-C with a shunt C close a type-II loop around the model (code 1, tt card defaults) and lock it to
a 2.14 GHz reference. The loop's components are sized by equations in the deck for an 8 MHz
crossover and 60 degrees of phase margin from the model's Kvco at the lock point. Run by `make model-loop` on commit c2e4846 (the model, not the transistors), it locks at 2.140000 GHz (-0.15 ppm) 1054 ns after the enable edge, with VCTRL settled at 0.556 V, after pulling in on the beat note from 2.115 GHz.

![Example loop](model_loop.png)


## Divide-by-two (resvane_div2)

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

### Pins

| Pin | Direction | Level |
|---|---|---|
| VDDD | supply | 1.08 to 1.32 V, the divider's own pin |
| VSSD | ground | 0 V |
| EN | input | 1.2 V CMOS. High divides, low stops the latches and presets them |
| IREF | input | the PLL sources 100 uA into the pin, which sits at 0.55 to 0.63 V (table below) |
| CKP, CKN | input | the VCO buffer's OUTP and OUTN, AC-coupled inside, so any DC level is accepted |
| IP, IN | output | master latch, 0 deg, 0.7 kohm loads to VDDD. Mean level about VDDD - 0.14 V (ss_lowrc) to VDDD - 0.27 V (ff), scaled from the 1 kohm loads' measured levels |
| QP, QN | output | slave latch, lagging I by 90 deg, the same levels |

### Enable and preset

With EN low the enable switches under the clock devices are open and the latches draw no current.
A small device then sinks current from IN, so IP sits above IN by 24 mV (ss_lowrc) to 60 mV (ff),
and a matched idle device on IP (and two on QP and QN) keeps the loads equal. The preset is released
through a weak inverter about 0.5 ns after the switches close, so the master still holds its preset
state at its first hold phase. The disabled supply current is the bias chain and the preset, 208 uA
(ss_lowrc) to 327 uA (ff). The reference stays on while EN is low, and EN does not switch the bias chain. The
clock gates' mean level still dips by about 60 mV when the clock devices first draw current and
recovers over a few ns, while the divider already divides.

### Results

Figures from `signoff run signoff/resvane_div2.toml` in the CI run of commit 84c8c12 (**extracted**: the drawn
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

### IREF

From the sign-off run above (extracted).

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

![The drawn divider](div2_layout.png)

The drawn divider (`docs/div2_layout.png`, `make div2-layout-png`): 85.0 x 77.6 um, 0.0066 mm^2;
its floorplan and supply network are in `docs/layout.md`.


## What was not run, and what is an estimate

- **Phase noise** is a Leeson-type estimate from `.noise` densities at the operating point and
  from nudged transients; ngspice has no periodic noise analysis, and the flicker noise that the
  pair's switching up-converts is not in it. The figure of merit rests on it.
- **Extraction** is capacitance only. The tank wiring's resistance and inductance are estimated
  from the drawn runs as the coil's leads, and the supply network's resistance as the supply leads
  in the macro's top (kit metal and via resistors); the signal wiring's resistance is not simulated.
  The coil is a lumped model, not extracted or field-simulated (the specification keeps it outside
  the core).
- **Mismatch** was run for start-up at tt in CI (10 fixed-seed samples) and, outside CI, for excess
  gain at ss_hot and tuning at ss_lowrc (10 samples each, `docs/corners.md`); the other figures
  are nominal.
- **Device voltages** are scanned over the last 30 ns of the steady runs at the top bench's five
  points of each corner, not over start-up, a power-up, turn-off or band switching.
- **The reference sink** in every run but the power-up's is a bench mirror, not the PLL's; its
  shortfall at the slow corners is quantified above for one design point per corner. The power-up
  row uses the cascoded sink (97.8 uA at ss), and only the power-up review run the mirror.
- **Not run:** supply-ripple and substrate coupling beyond the static pushing, ageing, ESD, the
  band bits switched while running, temperatures outside 0-70 C, and the model against the
  transistors in anything but frequency.
- **The model's** enable times, supply currents and pushing are tt's, at every corner; its
  frequency error is the only figure compared with the transistors.
- **The example loop** uses an ideal phase detector and filter around the model; it shows the model
  in use and is not a PLL design.
