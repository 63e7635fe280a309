# Review table: the design review's findings and what shows each handled

One row per finding of the design review of the plan (DR1 to DR14). "Run" names a bench run
(`signoff sim signoff/resvane.toml BENCH --corner C`, or the whole `signoff run signoff/resvane.toml`
that CI makes); "test" names a test under `tests/` that `make check` runs. Figures are from the
schematic; nothing is extracted yet (the core is not drawn).

| ID | Finding, in short | What the project does | Test or run that shows it | State |
|---|---|---|---|---|
| DR1 | Tail noise moves the centre tap and the varactor turns it into FM; a bias resistor adds more; a Leeson sum of current densities sees neither | The estimate adds Σ(∂f/∂V)²·S_v for the centre tap and for VCTRL; the pnoise bench measures ∂f/∂V itself (nudged transients) and the noise there (.noise). The varactor has no bias resistor (gate on the tank). The tail gate is filtered (600 kohm, 15 pF) with a fast enable path, which took the centre-tap term from -104 to -118 dBc/Hz | run: pnoise at tt (`pn_fm_ct_dbc`, `pn_fm_vctrl_dbc`, `pn1m_est_dbc`); tests: `test_post_pnoise_ingredients.py`, `test_post_pnoise.py` | handled on the schematic; extracted re-run with the drawn core |
| DR2 | t90 against the run's own final amplitude passes a tank that never starts or is still growing | t90 is printed only when the envelope is within ±2 % over the last 30 ns and above a 200 mVpp floor | tests: `test_post_top.py::test_decaying_ring_gives_no_t90`, `::test_growing_ramp_gives_no_t90`, `::test_held_off_tail_gives_nothing_but_the_noise_swing`, `::test_settled_under_the_floor_gives_no_t90` | handled |
| DR3 | The varactor's C-V window rides on the tank level: short at ss cold, folding at ff hot; a folded band passes a best-band coverage | The connection was chosen from large-signal f(VCTRL) (tune bench) at every corner: source, drain and n-well on VCTRL folded at ff; n-well on VCTRL with source and drain on VSS does not (docs/design-notes.md). cover_mhz is negative for a band that folds | run: tune at all five corners (in `signoff run`); tests: `test_post_tune.py::test_folded_band_cannot_cover`, `::test_small_reversal_counts_as_fold` | handled on the schematic |
| DR4 | The buffer's output level leaves the divider's clock pair no V_DS at 1.08 V; div_in reads 400 mVpp while the divider stalls | The divider is AC-coupled at its clock input and its latches have no tail; div_in_mvpp is printed only while divout runs at fosc/2 within 1 % | run: top at every corner (row main); tests: `test_post_top.py::test_div_in_only_while_dividing_by_two` | handled |
| DR5 | One supply puts the divider in the power figure | Divider and IREF sink each have their own supply in every bench; power is VDD times the macro pin's mean current over whole tank cycles, reference leg included | run: top at tt (row power); tests: `test_post_top.py::test_power_known_mean`, `::test_power_with_wrong_sign_is_not_printed` | handled |
| DR6 | A fixed coil loss keeps Q = 8 at high resistance and 70 C | The coil's series loss is `sky130_fd_pr__res_generic_m5`, sized for Q = 8 at tt, 27 C; it follows the resistor corner and temperature (plane: R(ss_hot)/R(tt) = 1.36) | run: gain at ss_hot (row excess_gain), `make plane` (`char_res.sp`) | handled |
| DR7 | The resistor/capacitor corners were paired to offset the transistor corners | Five corners: tt, ss (0 C, high), ss_hot (70 C, high), ss_lowrc (0 C, low), ff (70 C, low), from the lock | run: `signoff run signoff/resvane.toml` (every row at every corner it names) | handled |
| DR8 | With EN low the IREF node runs away; an ideal sink hides compliance | While disabled the reference diode keeps conducting (only the tail gate is pulled up), so IREF stays at the diode's V_GS; the bench's sink is a transistor mirror on its own supply (`benches/lib/iref_sink.spice`) | run: top (each run starts from the operating point with EN low; `iref_off_v` is printed) | handled |
| DR9 | Start-up run only at VDD/2, though its worst case is ss hot, band 3, a VCTRL end | The startup row runs bands 0 and 3 at both VCTRL ends at every corner (`at` in the lock), the top bench takes `{band}` and `{vc}` | run: top in `signoff run` (row startup, 20 runs) | handled on the schematic |
| DR10 | Band plan, Kvco and centring: spread, centre within ±15 MHz, Kvco's true peak | The centre code (1) at VDD/2 reads 2.138 GHz at tt (main_tt); bands and coverage are checked by the tune bench at every corner. Not yet: the spread derived from the kit with the fixed MIM's share, and Kvco's true peak from a small-signal C-V sweep | run: top at tt (row main_tt), tune at all corners (rows cover, kvco) | open: `signoff/pending` (kvco_peak, spread_script) |
| DR11 | The plane's gain lines at the limits with Q = 8 alone read ~0.6x the row | The plane's lines are at the budgets (2.5 tt, 1.8 ss_hot), with R_p ∝ ω², g_var and g_bank from `.ac`, in the lowest band at ss_hot, and its excess gain is calibrated on the gain bench at the circuit's point | run: `make plane` (design/plane.txt: cal = 0.86 tt, 0.68 ss_hot); gain at tt and ss_hot | handled |
| DR12 | The kick at the enable edge decays before the tail is up; numerical truncation decides start-up | The kick fires 10 ns after the enable edge; t90 is timed from the edge. The divider's reference rises only 20 ns after the edge, so its numerical self-start cannot seed the tank before the kick (docs/failures.md) | run: top (every start-up row) | handled |
| DR13 | CI time: millions of time points | Tune points start from `.ic` near amplitude and run 20 ns (the last 16 of ~43 cycles measured); only the needed nodes are saved; the README keeps the measured table of runs and times | run: `signoff run` (README, CI time) | handled; the model bench does not exist yet |
| DR14 | The first extraction arrives late; MIM bottom plates appear only then | Wire loads are estimated in `circuit/resvane_core.spice` (tank routing, MIM bottom plates reflected to the tank, centre tap, outputs); the tank is to be re-centred after extraction | after the core is drawn | open: `signoff/pending` (drawn_core) |
