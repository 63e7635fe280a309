# The drawn core

`make layout` runs `layout/resvane_core.tcl` in Magic (batch); it sources the three block scripts
(`layout/tank.tcl`, `layout/tail.tcl`, `layout/buf.tcl`), each of which draws its devices with the
kit's own generators and wires them with explicit paint and vias, and then places the blocks and
wires them together. `make extract` has signoff extract the core (capacitance only) and merges its
parallel fingers (`layout/merge_parallel.py`, below). `signoff run signoff/resvane_core.toml`
(kind analog) checks DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen
against `circuit/resvane_core.spice` and the block netlists) and the excess-gain row on the
extracted core with the lumped coil; it ends SIGNOFF PASS. VDD and VSS are drawn as a power network
for their current (below), and its resistance, which capacitance-only extraction cannot see, sits in
the macro's top as the supply leads.

![The drawn core](layout.png)

`docs/layout.png`: the core as drawn (`make layout-png`, KLayout with the kit's layer colours),
132 x 153 um. The coil (`resvane_ind`, lumped) lands on the TP and TN bars at the top edge.

## Floorplan as drawn

One vertical symmetry axis at x = 0; y from the core's bottom edge (um).

| y | What | Block |
|---|---|---|
| 153 | TP (left) and TN (right) on metal 5 for the coil, 16 um wide; CT on metal 4 on the axis | top edge |
| 93 - 153 | the tank side, 132 x 60: the pair on the axis (top), the bank switches and bit inverters below it, the switches' inner-node pull-downs and the bias resistors beside them, the fixed MIMs and the bank MIMs, the varactors outermost; the TP/TN bars (metal 5 over metal 4) along the top | resvane_tank |
| 86.7 - 93 | channel: the tank's VDD (the bit inverters; metal 3 to the left VDD strap), B0/B1 (metal 3, then metal 4 down over the tail) | top |
| 33 - 86.7 | the tail, 108.6 x 53.7: the tail row (72 fingers in two strips, diode and buffer leg on the axis), the gate filter's 48 MOS capacitors in one n-well, the filter and delay resistors, switches and logic | resvane_tail |
| 28.7 - 33 | channel: IBUF, IREF (metal 3, left to the edge), TP/TN metal-4 jogs onto the buffer's coupling MIMs | top |
| 10 - 28.7 | the buffer, 49.9 x 18.7: the input pair and mirror in one p-tap ring, loads and bias resistors below, coupling MIMs beside | resvane_buf |
| 0 - 10 | channel: the VDD pin (a metal-4 bus along the edge), the VSS pin (the metal-5 strap on the axis) and the via stack that brings the buffer's and the tail's VSS up to it, the buffer's VDD risers, the EN bus (metal 2); the other pins drop to the edge on metal 3 | top |

Ports on metal in the top cell at the core's edges, in `resvane_core`'s port order: VDD (metal 4,
108.6 um along the edge), VSS (metal 5, 15 um on the axis), EN, IREF, VCTRL, B0, B1 at the bottom;
TP, TN, CT at the top; OUTP, OUTN at the bottom. One VSS, which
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
  tank block (`signoff extract`, the block alone). In the whole core with its supply network (the
  merged extraction of `make extract`), TP carries 344.6 fF and TN 346.9 fF in all (0.68 %; 337.5
  and 339.7 fF, 0.64 %, before the network was drawn). The rest of the difference is the tail's
  nets and the band bits, which run down the right side.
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
  the top bench at tt. The bank step was not changed. When the buffer's coupling MIMs shrank from 10
  to 4.6 um (device voltages, docs/datasheet.md), the buffer's load on each tank node fell from
  49-56 fF (five corners) to 28 fF (tt, `benches/dev/buf_div.sp`) and the tank rose ~4 MHz: the
  design centre read 2.1545 GHz at tt and ss_hot's cover margin +20.6 MHz. The fixed MIMs went to
  16.8 um (a 0.05 um step is ~3.2 MHz): the design centre reads 2.151 GHz at tt (top bench), and the
  cover margins are tt +34.3, ss +33.9, ss_hot +24.4, ss_lowrc +21.2 and ff +33.2 MHz (tune bench at
  each corner, extracted core with the leads, commit 07f2569).
- **Excess gain.** The extracted tank fell to 1.664 at ss_hot (budget 1.8), 1.611 with the coil's
  leads. The tail now mirrors the reference 1:78 (the diode and the buffer leg drawn as 6.1 um
  fingers, the tail's 72 fingers of 6.6 um unchanged, the same L): 6.67 mA in oscillation at tt and
  9.09 mW, within the 10 mW budget (the tail's own 6.5 mA line is 0.17 mA over, below); 1.816 at
  ss_hot.
- **Start-up and swing** improved with the larger tail current.

## The architecture's budgets, extracted

From the CI run named in the README, with the supply network drawn and its leads in every bench
(review runs where named):

| Budget | Target | Extracted | |
|---|---|---|---|
| power, tt | <= 10 mW | 9.09 mW | met |
| tail current, tt | <= 6.5 mA | 6.66 mA (mean in oscillation, read in the coil's centre-tap lead) | 0.16 mA over its line; the buffer (~0.8 mA) is under its 1.5 mA, and the total is within 10 mW |
| excess gain, ss_hot, with the supply leads | >= 1.8 | 1.813 (mismatch, first drawn core without the network: 1.770 .. 1.843) | met at nominal |
| excess gain, tt | >= 2.5 | 3.55 | met |
| tank swing, ss | >= 800 mVpp | 1558 mVpp | met |
| phase-noise estimate, tt | <= -116 dBc/Hz | -117.27 dBc/Hz (the worst of 2.11, 2.14 and 2.17 GHz) | met |
| Kvco | <= 330 MHz/V | 261.7 MHz/V (five points, ss_hot; nine points on the first drawn core: 264.8) | met |
| cover margin, every corner | >= +15 MHz | +20.0 MHz (ss_lowrc, with the bench's sink) | met; crossings (first drawn core) down to +9.1 MHz |
| centre code at VDD/2, tt | 2.14 GHz +- 15 MHz | 2.149 GHz (top bench) | met |
| divider-input swing | >= 500 mVpp | 594 mVpp (ss, design centre) | met |
| start-up | growth <= 30 ns, 10 ns spare | 30.6 ns worst (19.4 ns spare); 30.0 ns after a power-up | met |
| supply network, current density | 2x the kit's DC limit at the highest current | every segment at 2.3x or more (table below) | met |
| supply drop, ss_hot | <= 10 mV | 5.00 mV | met |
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

## The supply network (design review DR25)

VDD and VSS are drawn as a power network in `layout/resvane_core.tcl`:

- **VSS.** The pair's return runs straight down the axis on a metal-5 strap, 15 um wide (19.6 um
  over the pair), from the pair to the VSS pin at the bottom edge. Each pair row's metal-2 source
  band drops through stacked via2 and via3 arrays at |x| = 4.6 to 9.6 um onto two metal-4 pads,
  which reach the strap through via4. The buffer's VSS and the tail's (its logic only) join the
  strap through a via stack on the axis below the buffer.
- **VDD.** The VDD pin is a metal-4 bus along the bottom edge. Two straps, metal 4 under metal 5
  joined by via4 along their length, run up both sides of the tail (|x| = 34 to 54.3 um) and feed
  the tail's bus from both ends through metal-3 pads and via2 arrays. The buffer's rail is fed at
  both ends from the bus, and the tank's VDD (the bit inverters) reaches the left strap through the
  channel above the tail.
- **Limits.** The kit's DC current-density rules are the DCCURRENTDENSITY AVERAGE entries of its
  technology LEF for the high-density standard cells, one in each LAYER section, for a junction at
  90 C: 2.8 mA/um for metal 1 and metal 2, 6.8 mA/um for metal 3 and metal 4, 10.17 mA/um for
  metal 5, and per cut 0.29 mA for via1, 0.48 mA for via2 and via3 and 2.49 mA for via4. Every
  segment below carries at most half of its limit.
- **Current.** The highest supply current found by the top bench is at ff (1.32 V, 70 C, low R and
  C), band 3, VCTRL 0.2 V: 8.64 mA at the VDD pin (tail 7.56 mA, buffer 0.98 mA, reference
  0.10 mA) and 8.54 mA at the VSS pin. At the fast, cold crossing (1.32 V, 0 C, low R and C) the
  current is lower, 8.30 mA at most, because the tail's lvt devices leave the mirror ratio a little
  short there (`make review-supply`, extracted, with the supply leads).
- **Cuts.** The cut counts are read from the GDS by `make supply-cuts` (`layout/count_cuts.py`).

DC segments at that current (a side means one of two equal halves):

| Segment | Layer | Width or cuts | Current (mA) | Limit (mA) | Margin |
|---|---|---|---|---|---|
| VDD pin bus, fed at its centre (worst case) | metal 4 | 4.0 um | 4.32 | 27.2 | 6.3x |
| VDD strap up a side of the tail | metal 4 under metal 5 | 20.3 um | 4.32 | 345 | 80x |
| strap to the pad over the tail's bus, a side | via3 | 343 | 4.32 | 165 | 38x |
| pad over the tail's bus, inwards, a side | metal 3 | 3.4 um | 4.32 | 23.1 | 5.4x |
| pad to the tail's bus, a side | via2 | 512 | 4.32 | 246 | 57x |
| tail's bus at the edge of its devices, a side (its metal-1 half not counted) | metal 2 | 3.8 um | 3.78 | 10.6 | 2.8x |
| tail's bus, metal 2 to metal 1 | via1 | 1662 | 7.56 | 482 | 64x |
| a tail source strip (one of 38) | metal 1 | 0.23 um | 0.21 | 0.64 | 3.1x |
| buffer riser from the bus, a side | via3 | 54 | 0.49 | 25.9 | 53x |
| buffer riser, a side | metal 3 | 4.2 um | 0.49 | 28.6 | 58x |
| buffer riser onto its rail, a side | via2 | 10 | 0.49 | 4.8 | 9.8x |
| buffer's rail to its load, a side | metal 2 | 0.8 um | 0.49 | 2.24 | 4.6x |
| rail to the load's VDD head, a side | via1 | 6 | 0.49 | 1.74 | 3.6x |
| pair sources to their bands | via1 | 138 | 7.56 | 40.0 | 5.3x |
| pair source band, at a pad's inner edge (half the stripes between the pads) | metal 2 | 1.4 um | 0.85 | 3.9 | 4.6x |
| bands to the metal-3 pads | via2 | 152 | 7.56 | 73.0 | 9.7x |
| metal-3 to metal-4 pads | via3 | 120 | 7.56 | 57.6 | 7.6x |
| metal-4 pads to the strap | via4 | 42 | 7.56 | 105 | 14x |
| VSS strap on the axis to the pin | metal 5 | 15 um | 8.54 | 153 | 18x |
| buffer's ring bar to metal 2 | via1 | 56 | 0.98 | 16.2 | 17x |
| buffer's metal-2 bar at its centre (the metal-1 bar under it not counted) | metal 2 | 0.34 um | 0.41 | 0.95 | 2.3x |
| buffer's bar to its VSS drop | via2 | 7 | 0.98 | 3.4 | 3.4x |
| buffer's VSS drop to the axis stack | via3 | 70 | 0.98 | 33.6 | 34x |
| axis stack onto the strap | via4 | 4 | 0.98 | 10.0 | 10x |

The tail's VSS carries the enable logic's switching current only, and the tank's VDD the bit
inverters' current into their off-level dividers (about 20 uA for each bit that is off); their
thin runs are left out of the table.

The tank's AC-carrying runs, by estimate, at ff: the whole tank current is the coil's, V/(wL), with
the largest swing of the top bench at ff (3124 mVpp at 2.329 GHz, band 0, VCTRL 1.12 V) and 2.565 nH
with the coil's leads, 29.4 mA RMS (33.1 mA at the fast, cold crossing). Each branch takes its
share in proportion to the capacitance of the coil's lead estimate (DR22, below). The limits are
the same LEF's ACCURRENTDENSITY RMS entries: 6.1 mA/um for metal 1 and 2, 14.9 mA/um for metal 3
and 4, 22.34 mA/um for metal 5.

| Run | Layer | Width | RMS current at ff (mA) | Limit (mA) | Margin |
|---|---|---|---|---|---|
| TP/TN bars, where the coil lands | metal 5 over metal 4 | 8.5 um | 29.4 | 317 | 11x |
| a fixed MIM's far plate strap | metal 4 | 2.6 um | 11.2 | 38.7 | 3.5x |
| a fixed MIM's cross wire to the other side | metal 2 and metal 3 | 3.0 um | 11.2 | 63.0 | 5.6x |
| TP/TN strap from the pair's rows to the bar (the MIM's cross wire, the pair's drain and the buffer, in quadrature) | metal 4 | 2.6 um | 12.4 | 38.7 | 3.1x |
| a pair drain band, at the strap (one of two per device; the drain current is 0 to 7.5 mA, 5.3 mA RMS a device) | metal 2 | 1.4 um | 2.7 | 8.5 | 3.2x |
| bank planes (band 3, 2550 mVpp at 2.034 GHz) | metal 4 | plane | 5.2 | - | - |
| centre tap CT (DC tail current) | metal 4 | 8 um | 7.56 DC | 54.4 | 7.2x |

## The supply leads (design review DR26, DR32)

Capacitance-only extraction leaves the core's VDD and VSS one node each, so the network's
resistance sits in the macro's top (`circuit/resvane_vco.spice` and `xschem/resvane_vco.sch`) as
the supply leads, between the pins and the core: a kit metal resistor
(`sky130_fd_pr__res_generic_m2` to `m5`) for each run at its drawn width and length, and the kit's
per-cut via resistor (`mrcvia`, `mrcvia2`, `mrcvia3`, `mrcvia4`) for each cut array, with `m =` its
cut count. Both follow the resistor corner and temperature; the basis of each element is written
beside it. Every bench that runs the macro runs it with the leads. The gain and pnoise benches hold the
drains of their pair and tail copies at the macro's levels measured from the core's own supply
nodes, behind the leads, so each copy is biased as the macro's block is.

The leads, from the kit's model parameters:

| Corner | VDD lead (ohm) | VSS lead (ohm) | Both (ohm) |
|---|---|---|---|
| tt (27 C) | 0.167 | 0.338 | 0.505 |
| ss (high R, 0 C) | 0.182 | 0.453 | 0.635 |
| ss_hot (high R, 70 C) | 0.226 | 0.549 | 0.776 |
| ss_lowrc (low R, 0 C) | 0.128 | 0.224 | 0.352 |
| ff (low R, 70 C) | 0.160 | 0.279 | 0.439 |

The metal-5 strap on the axis is most of the VSS lead. The vias are a fifth of the VSS lead at tt
and a third at ss_hot, where the kit's via resistance per cut doubles.

The top bench prints `supply_drop_mv`, the VDD drop plus the VSS rise between the pins and the
core, averaged over the steady run. Its budget is 10 mV at ss_hot, where a stretch row of
`signoff/resvane.toml` (`supply_drop`) prints it: 5.00 mV at the design centre, the largest of the
five corners (3.76 mV at tt, 3.58 mV at ff; the CI run named in the README).

Shift from the leads at the slow, hot corner and at the design centre. The runs are `signoff sim
signoff/resvane.toml gain --corner ss_hot` and `top` at ss_hot (band 3, VCTRL 0.2 V) and at tt
(the design centre), on the extracted core with the network drawn. "Without" is the same in a
working copy with the core's supply ports tied to the pins. "First drawn core" is the CI run of
commit c2e4846, before the network was drawn.

| Figure | First drawn core | Without the leads | With the leads | Shift from the leads |
|---|---|---|---|---|
| excess gain, ss_hot | 1.816 | 1.814 | 1.803 | -0.6 % |
| t90, ss_hot, band 3, 0.2 V | 35.06 ns | 35.15 ns | 35.40 ns | +0.25 ns |
| tank swing, same point | 1134 mVpp | 1137 mVpp | 1125 mVpp | -1.0 % |
| divider input, same point | 656 mVpp | 653 mVpp | 647 mVpp | -1.0 % |
| tail current, same point | 5.53 mA | 5.54 mA | 5.50 mA | -0.7 % |
| supply drop, same point | - | 0 | 4.77 mV | |
| f, tt, design centre | 2.1524 GHz | 2.1504 GHz | 2.1504 GHz | -0.01 MHz |

For comparison, the resistance that the first drawn core's supply wiring had by the design
review's estimate (about 11 ohm in VDD and 13 ohm in VSS) took the excess gain at ss_hot to 1.52
and the divider input to 476 mVpp. The budget's 1.8 is met with the leads by 0.013. The carrier did
not need re-centring: the design centre reads 2.149 GHz at tt, and the worst cover margin over the
five corners is +20.0 MHz (ss_lowrc; tt +35.2, ss +33.7, ss_hot +25.0, ff +33.7 MHz), from the
same CI run.

## The simulated netlist

Magic extracts every finger as a transistor: 459 BSIM4 instances where the schematic has ~60, and a
top-bench run took 300 s in place of 28 s. `layout/merge_parallel.py` merges fingers that are the
same device in parallel (one model, W and L, gate, bulk and pair of source/drain nets) into one
instance with m = mult = N (the kit's models scale mismatch with mult) and the mean junction
geometry, and drops the 11 shorted dummies: 42 instances, every parasitic capacitor kept. Both
sign-off configurations simulate that netlist (`extracted`), which signoff checks against the
schematic and against Magic's own capacitance. Same top run at tt: 48 s; fosc 2.0556 against 2.0562
GHz, t90 25.45 against 25.46 ns (docs/failures.md).

# The drawn divide-by-two

`make layout-div2` runs `layout/div2.tcl` in Magic (batch) and draws `resvane_div2` into
`build/layout_div2/` (its own folder, because `make layout` empties `build/layout`). Like the core's
scripts, it draws every device with the kit's generator and wires it with explicit paint and vias.
`make extract-div2` has signoff extract it (capacitance only, `layout/extract_div2.toml`) and merges
its parallel fingers with `layout/merge_parallel.py` (169 transistors become 32 instances, no
dummies). `signoff run signoff/resvane_div2.toml` checks DRC (the kit's KLayout deck and Magic's
full rules) and LVS against `circuit/resvane_div2.spice`, and runs the divider's rows on the merged
extraction.

![The drawn divider](div2_layout.png)

`docs/div2_layout.png`: the divider as drawn at commit 5b569f8 (`make div2-layout-png`), 85.0 x
77.6 um. **Area: 6,596 um^2 (0.0066 mm^2)**, `resvane_div2.area_um2` of the sign-off run.

## Floorplan

The master latch is drawn left of a vertical axis and the slave right of it, each the mirror image
of the other. In each latch the enable switches, the clock devices and the pairs are stacked in
three rows, the track devices in the inner column and the hold devices in the outer one. A p-tap
ladder (a rung between the rows, a spine on the axis and one outside each latch) ties the
substrate. Above the pairs run the four output buses on metal 4 between two VDDD lines, and above
them stand the loads. The coupling MIMs sit outside the latches, the presets between a latch and its
MIM. Below the latches lie the VSSD rail, the NB run to the bias resistors under the MIMs, a row of
reference and enable nfets, a channel of metal-4 tracks, the PMOS row in one n-well and the VDDD
bus along the bottom edge. Below the latches metal 3 runs vertically and metal 4 horizontally.

| y (um) | What |
|---|---|
| 44.7 - 48.7 | VDDD rail (metal 4), the loads' top heads |
| 28.8 - 44.7 | loads, 0.7 kohm each (res_generic_po, 1 x 14 um) |
| 19.6 - 28.1 | VDDD line, IN, IP, QN, QP, VDDD line (metal 4, 0.5 um wide at a 1.6 um pitch) |
| 13.5 - 19.2 | track and hold pairs, presets beside them |
| 7.5 - 12.5 | clock devices, track (24 um) inner and hold (48 um) outer; the MIMs (14 x 14 um, y 1.8 - 16.2) at both sides |
| 0.3 - 6.5 | enable switches; the ENQ bus (metal 4) over them and the VSSD rail (metal 4, y 0.3 - 3.8) under them |
| -10.9 - -3.2 | NB run to the bias resistors; reference diodes, the bias diode and its switch, the enable nfets |
| -18.3 - -11.4 | channel: IREF, NR, NB, EN, ENB, ENQ, ENP and VDDD tracks (metal 4) |
| -28.9 - -18.4 | PMOS row (the 1:1 PMOS mirror, the enable pfets) and the VDDD bus (the pin) along the bottom edge |

Pins, labelled on metal in the top cell: VDDD (metal 4, the bottom edge), VSSD (metal 5 on the
axis, the bottom edge), EN and IREF (metal 3, the bottom edge), CKP and CKN (metal 4, the MIMs' top
plates at the left and right edges), IP and IN at the left ends of the I buses and QP and QN at the
right ends of the Q buses (metal 4, beside the presets).

## Matching

- The clock: CGP and CGN each run on one metal-4 bus from its MIM's bottom-plate strip across both
  latches, to the master's track device and the slave's hold device (CGP) or the master's hold device
  and the slave's track device (CGN). The two buses are equally long and mirror images of each
  other; the taps differ only by the 1 um between the buses.
- The outputs: I and Q are a mirror pair (the I buses run from the left pins to the slave's track
  gates, the Q buses from the right pins to the master's), and each bus has exactly two neighbours.
  Without the two VDDD lines, the middle buses carried 5 to 6 fF more than the outer ones and the
  quadrature error was 2.9 deg at tt (`docs/failures.md`).

From the merged extraction of commit 5b569f8 (`make extract-div2`), total wiring capacitance of each
net in fF:

| Net | fF | Net | fF |
|---|---|---|---|
| CKP | 22.43 | CKN | 22.43 |
| CGP | 43.26 | CGN | 43.55 |
| IP | 26.03 | QP | 27.16 |
| IN | 25.61 | QN | 26.61 |
| SMT | 17.28 | SST | 17.29 |
| SMH | 22.83 | SSH | 22.82 |

Of CKP's 22.4 fF, 18.0 fF lies between the MIM's plates beside the device (to CGP), so it adds to
the coupling. The clock gates carry 11.3 fF (CGP) and 12.7 fF (CGN) to VSSD, mostly the bottom plate.
IN and IP couple by 4.75 fF, QN and QP by 5.31 fF, and an I bus to a Q bus by 1.1 to 2.2 fF. Within
each latch the finger strips of the pairs couple every output to the common sources by about 3.3 fF
a device.

## The supply network

The latches draw their current from VDDD through the loads and return it to VSSD through the enable
switches. The highest current is at ff (1.32 V, 70 C): 1.99 mA mean and 2.06 mA peak at the VDDD pin
(the div2 bench at 1.5, 2.14 and 3.0 GHz). The reference chain draws 0.2 mA of it, so a latch
carries about 0.93 mA, of which its hold side takes two thirds. The DC limits are the kit's
DCCURRENTDENSITY AVERAGE entries used for the core (above). Every segment carries at most half of its
limit. Cut counts are read from the GDS by `make div2-supply-cuts`.

| Segment | Layer | Width or cuts | Current (mA) | Limit (mA) | Margin |
|---|---|---|---|---|---|
| VDDD pin bus along the bottom edge | metal 4 | 4.0 um | 2.06 | 27.2 | 13x |
| bus to a side strap (all of the current on one side) | via4 | 4 | 2.06 | 9.96 | 4.8x |
| side strap | metal 5 | 3.4 um | 2.06 | 34.6 | 17x |
| strap to the top rail | via4 | 4 | 2.06 | 9.96 | 4.8x |
| top rail | metal 4 | 4.0 um | 2.06 | 27.2 | 13x |
| rail to a load's top head | via3, via2 | 12, 12 | 0.93 | 5.76 | 6.2x |
| head to the load | via1 | 10 | 0.93 | 2.9 | 3.1x |
| load head | metal 1 | 0.9 um | 0.93 | 2.52 | 2.7x |
| load's bottom head to its output bus | via3 | 4 | 0.93 | 1.92 | 2.1x |
| output bus | metal 4 | 0.5 um | 0.93 | 3.4 | 3.7x |
| output bus to a hold device's drain | via3 | 4 | 0.62 | 1.92 | 3.1x |
| drain band to its metal-3 run | via2 | 3 | 0.62 | 1.44 | 2.3x |
| hold enable switch's sources to their band | via1 | 28 | 0.62 | 8.1 | 13x |
| band to the VSSD rail | via2, via3 | 42, 39 | 0.62 | 18.7 | 30x |
| track enable switch's sources to their band | via1 | 16 | 0.31 | 4.6 | 15x |
| band to the VSSD rail | via2, via3 | 18, 18 | 0.31 | 8.6 | 28x |
| VSSD rail towards the axis, a side | metal 4 | 3.5 um | 0.93 | 23.8 | 26x |
| rail to the axis strap | via4 | 6 | 2.06 | 14.9 | 7.2x |
| VSSD strap down the axis to the pin | metal 5 | 5.0 um | 2.06 | 50.9 | 25x |

The reference chain's 0.2 mA and the enable logic's switching current use the PMOS row's and the
nfet row's own drops (metal 3, 0.9 um), which are left out of the table.
