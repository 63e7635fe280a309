# The drawn core

`make layout` runs `layout/resvane_core.tcl` in Magic (batch); it sources the three block scripts
(`layout/tank.tcl`, `layout/tail.tcl`, `layout/buf.tcl`), each of which draws its devices with the
kit's own generators and wires them with explicit paint and vias, and then places the blocks and
wires them together. `make extract` has signoff extract the core (capacitance only) and merges its
parallel fingers (`layout/merge_parallel.py`, below). `signoff run signoff/resvane_core.toml`
(kind analog) checks DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen
against `circuit/resvane_core.spice` and the block netlists) and the excess-gain row on the
extracted core with the lumped coil; it ends SIGNOFF PASS.

![The drawn core](layout.png)

`docs/layout.png`: the core as drawn (`make layout-png`, KLayout with the kit's layer colours),
132 x 153 um. The coil (`resvane_ind`, lumped) lands on the TP and TN bars at the top edge.

## Floorplan as drawn

One vertical symmetry axis at x = 0; y from the core's bottom edge (um).

| y | What | Block |
|---|---|---|
| 153 | TP (left) and TN (right) on metal 5 for the coil, 16 um wide; CT on metal 4 on the axis | top edge |
| 93 - 153 | the tank side, 132 x 60: the pair on the axis (top), the bank switches and bit inverters below it, bias resistors beside them, the fixed MIMs and the bank MIMs, the varactors outermost; the TP/TN bars (metal 5 over metal 4) along the top | resvane_tank |
| 86.7 - 93 | channel: the tank's VDD (metal 2, right), VSS (metal 3, left), B0/B1 (metal 3, then metal 4 down over the tail) | top |
| 33 - 86.7 | the tail, 108.6 x 53.7: the tail row (72 fingers in two strips, diode and buffer leg on the axis), the gate filter's 48 MOS capacitors in one n-well, the filter and delay resistors, switches and logic | resvane_tail |
| 28.7 - 33 | channel: IBUF, IREF (metal 3, left to the edge), TP/TN metal-4 jogs onto the buffer's coupling MIMs | top |
| 10 - 28.7 | the buffer, 49.9 x 18.7: the input pair and mirror in one p-tap ring, loads and bias resistors below, coupling MIMs beside | resvane_buf |
| 0 - 10 | channel: metal-2 buses VSS, VDD and EN; the pins drop to the bottom edge | top |

Ports on metal in the top cell at the core's edges, in `resvane_core`'s port order: VDD, VSS, EN,
IREF, VCTRL, B0, B1 at the bottom; TP, TN, CT at the top; OUTP, OUTN at the bottom. One VSS, which
taps the substrate through the blocks' p-tap rings; the varactors' n-well and its n-tap ring on
VCTRL, the tail's and the logic's n-wells on VDD.

**Area: 20,196 um^2 (0.0202 mm^2)**, `resvane_core.area_um2` of `signoff run
signoff/resvane_core.toml`, against the 0.03 mm^2 budget (without the inductor).

## Matching choices

- **Pair:** two rows of 38 fingers (36 working fingers of 5.14 um each device, at L = 0.15 um, and
  a VSS dummy at each end), two-finger units in ABBA order, the lower row the complement of the
  upper: both devices share one centroid in x and y, each in its own p-tap ring. Cross-coupling on
  metal 2/metal 3. 36 x 5.14 um = 185.04 um for the schematic's 185 um (the even count the units
  need; `circuit/resvane_pair.spice` has nf = 36).
- **Tank symmetry:** every tank-side shape on the left has its mirror image on the right (met4,
  met5, MIMs, wells and everything below metal 2 beyond |x| = 14 um are exact mirror images; the
  bank's inner-node wiring is shifted 0.55 um). Extracted: TP 126.5 fF and TN 127.3 fF to VSS in the
  tank block (`signoff extract`, the block alone).
- **Tail:** 72 fingers of 6.6 um in two mirrored strips of 36 (a shorted dummy at each strip end),
  the reference diode XMD on the axis with the buffer leg beside it and a dummy opposite: tail and
  diode on one centroid. The diode and the buffer leg are 6.1 um fingers (1:78, below).
- **Buffer:** the input pair D AA BB BB AA AA BB BB AA D, common centroid on the axis; the mirror
  D T...T d d T...T D with the diode in the centre; loads and bias resistors mirrored.
- MIMs never sit over the pair or the varactors.

## What the drawn core changed

Figures, worst over the corners each row names. *Schematic*: the first circuit as landed (estimated
wire loads, 1:72 tail, 18.5 um fixed MIMs), from the CI run named in that commit's README.
*Extracted, as drawn*: the same circuit drawn and extracted, `signoff sim signoff/resvane.toml`
runs of this stage (gain at tt and ss_hot and top at tt without the coil's leads; tune at the five
corners with them). *Extracted, final*: the circuit now (1:78 tail, 16.75 um fixed MIMs, the coil's
leads), `signoff run signoff/resvane.toml` of this stage; the README's results table has the CI
run's figures.

| Row | Schematic | Extracted, as drawn | Shift as drawn | Extracted, final | Shift to final | Final, where |
|---|---|---|---|---|---|---|
| main_tt (GHz) | 2.138 | 2.0556 | -3.9 % | 2.1524 | +0.7 % | tt |
| main (mVpp) | 607 | not run | - | 688.9 | +13 % | ss |
| startup (ns) | 39.1 | not run (tt centre: 25.46) | - | 35.06 | -10 % | ss_hot, band 3, 0.2 V |
| startup_mc (ns) | 32.6 | not run | - | 24.23 | -26 % | tt |
| excess_gain_tt | 3.44 | 3.225 | -6.3 % | 3.533 | +2.7 % | tt |
| excess_gain | 1.80 | 1.664 (1.611 with the leads) | -7.6 % (-10.5 %) | 1.816 | +0.9 % | ss_hot |
| cover (MHz) | +11.2 | -80.0 (every band ~4 % low) | -91 MHz | +20.3 | +9 MHz | ss_hot |
| kvco (MHz/V) | 264 | 263.3 | -0.3 % | 264.3 | +0.1 % | ss_hot |
| swing (mVpp) | 1414 | 1227 | -13 % | 1547 | +9.4 % | ss |
| pn (dBc/Hz, estimate) | -116.6 | not run | - | -116.78 | -0.2 dB | tt |
| power (mW) | 8.48 | 8.59 (tt) | +1.3 % | 9.09 | +7.2 % | tt |

"Shift as drawn" is extraction alone (the same circuit); "shift to final" also holds this stage's
changes to the circuit (the tail at 1:78, the fixed MIMs re-centred, the coil's leads, the filter's
re-tie while disabled).

What moved and what was done:

- **Frequency.** The extracted tank carries ~8 % more capacitance than the estimated wire loads
  (~320 fF of wiring on each tank node in the tank block alone: the bars, the MIM straps, the pair's
  interleaved bands, against 49 fF estimated): every band fell ~4 %, and no band covered the
  carrier at ss and ss_hot. The tank was re-centred with the fixed MIMs alone (one variable,
  `tank_cf_side` in `layout/tank.tcl`, and XCF1/XCF2 in `circuit/resvane_bank.spice`): 18.5 um ->
  17.0 um (cover +17.4 MHz, ss_lowrc) -> 16.75 um after the tail change, from the tune bench at the
  five corners each time. Final: the worst cover margin is +20.3 MHz (ss_hot) and every corner is
  at +20 MHz or more (tt +32.6, ss +29.5, ss_hot +20.3, ss_lowrc +22.4, ff +32.9; design review
  DR18 aimed at +15); the centre code at VDD/2 reads 2.148 GHz on the tune bench and 2.152 GHz on
  the top bench at tt. The bank step was not changed.
- **Excess gain.** The extracted tank fell to 1.664 at ss_hot (budget 1.8), 1.611 with the coil's
  leads. The tail now mirrors the reference 1:78 (the diode and the buffer leg drawn as 6.1 um
  fingers, the tail's 72 fingers of 6.6 um unchanged, the same L): 6.67 mA in oscillation at tt and
  9.09 mW, within the 10 mW budget (the tail's own 6.5 mA line is 0.17 mA over, below); 1.816 at
  ss_hot.
- **Start-up and swing** improved with the larger tail current.

## The architecture's budgets, extracted

From the same `signoff run` (and the review runs of docs/corners.md where named):

| Budget | Target | Extracted, final | |
|---|---|---|---|
| power, tt | <= 10 mW | 9.09 mW | met |
| tail current, tt | <= 6.5 mA | 6.67 mA (mean in oscillation, read in the coil's centre-tap lead) | 0.17 mA over its line; the buffer (~1.1 mA) is 0.4 mA under its 1.5 mA, and the total is within 10 mW |
| excess gain, ss_hot | >= 1.8 | 1.816 (mismatch: 1.770 .. 1.843) | met at nominal; 3 of 10 mismatch samples under 1.8 |
| excess gain, tt | >= 2.5 | 3.53 | met |
| tank swing, ss | >= 800 mVpp | 1547 mVpp | met |
| phase-noise estimate, tt | <= -116 dBc/Hz | -116.78 dBc/Hz (-116.54 with the pair's common-mode term, DR16, CI run of c2e4846) | met |
| Kvco | <= 330 MHz/V | 264.8 MHz/V (nine points, ss_hot) | met |
| cover margin, every corner | >= +15 MHz | +20.3 MHz (ss_hot) | met; crossings down to +9.1 MHz |
| centre code at VDD/2, tt | 2.14 GHz +- 15 MHz | 2.152 GHz (top bench), 2.148 GHz (tune bench) | met |
| divider-input swing | >= 500 mVpp | 689 mVpp (ss) | met |
| start-up | growth <= 30 ns, 10 ns spare | 35.1 ns worst (15 ns spare) | met |
| wiring and MIM bottom plates | <= 5 % of the tank | ~8 % (extracted, tank block: 127 fF a node to VSS, 92 fF TP-TN) | over; absorbed by the re-centring (the fixed MIM shrank by 18 %) |
| core area | <= 0.03 mm^2 | 0.0202 mm^2 | met |

## The tank's wiring as the coil's leads (design review DR22)

Magic extracts capacitance only, so the series resistance and inductance of the tank's wiring in
the core are estimated from the drawn runs and added to the coil's model as its leads
(`circuit/resvane_ind.spice`, which stays outside the core). The coil lands directly on the tank
bar (metal 5 over metal 4, 8.5 um wide) at the core's top edge, so the shared run is ~10 um; each
branch then has its own run. A branch of differential capacitance C_k behind a series R_k adds
w^2 C_k^2 R_k of loss, the same as R_eq = sum(C_k^2 R_k) / C_tot^2 in series with the whole tank:

| Branch | C_k (differential) | Run | R_k | L_k |
|---|---|---|---|---|
| fixed MIMs (each) | 0.69 pF | far plate: met4 strap 2.6 x 20 um, met2/met3 3 x 26 um | 0.67 ohm | 36 pH |
| pair | 0.24 pF | met4 strap, met2 bands 1.4 x 20 um (distributed) | 1.5 ohm | 30 pH |
| varactors | 0.23 pF | met4 plane, and the VCTRL return across the core (met3 5 x 132 um, well straps) | 2.7 ohm | 130 pH |
| bank | up to 0.45 pF | met4 plane | 0.25 ohm | 30 pH |
| buffer | 0.05 pF | met4 2.6 x 110 um | 2 ohm | - |

R_eq 0.18 ohm and L_eq 10 pH differential, with the shared bar 0.09 ohm and 7.3 pH per side (a
metal-4 strip of the kit, so it follows the resistor corner and temperature). The centre-tap run
(metal 4, 8 x 77 um) adds 0.45 ohm and 51 pH. The estimate's basis is in the coil's netlist.
The runs are much shorter than the review's 150 um example: the coil pins sit on the bar.

Shift from the leads (final circuit, `signoff sim signoff/resvane.toml` with the leads shorted in a
working copy, against the sign-off run):

| Figure | Without leads | With leads | Shift |
|---|---|---|---|
| f, top bench, tt, centre code, VDD/2 | 2.1543 GHz | 2.1524 GHz | -1.9 MHz (-0.09 %) |
| excess gain, tt | 3.658 | 3.533 | -3.4 % |
| excess gain, ss_hot | 1.875 | 1.816 | -3.2 % |
| phase-noise estimate, tt | -116.77 dBc/Hz | -116.78 dBc/Hz | under 0.1 dB |

Not modelled: the pair's drain bands also put ~0.6 ohm in series with the pair's own conductance
(about 2 % of its g_m); the varactor's well resistance.

## The simulated netlist

Magic extracts every finger as a transistor: 459 BSIM4 instances where the schematic has ~60, and a
top-bench run took 300 s in place of 28 s. `layout/merge_parallel.py` merges fingers that are the
same device in parallel (one model, W and L, gate, bulk and pair of source/drain nets) into one
instance with m = mult = N (the kit's models scale mismatch with mult) and the mean junction
geometry, and drops the 11 shorted dummies: 42 instances, every parasitic capacitor kept. Both
sign-off configurations simulate that netlist (`extracted`), which signoff checks against the
schematic and against Magic's own capacitance. Same top run at tt: 48 s; fosc 2.0556 against 2.0562
GHz, t90 25.45 against 25.46 ns (docs/failures.md).
