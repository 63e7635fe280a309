# Resvane design notes

The reasoning behind the first circuit. Every figure names the run that made it; all are schematic
runs of the first circuit unless marked otherwise. Since then the core has been drawn and extracted:
the tail mirrors the reference 1:78 (6.67 mA in oscillation at tt, for the excess-gain budget at
ss_hot on the extracted core), the fixed MIMs are 16.8 um (re-centred on the extracted tank), the
filter is re-tied to the reference while disabled, and the coil's model carries the core's tank
wiring as its leads (docs/layout.md, docs/enable.md).

## Design point (design/plane.txt, `make plane`)

Coil 2.55 nH differential (two coupled halves, k = 0.6, series loss in res_generic_m5 for Q = 8 at
2.14 GHz, tt, 27 C); pair 2 x nfet_01v8 185 um / 0.15 um (37 fingers); tail 5.9 mA at tt. The plane
chose this point as the lowest Leeson estimate (-120.5 dBc/Hz, white terms only) inside its region,
on its ss_hot excess-gain line, after its excess-gain model was calibrated on the gain bench at the
same point (design/README.md). The tank is about 2.17 pF: the pair ~0.24 pF, varactors, bank, buffer
and wiring, and a fixed MIM pair of ~1.37 pF sized from the tune bench so that the centre code (1)
at VCTRL = VDD/2 reads 2.138 GHz at tt (top bench, row main_tt).

## Varactor connection (DR3)

The architecture offered two connections: gate on the tank with source, drain and n-well on VCTRL,
or AC-coupled with the gate biased through a kit resistor. The second adds the bias resistor's noise
straight onto the varactor (about -110 dBc/Hz at 1 MHz by the design review's estimate, the whole
limit) and loads the tank with the resistor, so it was not built. The first was built and run:

| connection (tune bench, W = 400 um pair, 60 x pfet_01v8 5/0.5 per side) | ff, band 0, f at VCTRL = 0.2 ... 1.12 V (GHz) | cover at ff |
|---|---|---|
| gate on tank; source, drain, n-well on VCTRL | 2.1650 2.2036 2.2380 2.2579 **2.2534** (folds; every band folds) | -4.5 MHz |
| gate on tank; n-well on VCTRL; source, drain on VSS | 2.1625 2.2027 2.2420 2.2750 2.2964 (monotone) | +16.2 MHz |

Cause of the fold: at ff the tank sits near 0.65 V and VCTRL reaches 1.12 V, so the gate is ~0.5 V
below the p+ source and drain, which then supply holes and the inversion branch of C(V) returns.
With source and drain at 0 V the channel can only invert for a gate below 0 V, which never happens;
the p+ to n-well junctions stay reverse biased (n-well at VCTRL >= 0.2 V). The accumulation-to-
depletion part of C(V) is unchanged, so the tuning is the same below the fold. The small-signal C(V)
of one 5 x 0.5 um device (tt, ff, ss at tank levels 0.45-0.75 V) showed the same: the inversion
rise appears only where VCTRL exceeds the tank level by more than ~0.4 V. The circuit uses the second
connection at every corner; the tune bench at all five corners is its check (rows cover and kvco).

## Band plan and spread

Four bands, one per code; a higher code adds capacitance. At tt (tune bench) each band spans about
110-140 MHz over 0.2 ... 1.0 V and the step between codes is ~50 MHz; the centre code 1 holds
2.14 GHz at VDD/2. The kit's corners move the whole plan: the slow corners (high capacitors) down,
the fast ones up. A large fixed MIM makes that worse (its capacitor corner is +-11.5 %): with a
W = 85 um pair and 1.64 pF of fixed MIM the centre moved -7.3 % at ss and +4.9 % at ff and coverage
failed at ss and ss_hot (docs/failures.md). The wider pair (185 um) and the larger bank step keep
every corner covered (README results). The architecture's derivation of the spread from the kit
(tox, MIM share, junctions, V_T moving the C-V) into S and s is not yet written as a script; the tune
bench at the corners is the check until then.

## Tail: mirror, filter and enable

The tail is pfet_01v8_lvt (L = 0.35 um, 72 fingers of 6.6 um) mirrored 1:72 from a one-finger diode
that carries the bench's 100 uA. pfet_01v8 was ruled out by a DC sweep: 3.6 uA/um at L = 0.5 um and
|V_GS| = 1.2 V (tt), far too little current within the ~0.3-0.45 V that the tank's level leaves.

The mirror multiplies the reference's noise current by 72^2 in power. At 1 MHz that current moves
the centre tap (24 ohm in oscillation) and the tap moves the frequency through the varactors and the
pair (pnoise bench at tt: df/dV_CT = -0.87 GHz/V, against df/dVCTRL = +0.19 GHz/V). Unfiltered, this
FM term alone was -104 dBc/Hz (first circuit); filtered it is -118.7 dBc/Hz. The gate is therefore filtered: RF (res_high_po, drawn as 51 segments of 0.35 x 11.76 um, 646 kohm at tt
in ngspice) into CF = 15 pF (pfet_01v8_lvt gate capacitance, 2400 um2), a ~16 kHz pole.

Such a filter would take microseconds to charge after enable. It never has to: while EN is low only
the tail gate TG is pulled to VDD; the diode keeps conducting (so the IREF node stays defined, DR8)
and CF stays at the bias. At enable TG is tied straight to the diode (fast path S1), and an nfet
switch S2 ties it to CF. A delayed enable (RD, 14 segments, 173 kohm, into an nfet gate, ~0.25 pF,
with a fast discharge when EN falls) sequences the two: S2's gate rises slowly from the fourth node
of RD while S1 still holds TG, so the diode takes up S2's gate charge, and S1 opens 30 to 56 ns after
EN (ff to ss, extracted; the datasheet's start-up section names the run), when D crosses an inverter's threshold. S2 carries no current, but its channel noise sits on the
gate unfiltered, so it is 120 um wide and a low-threshold nfet: at ff the filter node sits at 0.67 V,
where a standard nfet with its body effect is barely on and made most of the tail's 1 MHz noise.

The tail's 1 MHz output noise current by source comes from `benches/tail_noise.sp` (the tail alone
on the bench's sink, CT held at 0.6 V; `signoff sim review/tail.toml tailnoise --schematic`):

| Corner | Total (A^2/Hz) | RF | S2 | Tail device | Reference |
|---|---|---|---|---|---|
| tt | 4.88e-21 | 2.09e-21 | 0.74e-21 | 1.74e-21 | 0.29e-21 |
| ff | 7.09e-21 | 2.39e-21 | 2.44e-21 | 1.83e-21 | 0.38e-21 |
| ff, S2 a standard nfet | 3.88e-20 | 2.39e-21 | 3.41e-20 | 1.83e-21 | 0.39e-21 |

## Buffer and the divider load

The buffer (resvane_buf) is an NMOS pair with poly loads, 1 mA from a 10x mirror of the 100 uA IBUF
leg; its inputs are AC-coupled through 206 fF MIM and biased at VDD through ~21 kohm of poly, because
a pair at the tank's level (0.5-0.75 V) leaves its tail no room at 1.08 V. Its input adds ~50 fF to
each tank node. The divide-by-two (benches/lib/cml_div2.spice, a bench load on its own supply)
AC-couples its clock input and has latches without a tail for the same headroom reason.

## Phase-noise estimate

The pnoise bench's estimate (post/pnoise_ingredients.py, post/pnoise.py) is a Leeson form: white
current noise (tank 4kT/R_p, the pair's (i1 - i2)/2 at f0, the tail at 2 f0 with weight 1/pi^2)
through the loaded tank, plus FM terms k^2 S_v / (2 df^2) for the centre tap, the VCTRL pin and the
pair's common mode (design review DR16). The last takes k from the oscillating macro with both pair
devices' gates offset by +-10 mV at constant tail current (through their BSIM4 delvto, which reads k
about 3 % low against a true series source) and S from the held pair copy's `.noise`: the density
of i1 + i2 over (gm1 + gm2)^2. It is an estimate from `.noise` densities at the operating point and
from nudged transients, not a periodic noise analysis; flicker upconversion through the pair's
differential switching is not in it. The same bench prints the pushing for the datasheet: df/dI of a
current injected at the centre tap and df/dVDD of the macro's supply pin.

The estimate is taken where a PLL locks (design review DR36). At each corner the bench
(`benches/pnoise/pnoise_bench.py`, a command bench) first runs the macro at both ends of the
control range in every band code, completes the five-point curve of the codes whose ends span
2.11 to 2.17 GHz, and takes the code with the largest cover margin, as the tune bench chooses it.
In that code it finds the control voltage of 2.11, 2.14 and 2.17 GHz: a grid point within 1 MHz is
used as it is, otherwise the first guess interpolates between the bracketing grid points and at
most four secant runs refine it. The point deck (`benches/pnoise/point.sp`) then runs at each of
the three control voltages, its own f0 must lie within 2 MHz of the target, and `pn1m_est_dbc` is
the highest of the three estimates. The bench prints each point's figure (`pn_f2110_dbc` and so on,
with its code, VCTRL, f0 and swing) and the worst point's terms under the names above. Given band
and vc (`signoff sim ... --at band=1 --at vc=0.5`), it skips the search and runs that point alone,
as `make review-pn-vctrl` does. The common-mode offset is applied to the two pair devices that the
bench finds in the netlist before its first run (the nfet_01v8 instances with drain on TP and gate
on TN, and the reverse, one of each), so a layout that renumbers the extracted devices needs no
change to the deck.

A corner costs 17 ngspice runs: 14 search runs of 20 ns (eight at the ends of the four codes,
three inside the covering code, and one run per target, where up to four are allowed) and the
three point decks, each nine transients of 20 ns, one `.ac` and four `.noise`. The point decks
take about four fifths of the time. With two runs at once (`make review-pn-corners-tt J=2`,
extracted core, commit db5c69e) a corner took 196 to 235 s and 307 to 361 run-seconds at the five
locked corners, the most at ff. CI runs the bench at the five corners with three runs at once
(RESVANE_JOBS defaults to 3).
