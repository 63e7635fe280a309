# Enable: what sets the start-up time, and the conditions the macro starts under

Runs of the top bench (`benches/top.sp`) at band 3, VCTRL = 0.2 V, the start-up row's slowest point
on the schematic, made with `signoff sim` through the Makefile's review targets (outside CI):
`make review-startup` (design review DR15) and `make -j5 review-enable` (DR23). t90 is timed from
the (last) enable edge to 90 % of the settled tank amplitude; i90 from the same edge to 90 % of the
tail's settled current (its 1 ns running mean, read where the current leaves the centre tap into
the coil; `post/top.py`). Figures marked *schematic* come from the circuit netlists with the
estimated wire loads; *extracted* from the drawn core (capacitance only) with the lumped coil.

## What sets t90 (DR15)

`make review-startup` (schematic, before drawing): the kick is 1 uA for 1 ns, 10 ns after the
enable edge; 0 and 10 are multiples of it.

| Corner | t90, no kick | t90, the kick | t90, ten times the kick | i90 (the kick) | 10x kick gains |
|---|---|---|---|---|---|
| tt | 30.24 ns | 30.18 ns | 30.19 ns | 30.24 ns | -0.02 ns |
| ss_hot | 40.91 ns | 39.33 ns | 39.33 ns | 32.72 ns | 0.00 ns |
| ff | 18.65 ns | 17.19 ns | 16.35 ns | 16.14 ns | 0.84 ns |

At tt and ss_hot t90 does not move with the kick's size: it is the tail's enable ramp (i90) plus
the last few growth time constants, and the row does not rest on rounding. At ff the tail is up
sooner (i90 16 ns) and the tank grows from the kick: ten times the kick gains ln 10 growth times,
0.84 ns, within the ~1 ns the review allows. The kick stays 10 ns after the edge: it fires before
the tail reaches 90 % at every corner, so it seeds the growth rather than arriving after rounding
has grown past it.

Re-run on the **extracted** core (the final circuit: 1:78 tail, 16.75 um fixed MIMs, the coil's
leads), `make review-startup` (the `signoff sim` runs under build/review/startup/):

| Corner | t90, no kick | t90, the kick | t90, ten times the kick | i90 (the kick) | 10x kick gains |
|---|---|---|---|---|---|
| tt | 24.95 ns | 24.94 ns | 24.99 ns | 27.67 ns | -0.05 ns |
| ss_hot | 37.39 ns | 35.06 ns | 33.31 ns | 32.61 ns | **1.75 ns** |
| ff | 15.78 ns | 15.78 ns | 15.78 ns | 18.08 ns | 0.00 ns |

- **tt:** the tail's ramp sets t90; the seed does not matter.
- **ff:** t90 does not move with the kick at all: the extracted core is not exactly symmetric (TP and
  TN differ by under 1 fF in the tank block, more in the couplings), so the common-mode step at
  enable leaves a differential seed of its own, far larger than the kick's ~27 uV, and the tank is
  already growing when the kick fires. That seed is the layout's, a property of the drawn core, not
  of rounding; the bench's only asymmetry is still the kick.
- **ss_hot: not within the review's ~1 ns.** The larger tail (1:78) lets the tank grow while the
  tail is still ramping, so t90 there is partly growth from the seed: ten times the kick gains
  1.75 ns (ln 10 growth times of ~0.76 ns). The row does not rest on rounding: with no kick at all
  (the layout's own seed alone) t90 is 37.4 ns, 12.6 ns under the limit. Tried, `signoff sim` at
  ss_hot with the bench's `tkick`: the kick 5 ns after the edge, while the tail is still low, decays
  before growth starts (t90 37.5 ns with the kick, 38.4 ns with ten times it: no seed); 15 ns after
  the edge, ten times the kick still gains 1.6 ns (34.2 against 32.6 ns). The other remedy the
  review names, the tail up sooner, would not lower it: a start limited by growth rather than by the
  tail's ramp gains ln 10 growth times for ten times the seed by definition, so bringing the tail up
  sooner makes t90 seed-dependent at every corner. What would lower it is faster growth at ss_hot
  (more excess gain there), which this stage did not add beyond the 1:78 tail. It stands in
  `signoff/pending` (startup_seed_ss_hot) with its figure.

With the supply network drawn and its leads in the macro's top (`make review-startup` again,
extracted; this stage's runs under build/review/startup/):

| Corner | t90, no kick | t90, the kick | t90, ten times the kick | i90 (the kick) | 10x kick gains |
|---|---|---|---|---|---|
| tt | 25.01 ns | 24.99 ns | 25.03 ns | 27.53 ns | -0.05 ns |
| ss_hot | 37.57 ns | 35.40 ns | 33.59 ns | 32.91 ns | **1.81 ns** |
| ff | 15.78 ns | 15.78 ns | 15.78 ns | 18.10 ns | 0.00 ns |

The leads cost 0.3 ns at ss_hot and nothing measurable elsewhere.

With the bank's inner-node pull-downs and the tail's slow handover (extracted, `make
review-startup` on merge fc59909):

| Corner | t90, no kick | t90, the kick | t90, ten times the kick | i90 (the kick) | 10x kick gains |
|---|---|---|---|---|---|
| tt | 24.31 ns | 24.22 ns | 24.20 ns | 25.46 ns | 0.02 ns |
| ss_hot | 33.80 ns | 30.64 ns | 28.58 ns | 28.70 ns | **2.06 ns** |
| ff | 17.07 ns | 17.07 ns | 17.07 ns | 19.98 ns | 0.00 ns |

The finding at ss_hot stands: ten times the kick gains 2.06 ns, and with no kick t90 is 33.8 ns,
16.2 ns under the limit.

## Enable conditions (DR23)

The tail's gate is filtered (646 kohm into ~15 pF, tau ~10 us). The circuit now re-ties the filter
node F to the reference diode through a transmission gate while EN is low (S3 in
`circuit/resvane_tail.spice`), so a reference that rose while the macro was disabled charges the
filter within a few hundred ns, not ~40 us. The sink's 100 uA still has to move ~15 pF by up to
0.8 V, so the reference must lead EN.

`make -j5 review-enable` (schematic). Three cases, every corner, band 3, VCTRL = 0.2 V:

| Corner | normal start (reference on at t = 0) | reference rising with EN | EN low for 1 us, then high | reference leading EN by 200 ns | by 300 ns | by 400 ns |
|---|---|---|---|---|---|---|
| tt | 30.18 ns, 2033 mVpp | no settled start: 570 mVpp, tail at 2.7 mW | 30.17 ns, 2033 mVpp | 30.27 ns, 2002 mVpp | 30.18 ns, 2030 mVpp | 30.18 ns, 2032 mVpp |
| ss | 28.5 ns, 1381 mVpp | no oscillation (0.02 mVpp) | 26.90 ns, 1382 mVpp | 28.12 ns, 1363 mVpp | 28.49 ns, 1381 mVpp | 28.51 ns, 1381 mVpp |
| ss_hot | 39.33 ns, 1024 mVpp | no oscillation (0.03 mVpp) | 39.28 ns, 1025 mVpp | 39.04 ns, 986 mVpp | 39.32 ns, 1022 mVpp | 39.33 ns, 1024 mVpp |
| ss_lowrc | 21.7 ns, 2458 mVpp | no oscillation (5.5 mVpp) | 21.27 ns, 2459 mVpp | 21.64 ns, 2444 mVpp | 21.72 ns, 2458 mVpp | 21.72 ns, 2458 mVpp |
| ff | 17.19 ns, 2488 mVpp | 18.55 ns to a lower amplitude, 1768 mVpp (6.2 of 10.7 mW) | 15.93 ns, 2488 mVpp | 17.06 ns, 2465 mVpp | 17.18 ns, 2486 mVpp | 17.19 ns, 2488 mVpp |

(The normal-start column is the same run as the DR15 table's kick column at tt, ss_hot and ff; at
ss and ss_lowrc it is the 400 ns-lead run, equal to it within the figures' last digit.)

- **Reference rising together with EN:** the macro does not start within 50 ns; at the slow
  corners it does not oscillate at all within 145 ns. It is not a supported condition.
- **EN low for 1 us, then high again:** the macro starts within 50 ns at every corner (slowest
  39.3 ns at ss_hot), to its normal amplitude.
- **Least time from reference to enable: 300 ns.** With the reference on for 300 ns before EN
  rises, every corner starts within 50 ns to within 0.3 % of its normal amplitude. At 200 ns it
  still starts within 50 ns, but F has not settled: the amplitude is up to 3.7 % low (ss_hot) and
  the tail's current ~3 % low, recovering only through the 646 kohm (tau ~10 us).

The least lead re-run on the **extracted** core (`make -j5 review-enable-lead`, the reference rising
300 ns before EN), against the normal start of the sign-off run's startup row (band 3, VCTRL 0.2 V):

| Corner | reference leading EN by 300 ns | normal start (`signoff run`) |
|---|---|---|
| tt | 24.82 ns, 2129 mVpp | 24.94 ns, 2133 mVpp |
| ss | 29.58 ns, 1518 mVpp | 29.55 ns, 1519 mVpp |
| ss_hot | 35.01 ns, 1128 mVpp | 35.06 ns, 1134 mVpp |
| ss_lowrc | 22.25 ns, 2507 mVpp | 22.26 ns, 2508 mVpp |
| ff | 15.70 ns, 2551 mVpp | 15.78 ns, 2555 mVpp |

With 300 ns of reference before EN every corner starts within 50 ns, to within 0.5 % of its
normal amplitude. With the low-threshold filter switch S2 the ss_hot case reads 36.34 ns and
1116 mVpp, against 36.41 ns and 1121 mVpp for the normal start (extracted, `make
review-enable-lead-ss_hot` and `signoff sim ... top --corner ss_hot --at band=0,3 --at vc=0,1`). The other cases (the reference rising with EN, EN low for 1 us) were run on the
schematic only (the table above).

## Start-up after a power-up

A PLL powers the macro up with its supply: VDD, the reference current and the band-bit levels rise
together from zero, and EN follows at least 300 ns after the ramp's end. The top bench does this
when `tramp` is positive (10 ns and 1 us in the runs here). t90 is then timed against the steady
amplitude, that of a run started at the DC operating point with EN already high, and it is the time
from which the envelope stays at or above 90 % of it, so a dip after the first crossing counts
(`t90_pu_ns`, `post/top.py`). The sign-off row startup_powerup runs every corner with the band bits
through minimum standard-cell buffers (sky130_fd_sc_hd__buf_1) and the cascoded reference sink; its
figures are in the datasheet. `make -j5 review-powerup J=1` runs the same points with the bench's
1 kohm bit drive and simple mirror sink (extracted, the circuits of merge fc59909), t90 after the
10 ns / the 1 us ramp, in ns:

| Corner | code 0, VCTRL 0.2 V | code 0, VCTRL VDD - 0.2 V | code 3, VCTRL 0.2 V | code 3, VCTRL VDD - 0.2 V | end of run (% of steady) |
|---|---|---|---|---|---|
| tt | 24.1 / 24.1 | 23.9 / 23.9 | 25.0 / 24.9 | 24.7 / 24.7 | 98.1 |
| ss | 22.7 / 22.7 | 20.9 / 20.9 | 26.0 / 26.0 | 23.9 / 23.9 | 97.3 |
| ss_hot | 26.4 / 26.4 | 23.7 / 23.7 | 31.4 / 31.2 | 27.8 / 27.7 | 96.3 |
| ss_lowrc | 19.0 / 18.9 | 18.1 / 18.1 | 20.4 / 20.4 | 19.0 / 19.0 | 98.1 |
| ff | 17.5 / 17.5 | 16.9 / 17.0 | 17.8 / 17.7 | 17.9 / 17.9 | 98.9 |

Two parts of the circuit keep this start within the limit. At enable the tank's common mode steps up by ~0.7 V, and through the
bank's MIMs it would lift an on bit's inner nodes ~0.45 V above VSS and starve its switch at the
slow, cold corners; the pull-downs on the inner nodes (`circuit/resvane_bank.spice`) hold them to
0.121 V at most at ss (code 3, VCTRL 0.2 V, 10 ns ramp; extracted, the inner nodes read in a copy
of the top bench's deck that writes them out, commit 41c814b). The tail gate is handed from the fast path S1 to the filter switch S2 30 to 56 ns after EN
(ff to ss, the datasheet's start-up section);
S2's gate rises slowly from the fourth node of the delay resistor while S1 still holds the tail
gate, so the handover moves the envelope by under 1 %. The last 1 to 4 % of the amplitude
(end of run above) comes in over microseconds: S2's gate charge leaves the filter node a few mV
above the bias, and RF (646 kohm) into CF (15 pF) takes it back with tau ~10 us.
