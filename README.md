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
core's tank wiring as its leads. There is no Verilog-A model yet and no datasheet yet;
`signoff/pending` lists all that is open.

## Block diagram

```
 VDD ──┬────────────────────────────────┬───────────────────────────┐
       │ resvane_tail                   │ IBUF (100 uA bias leg)    │ resvane_buf (CML)
 IREF ─┤ lvt PMOS mirror 1:78, gate     ├──────────────────────────►│ AC-coupled NMOS pair,
 EN ───┤ filter 600k/15p, fast enable,  │                           │ poly loads, 1 mA tail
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
coil. The top is also the xschem schematic `xschem/resvane_vco.sch`, netlisted by `make`
(`tests/test_netlist.py` checks it against `circuit/resvane_vco.spice`). The layout is in `layout/`
(one script per block and the top assembly, `docs/layout.md`), benches in `benches/` (bench loads in
`benches/lib/`), their measurements in `post/`, the design plane in `design/`, review runs outside CI
in `review/` and the Makefile, notes in `docs/` (design notes, the layout, enable conditions, corners
and mismatch, the review table, design failures).

![The drawn core](docs/layout.png)

The drawn core (`docs/layout.png`, `make layout-png`): 132 x 153 um, 0.0202 mm^2 without the coil
(budget 0.03 mm^2); the coil lands on TP and TN at the top edge.

## Results

Worst over the corners each row names. **Extracted**: the drawn core extracted (capacitance only,
parallel fingers merged) with the lumped coil and its leads, from the `signoff run
signoff/resvane.toml` (its `spec/table.md`) of the CI run of `.ci/run` on a clean clone of commit
2064581 (later commits changed documents, comments and review targets only; a CI run on a clean
clone of e38ffd1, with the shared lock beside it, gave the same table). signoff labels these rows "met on the
schematic" because the coil, which the specification keeps outside the drawn core, has no layout;
the core itself is the extracted netlist. **Schematic**: the first circuit as it landed (estimated
wire loads, 1:72 tail, 18.5 um fixed MIMs), from the CI run named in that commit's README.
Corners: tt (1.2 V, 27 C), ss (1.08 V, 0 C, R/C high), ss_hot (1.08 V, 70 C, high), ss_lowrc
(1.08 V, 0 C, low), ff (1.32 V, 70 C, low). The phase noise is an **estimate** from `.noise`
densities, not a periodic noise analysis.

| Row | Limit | Extracted | Where (extracted) | Schematic | Bench |
|---|---|---|---|---|---|
| main_tt: frequency, centre code 1, VCTRL = VDD/2 | 2.11-2.17 GHz | 2.152 GHz | tt | 2.138 GHz | top |
| main: divider input swing while dividing | >= 400 mVpp | 689 mVpp | ss | 607 mVpp | top |
| startup: enable to 90 % amplitude, bands 0 and 3, VCTRL ends | <= 50 ns | 35.1 ns | ss_hot, band 3, 0.2 V | 39.1 ns | top |
| startup_mc: 10 mismatch samples | <= 50 ns | 24.2 ns | tt | 32.6 ns | top |
| startup_1v0 (stretch) | <= 50 ns at 1.0 V | 27.1 ns | ss, 1.0 V | 26.2 ns | top |
| excess_gain_tt | >= 2 | 3.53 | tt | 3.44 | gain |
| excess_gain | >= 1.5 | 1.82 | ss_hot | 1.80 | gain |
| cover: margin of the best monotone band | >= 0 MHz | +20.3 MHz | ss_hot | +11.2 MHz | tune |
| kvco: largest neighbour slope | <= 370 MHz/V | 264 MHz/V | ss_hot | 264 MHz/V | tune |
| swing: smallest tank swing | >= 600 mVpp | 1547 mVpp | ss | 1414 mVpp | tune |
| pn: phase-noise **estimate** at 1 MHz | <= -110 dBc/Hz | -116.8 dBc/Hz | tt | -116.6 dBc/Hz | pnoise |
| pn_stretch (estimate) | -115 dBc/Hz | -116.8 dBc/Hz | tt | -116.6 dBc/Hz | pnoise |
| power: the macro's own pin | <= 11 mW | 9.09 mW | tt | 8.48 mW | top |
| excess_gain, drawn core alone (`resvane_core.toml`) | >= 1.5 | 1.82 | ss_hot | - | gain |
| model: Verilog-A against transistors | within 1 % | not built | ss | - | (pending) |

Terms of the phase-noise estimate at tt, extracted (dBc/Hz): tank -131.9, pair -123.1, tail (at
2 f0) -133.1, centre-tap FM -119.2, VCTRL FM (with the bench's 1 kohm loop-filter resistor) -125.5.
The design point (2.55 nH, 185 um) and its plane are in `design/plane.txt` and `design/plane.png`
(made by `make plane`). What moved between the schematic and the drawn core, and the re-centring,
are in `docs/layout.md`; start-up and enable conditions (DR15, DR23) in `docs/enable.md`; the
crossings, mismatch, the measured spread and Kvco on nine points (DR19) in `docs/corners.md`.

![Tuning curves at the five corners](docs/tuning.png)

Tuning curves (`docs/tuning.png`, extracted, the tune bench of the same CI run, drawn by
`make plots`): each code is monotone over VCTRL at every corner, and at every corner one code spans
2.11-2.17 GHz with at least 20 MHz to spare.

## Sign-off

The project needs `signoff`, its tested sign-off command (on the machine's PATH; `signoff help`).
Only a last line `SIGNOFF PASS` is signed off. While anything stands in `signoff/pending`, a run that
fails only there ends `SIGNOFF OPEN`; any other failure ends `SIGNOFF FAIL` and fails CI.

- `signoff/resvane.toml` (kind models): every row, on the extracted core with the lumped coil;
  includes the byte copy of the locked limits `signoff/resvane.limits.toml`. It ends SIGNOFF OPEN on
  the model row alone. Its planted fault (`tests/faults/coil_strip_width.patch`, the coil's loss
  strips half as wide) is caught by the excess-gain row.
- `signoff/resvane_core.toml` (kind analog): DRC, LVS and extraction of the drawn core and the
  excess-gain row on it alone; includes the byte copy `signoff/resvane_core.limits.toml`. It ends
  **SIGNOFF PASS**. Its planted fault (`tests/faults/b1_drop_onto_b0.patch`, B1's drop drawn onto
  B0's run in the top assembly) is caught by LVS.

## Set-up

Tools: ngspice, xschem, Magic, netgen, KLayout, signoff, SKY130 in `$PDK_ROOT`, Python 3 with numpy
and pytest (`.ci/run` installs the Python packages and checks the rest). `make plane` and
`make plots` also need matplotlib (`python3 -m pip install matplotlib`); `make layout-png` needs a
Python with the klayout module (`$PYTHON_EXE` here).

    signoff sim signoff/resvane.toml top --corner tt     # run: one bench at one corner
    make check                                           # test: build, tests, both signoff runs, pending

`make` netlists the xschem top; `make layout` draws the core into `build/layout/` (Magic, ~2 s);
`make extract` extracts it and merges its parallel fingers into `build/extracted/`; `make plane`
regenerates the design plane (~30 s); `make plots` redraws `docs/tuning.png` from the last
`signoff run`; `make layout-png` redraws `docs/layout.png`. Review runs outside CI, recorded in
`docs/`: `make review-startup` (DR15), `make -j5 review-enable` (DR23), `make review-crossings`,
`make review-mismatch`, `make review-kvco9` (DR19). `benches/dev/buf_div.sp` is the development deck
of the buffer and the divider (not a sign-off bench; it loads the kit itself).

## CI time

CI (`.ci/run`) runs `make check`: the tests, the core's layout and extraction, then `signoff run`
on `signoff/resvane_core.toml` and on `signoff/resvane.toml`, whole, and prints `signoff/pending`.
Measured in the CI run of `.ci/run` on a clean clone of 2064581, 8 cores, one ngspice thread a run:
377 s in all, of which the macro's spec check took 307 s and its planted fault 8 s, the core's
configuration about 35 s (DRC 10 s, LVS 5 s, extraction 4 s, its gain bench 8 s, its fault 7 s),
and the tests 34 s (the CI run of e38ffd1 took 348 s). Seconds per run are from each run folder's
deck and log times (ngspice's own run, the post script aside). Every bench simulates the extracted
core with its fingers merged (`layout/merge_parallel.py`); without the merge one top run took 300 s.

| Bench | Runs | Simulated per run | Seconds per run (median / max) | Run-seconds (sum) |
|---|---|---|---|---|
| top | 36 (5 corners x 5 points, 10 mismatch samples, 1 at 1.0 V) | 150 ns at 2 ps steps | 42.0 / 48.3 | 1523 |
| gain | 5 (one per corner) | 12 `.ac` sweeps of 801 points | 2.4 / 2.6 | 12 |
| tune | 5 (one per corner) | 20 points x 20 ns | 104.4 / 106.1 | 515 |
| pnoise | 1 (tt) | 5 x 20 ns, one `.ac`, three `.noise` | 38.2 | 38 |
| gain, `resvane_core.toml` | 5 (one per corner) | 12 `.ac` sweeps of 801 points | 2.9 | 15 |
