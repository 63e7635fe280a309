# Resvane

Resvane is a 1.2 V differential LC voltage-controlled oscillator macro on SKY130 for the line-rate
PLL of a serial optical-link transceiver: carrier 2.11 to 2.17 GHz, an estimated phase noise of at
most -110 dBc/Hz at 1 MHz offset, at most 11 mW. An NMOS cross-coupled core (nfet_01v8) is fed at the
centre tap of the tank coil by a PMOS tail mirrored from the PLL's 100 uA reference; a pfet_01v8
varactor pair and a two-bit switched MIM bank tune it, and a CML buffer drives the PLL's
divide-by-two. The coil inductance and the pair width come from the design plane of excess gain
against tuning range (`design/`).

This is the first complete circuit: every block on transistors and kit devices, simulated as
schematics. The core is not drawn yet, there is no Verilog-A model yet, and no planted faults yet;
`signoff/pending` lists all that is open.

## Block diagram

```
 VDD ──┬────────────────────────────────┬───────────────────────────┐
       │ resvane_tail                   │ IBUF (100 uA bias leg)    │ resvane_buf (CML)
 IREF ─┤ lvt PMOS mirror 1:72, gate     ├──────────────────────────►│ AC-coupled NMOS pair,
 EN ───┤ filter 600k/15p, fast enable   │                           │ poly loads, 1 mA tail
       └──────────────┬─────────────────┘                           │
                      │ CT (centre tap, 5.9 mA at tt)               ├──► OUTP/OUTN ──► CML ÷2
            resvane_ind: 2.55 nH, Q = 8 (res_generic_m5 loss)       │   (bench load, own supply)
               ┌──────┴──────┐                                      │
              TP             TN ────────────────────────────────────┘
               ├── resvane_var:  2 x 60 pfet_01v8 5/0.5, gate on tank, n-well on VCTRL, S/D on VSS
               ├── resvane_bank: 2-bit cap_mim_m3_1 – nfet switch – cap_mim_m3_1, fixed MIM pair
               └── resvane_pair: cross-coupled nfet_01v8 2 x 185/0.15 ── VSS
```

Blocks, one `.subckt` a file in `circuit/`: resvane_pair, resvane_tail, resvane_var, resvane_bank,
resvane_buf, resvane_ind; resvane_core ties the first five with estimated wire loads, resvane_vco adds
the coil. The top is also the xschem schematic `xschem/resvane_vco.sch`, netlisted by `make`
(`tests/test_netlist.py` checks it against `circuit/resvane_vco.spice`). Benches are in `benches/`
(bench loads in `benches/lib/`), their measurements in `post/`, the design plane in `design/`, notes in
`docs/` (design notes, the review table, design failures).

## Results

All figures are from the **schematic** (nothing is extracted yet), worst over the corners each row
names, from the `signoff run signoff/resvane.toml` (its `spec/table.md`) of a CI run of `.ci/run` on
a clean clone of the commit just before the one that wrote these figures in (that commit changed
documents only). Corners: tt (1.2 V,
27 C), ss (1.08 V, 0 C, R/C high), ss_hot (1.08 V, 70 C, high), ss_lowrc (1.08 V, 0 C, low), ff
(1.32 V, 70 C, low). The phase noise is an **estimate** from `.noise` densities, not a periodic noise
analysis.

| Row | Limit | Figure (schematic) | Where | Bench |
|---|---|---|---|---|
| main_tt: frequency, centre code 1, VCTRL = VDD/2 | 2.11-2.17 GHz | 2.138 GHz | tt | top |
| main: divider input swing while dividing | >= 400 mVpp | 607 mVpp | ss_lowrc | top |
| startup: enable to 90 % amplitude, bands 0 and 3, VCTRL ends | <= 50 ns | 39.1 ns | ss_hot, band 3, 0.2 V | top |
| startup_mc: 10 mismatch samples | <= 50 ns | 32.6 ns | tt | top |
| startup_1v0 (stretch) | <= 50 ns at 1.0 V | 26.2 ns | ss, 1.0 V | top |
| excess_gain_tt | >= 2 | 3.44 | tt | gain |
| excess_gain | >= 1.5 | 1.80 | ss_hot | gain |
| cover: margin of the best monotone band | >= 0 MHz | +11.2 MHz | ss_lowrc | tune |
| kvco: largest neighbour slope | <= 370 MHz/V | 264 MHz/V | ss_hot | tune |
| swing: smallest tank swing | >= 600 mVpp | 1414 mVpp | ss | tune |
| pn: phase-noise **estimate** at 1 MHz | <= -110 dBc/Hz | -116.6 dBc/Hz | tt | pnoise |
| pn_stretch (estimate) | -115 dBc/Hz | -116.6 dBc/Hz | tt | pnoise |
| power: the macro's own pin | <= 11 mW | 8.48 mW | tt | top |
| model: Verilog-A against transistors | within 1 % | not built | ss | (pending) |

Terms of the phase-noise estimate at tt (dBc/Hz): tank -131.8, pair -123.1, tail (at 2 f0) -133.3,
centre-tap FM -118.7, VCTRL FM (with the bench's 1 kohm loop-filter resistor) -125.4. The specification
judges startup, swing, cover, kvco and pn on the extracted core; until it is drawn they stand in
`signoff/pending` as schematic figures. The design point (2.55 nH, 185 um) and its plane are in
`design/plane.txt` and `design/plane.png` (made by `make plane`).

![Tuning curves at the five corners](docs/tuning.png)

Tuning curves (`docs/tuning.png`, schematic, the tune bench of the same CI run, drawn by
`make plots`): each code is monotone over VCTRL at every corner, and at every corner one code spans
2.11-2.17 GHz.

## Sign-off

The project needs `signoff`, its tested sign-off command (on the machine's PATH; `signoff help`).
Only a last line `SIGNOFF PASS` is signed off. While anything stands in `signoff/pending`, a run that
fails only there ends `SIGNOFF OPEN`; any other failure ends `SIGNOFF FAIL` and fails CI.
`signoff/resvane.limits.toml` is a byte copy of the locked limits, included by `signoff/resvane.toml`.

## Set-up

Tools: ngspice, xschem, signoff, SKY130 in `$PDK_ROOT`, Python 3 with numpy and pytest
(`.ci/run` installs the Python packages and checks the rest).

    signoff sim signoff/resvane.toml top --corner tt     # run: one bench at one corner
    make check                                           # test: build, tests, signoff run, pending

`make` netlists the xschem top; `make plane` regenerates the design plane (~30 s); `make plots`
redraws `docs/tuning.png` from the last `signoff run`. `benches/dev/buf_div.sp` is the development deck
of the buffer and the divider (not a sign-off bench; it loads the kit itself).

## CI time

CI (`.ci/run`) runs `make check`: the tests, then `signoff run signoff/resvane.toml` whole.
Measured in a CI run of `.ci/run` on a clean clone, 8 cores, one ngspice thread a run: 248 s in all,
of which the spec check took 214 s and the tests 29 s. Seconds per run are from each run folder's
deck and log times (ngspice's own run, the post script aside).

| Bench | Runs | Simulated per run | Seconds per run (median / max) | Run-seconds (sum) |
|---|---|---|---|---|
| top | 36 (5 corners x 5 points, 10 mismatch samples, 1 at 1.0 V) | 150 ns at 2 ps steps | 28.1 / 37.4 | 1034 |
| gain | 5 (one per corner) | 12 `.ac` sweeps of 801 points | 1.5 / 1.8 | 8 |
| tune | 5 (one per corner) | 20 points x 20 ns | 75.6 / 78.0 | 378 |
| pnoise | 1 (tt) | 5 x 20 ns, one `.ac`, three `.noise` | 32.5 | 33 |
