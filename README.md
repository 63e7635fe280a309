# Resvane

Resvane is a 1.2 V differential LC voltage-controlled oscillator macro on SKY130 for the line-rate
PLL of a serial optical-link transceiver: carrier 2.11 to 2.17 GHz, an estimated phase noise of at
most -110 dBc/Hz at 1 MHz offset, at most 11 mW. An NMOS cross-coupled core (nfet_01v8) is fed at the
centre tap of the tank coil by a PMOS tail mirrored from the PLL's 100 uA reference; a pfet_01v8
varactor pair and a two-bit switched MIM bank tune it, and a CML buffer drives the PLL's
divide-by-two. The coil inductance and the pair width come from the design plane of excess gain
against tuning range (`design/`).

The core is drawn (a Magic Tcl script over the kit's device generators), clean in DRC and LVS, and
every bench simulates it extracted (capacitance only) with the lumped coil, whose model carries the
core's tank wiring as its leads. VDD and VSS are drawn as a power network for their current, and the
network's resistance, which capacitance-only extraction cannot see, sits in the macro's top as
supply leads of kit metal and via resistors. A Verilog-A model of the macro (`model/`, compiled by OpenVAF) is
fitted to transistor runs of the extracted core at every corner, for the PLL team's loop
simulations. **The datasheet is [`docs/datasheet.md`](docs/datasheet.md)**: pins and levels, the
curves, the figure of merit, Kvco per band, pushing, device voltages, enable and disable, the IREF
pin, and how to use the model. `signoff/pending` lists all that is open.

Beside the VCO, `resvane_div2` is the PLL's first divider: a drawn CML divide-by-two with I and Q
outputs at half the carrier, on its own supply, with an enable that presets it and an IREF pin
that leaves a cascoded source its room (`circuit/resvane_div2.spice`, `layout/div2.tcl`, its bench
`benches/div2.sp` and its own configuration `signoff/resvane_div2.toml`; its section of the
datasheet). The VCO's benches still load the buffer with the bench load `benches/lib/cml_div2.spice`.

## Block diagram

```
 VDD ──┬────────────────────────────────┬───────────────────────────┐
       │ resvane_tail                   │ IBUF (100 uA bias leg)    │ resvane_buf (CML)
 IREF ─┤ lvt PMOS mirror 1:78, gate     ├──────────────────────────►│ AC-coupled NMOS pair,
 EN ───┤ filter 646k/15p, fast enable,  │                           │ poly loads, 1 mA tail
       │ filter re-tied while disabled  │                           │
       └──────────────┬─────────────────┘                           │
                      │ CT (centre tap, 6.7 mA at tt)               ├──► OUTP/OUTN ──► CML ÷2
            resvane_ind: 2.55 nH, Q = 8 (res_generic_m5 loss),      │   (bench load, own supply)
            with the core's tank wiring as its leads                │
               ┌──────┴──────┐                                      │
              TP             TN ────────────────────────────────────┘
               ├── resvane_var:  2 x 60 pfet_01v8 5/0.5, gate on tank, n-well on VCTRL, S/D on VSS
               ├── resvane_bank: 2-bit cap_mim_m3_1 – nfet switch – cap_mim_m3_1, fixed MIM pair
               └── resvane_pair: cross-coupled nfet_01v8 2 x 185/0.15 ── VSS
```

Blocks, one `.subckt` a file in `circuit/`: resvane_pair, resvane_tail, resvane_var, resvane_bank,
resvane_buf, resvane_ind; resvane_core ties the first five (the drawn core), resvane_vco adds the
coil and the supply leads. The top is also the xschem schematic `xschem/resvane_vco.sch`, netlisted by `make`
(`tests/test_netlist.py` checks it against `circuit/resvane_vco.spice`). The layout is in `layout/`
(one script per block and the top assembly, `docs/layout.md`), benches in `benches/` (bench loads in
`benches/lib/`), their measurements in `post/`, the design plane in `design/`, review runs outside CI
in `review/` and the Makefile, the Verilog-A model and its fit in `model/` (its comparison bench in
`benches/model/`, an example loop in `benches/model_loop.sp`), notes in `docs/` (the datasheet,
design notes, the layout, enable conditions, corners and mismatch, the review table, design
failures).

![The drawn core](docs/layout.png)

The drawn core (`docs/layout.png`, `make layout-png`): 132 x 153 um, 0.0202 mm^2 without the coil
(budget 0.03 mm^2); the coil lands on TP and TN at the top edge.

## Results

The same table as the datasheet's ([`docs/datasheet.md`](docs/datasheet.md), which also gives every
corner's figures at the design centre). Worst over the corners each row names, from the CI run of
`.ci/run` on a clean clone of commit b88bb43 (`spec/table.md` of `signoff run
signoff/resvane.toml`; the core's configuration ended SIGNOFF PASS, the macro's SIGNOFF OPEN on one
planted fault listed in `signoff/pending` with every row met, the divider's SIGNOFF OPEN on the one
row listed there). **Extracted**: the drawn core
extracted (capacitance only, parallel fingers merged) with the lumped coil and its leads, and the
supply leads of the drawn supply network in the macro's top; signoff
labels these rows "met on the schematic" because the coil, which the specification keeps outside
the drawn core, has no layout. **Model**: the Verilog-A model against those transistor runs.
Corners: tt (1.2 V, 27 C), ss (1.08 V, 0 C, R/C high), ss_hot (1.08 V, 70 C, high), ss_lowrc
(1.08 V, 0 C, low), ff (1.32 V, 70 C, low). The phase noise is an **estimate** from `.noise`
densities, not a periodic noise analysis. The first circuit's schematic figures are in the README
of the commit that landed it.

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
| cover: margin of the best monotone code over 2.11-2.17 GHz, with the bench's sink (92.4 uA at ss_lowrc; a full 100 uA leaves less, datasheet's tuning section) | >= 0 MHz | +20.0 MHz | ss_lowrc | extracted | tune |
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

The divide-by-two (`signoff/resvane_div2.toml`, the project's own rows on the extracted divider,
same CI run; its section of the datasheet gives every corner):

| Row | Limit | Figure | Where | From | Bench |
|---|---|---|---|---|---|
| divides at 1.5 and at 3.0 GHz in | every corner | both | every corner | extracted | div2 |
| I and Q swing into the next stage's input | >= 300 mVpp | 542 mVpp | ss_lowrc | extracted | div2 |
| quadrature error at 2.14 GHz in | <= 2 deg at tt | 0.74 deg | tt | extracted | div2 |
| quadrature error, 10 fixed-seed mismatch samples | <= 3 deg | **4.63 deg, missed** (`signoff/pending`) | tt, sample 2 | extracted | div2 |
| EN to dividing | <= 5 ns | 4.20 ns | ss_lowrc | extracted | div2 |
| VDDD current | <= 2.0 mA at tt | 1.50 mA | tt | extracted | div2 |
| largest device voltage | <= 1.8 V | 1.33 V | ff | extracted | div2 |

Terms of the phase-noise estimate at tt's worst carrier point (2.17 GHz, code 1), extracted
(dBc/Hz): tank -132.0, pair -122.9, tail (at 2 f0) -132.2, centre-tap FM -120.6, VCTRL FM (with the
bench's 1 kohm loop-filter resistor) -126.1, the pair's common-mode FM -129.1. The pnoise bench
finds each corner's covering code and the VCTRL of 2.11, 2.14 and 2.17 GHz; the datasheet gives
every corner's three points. startup_mc's samples are drawn over the extracted netlist, so a new
layout draws a new set: this run's slowest is sample 7 (24.8 ns). The
supply network, its current-density table and the leads' shift are in `docs/layout.md`. The design point (2.55 nH, 185 um) and its plane are in
`design/plane.txt` and `design/plane.png` (made by `make plane`). What moved between the schematic
and the drawn core, and the re-centring, are in `docs/layout.md`; start-up and enable conditions
(DR15, DR23) and after a power-up in `docs/enable.md`; the crossings, mismatch, the measured spread and Kvco on nine
points (DR19) in `docs/corners.md`.

![Tuning curves at the five corners](docs/tuning.png)

Tuning curves (`docs/tuning.png`, extracted, the tune bench of the same CI run, drawn by
`make plots`): each code is monotone over VCTRL at every corner, and at every corner one code spans
2.11-2.17 GHz with at least 20.0 MHz to spare (with the bench's reference sink).

## Sign-off

The project needs `signoff`, its tested sign-off command (on the machine's PATH; `signoff help`).
Only a last line `SIGNOFF PASS` is signed off. While anything stands in `signoff/pending`, a run that
fails only there ends `SIGNOFF OPEN`; any other failure ends `SIGNOFF FAIL` and fails CI.

- `signoff/resvane.toml` (kind models): every row, on the extracted core with the lumped coil and
  the supply leads (a stretch row, `supply_drop`, prints the leads' drop at ss_hot), and
  the model row, on the Verilog-A model against transistor runs at the same corner (the `model`
  command bench); includes the byte copy of the locked limits `signoff/resvane.limits.toml`. Its
  project rows add the start-up after a power-up (`startup_powerup`: every corner, codes 0 and 3 at
  both VCTRL ends, 10 ns and 1 us supply ramps, the band bits through minimum standard-cell
  buffers, the cascoded reference sink) and the largest device voltage. Every row is met; it ends
  **SIGNOFF OPEN** on one planted fault. Its planted faults: `tests/faults/coil_strip_width.patch`
  (the coil's loss strips half as wide), caught by the excess-gain row;
  `tests/faults/model_bits_on_vctrl.patch` (the core's band-bit places carrying VCTRL in the macro's
  top, with the coil's loss strips drawn twice as long), which moves the model row to 0.894 % at ss
  and is no longer caught (listed in `signoff/pending`). No single slip in the parts simulated as
  written (the macro's top and the coil) was found that moves the model's figure past 1 %: the
  tries are in `docs/failures.md`.
- `signoff/resvane_core.toml` (kind analog): DRC, LVS and extraction of the drawn core and the
  excess-gain row on it alone; includes the byte copy `signoff/resvane_core.limits.toml`. It ends
  **SIGNOFF PASS**. Its planted fault (`tests/faults/b1_drop_onto_b0.patch`, B1's drop drawn onto
  B0's run in the top assembly) is caught by LVS.

## Set-up

Tools: ngspice, OpenVAF, xschem, Magic, netgen, KLayout, signoff, SKY130 in `$PDK_ROOT`, Python 3
with numpy and pytest (`.ci/run` installs the Python packages and checks the rest). Where pip
refuses to install into `python3` because the distribution manages it, `.ci/run` installs numpy and
pytest into a virtual environment in `build/venv` (adding the distribution's venv package with apt
if it is missing) and puts that environment first on PATH for the rest of the run. `make plane`,
`make plots` and `make model-loop` also need matplotlib (`python3 -m pip install matplotlib`);
`make layout-png` needs a Python with the klayout module (`$PYTHON_EXE` here).

    signoff sim signoff/resvane.toml top --corner tt     # run: one bench at one corner
    make check                                           # test: build, tests, both signoff runs, pending

These were run on a clean clone of commit 2949232 with PATH=/usr/local/bin:/usr/bin:/bin and an
empty HOME, as `bash .ci/run`: pip refused the distribution's `python3`, `.ci/run` made
`build/venv`, and `make check` passed with both configurations ending SIGNOFF PASS (CI time, below).

`make` netlists the xschem top and compiles the Verilog-A model (`build/model/resvane_vco.osdi`);
`make layout` draws the core into `build/layout/` (Magic, ~2 s); `make extract` extracts it and
merges its parallel fingers into `build/extracted/`; `make plane` regenerates the design plane
(~30 s); `make plots RUN=...` redraws the datasheet's curves (`docs/tuning.png`, `startup.png`,
`budget.png`) from a `signoff run` folder and prints its tables; `make model-cards RUN=...` writes
the model's fitted cards (`model/cards/`) from the same run; `make model-loop` runs the model's
example loop and draws `docs/model_loop.png`; `make layout-png` redraws `docs/layout.png`; `make supply-cuts`
counts the supply network's via cuts in the drawn core. Review runs outside CI, recorded in
`docs/`: `make review-startup` (DR15), `make review-supply` (DR25, the highest supply current), `make -j5 review-enable`
(DR23), `make -j5 review-powerup J=1` (start-up after a supply ramp with the bench's bit drive and
sink), `make review-startup-1v0` (the stretch start-up at the start-up row's four points), `make review-crossings`, `make review-mismatch`, `make review-kvco9` (DR19),
`make -j3 review-disable` (DR21), `make -j2 review-iref-sink J=1` (DR24), `make review-pn-vctrl`,
`make review-pn-corners` and `make review-pn-crossings` (one corner a call with J runs at once,
for example `make review-pn-crossings-x_ff_1v32_cold J=2`). `benches/dev/buf_div.sp` is the development deck
of the buffer and the divider (not a sign-off bench; it loads the kit itself).

## CI time

CI (`.ci/run`) runs `make check`: the build (the xschem netlists and the Verilog-A model), the
tests, the core's and the divider's layout and extraction, then `signoff run` on
`signoff/resvane_core.toml`, `signoff/resvane.toml` and `signoff/resvane_div2.toml`, whole, and
prints `signoff/pending`. Measured in the run of `.ci/run` on a clean clone of commit b88bb43, 8
cores, one ngspice thread a run, nothing else running, with an empty HOME and a copy of the shared
folder beside the clone, in the machine's own environment (pip installed numpy and pytest into its
`python3`): **1010 s** in all (16 min 50 s). The tests took 154 s (354 passed), the core's
configuration about 45 s, the macro's spec check 676 s and its two planted faults 84 s, the
divider's configuration about 60 s (its spec check 32 s, its planted fault 19 s). Seconds per run
are from each run folder's file times (for the pnoise and model benches, their command's:
transistor runs, at most three or two ngspice runs at once).

The benches step at 4 ps since commit 79ed562, but for the power-up runs, which let ngspice choose
steps of up to 20 ps (t90 within 0.1 ns and the amplitude within 0.2 % of 4 ps steps; they print no
frequency). The CI run of commit 8de0fc5 (2 ps, the pnoise bench at five corners) took 3086 s, and
that of commit 84c8c12 (4 ps, a top run's median 56.9 s against 35.2 s here) 1232 s. Every bench simulates
the extracted core with its fingers merged (`layout/merge_parallel.py`).

| Bench | Runs | Simulated per run | Seconds per run (median / max) | Run-seconds (sum) |
|---|---|---|---|---|
| top | 36 (5 corners x 5 points, 10 mismatch samples, 1 at 1.0 V) | 150 ns at 4 ps steps | 35.2 / 41.7 | 1270 |
| top, power-up (row startup_powerup) | 40 (5 corners x 4 points x 2 ramps) | the steady reference, 150 ns, then the power-up, 455 ns (10 ns ramp) or 1445 ns (1 us ramp), at steps of up to 20 ps | 48.0 / 77.2 | 1762 |
| gain | 5 (one per corner) | 12 `.ac` sweeps of 801 points | 3.6 / 4.1 | 17 |
| tune | 5 (one per corner) | 20 points x 20 ns | 104.8 / 106.9 | 511 |
| pnoise | 5 (one per corner) | a search of about 14 runs x 20 ns, then 3 points of 9 x 20 ns, one `.ac` and three `.noise` each | 168.0 / 169.9 | 770 |
| model | 5 (one per corner) | 36 transistor points x 20 ns, then 36 model points x 20 ns | 166.5 / 175.0 | 782 |
| div2, `resvane_div2.toml` | 15 (5 corners, 10 mismatch samples at tt) | 30 ns at 1.5, 3.0 and 2.14 GHz each, at 2 ps steps | 14.5 / 17.7 | 218 |