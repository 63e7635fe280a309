# Review table: the design review's findings and what shows each handled

One row per finding of the design review: of the plan (DR1 to DR14), of the first circuit (DR15
to DR24) and of the drawn core and its next stage (DR25 on, those handled so far). "Run" names a bench run (`signoff sim signoff/resvane.toml BENCH --corner C`, a review
target of the Makefile, or the whole `signoff run` that CI makes); "test" names a test under
`tests/` that `make check` runs. DR1 to DR14 were first shown on the schematic; since the core is
drawn, every bench in CI simulates the extracted core with the lumped coil, so the runs named in
those rows now show them extracted.

| ID | Finding, in short | What the project does | Test or run that shows it | State |
|---|---|---|---|---|
| DR1 | Tail noise moves the centre tap and the varactor turns it into FM; a bias resistor adds more; a Leeson sum of current densities sees neither | The estimate adds Σ(∂f/∂V)²·S_v for the centre tap and for VCTRL; the pnoise bench measures ∂f/∂V itself (nudged transients) and the noise there (.noise). The varactor has no bias resistor (gate on the tank). The tail gate is filtered (600 kohm, 15 pF) with a fast enable path, which took the centre-tap term from -104 to -118 dBc/Hz | run: pnoise at tt (`pn_fm_ct_dbc`, `pn_fm_vctrl_dbc`, `pn1m_est_dbc`); tests: `test_post_pnoise_ingredients.py`, `test_post_pnoise.py` | handled; run on the extracted core in CI |
| DR2 | t90 against the run's own final amplitude passes a tank that never starts or is still growing | t90 is printed only when the envelope is within ±2 % over the last 30 ns and above a 200 mVpp floor | tests: `test_post_top.py::test_decaying_ring_gives_no_t90`, `::test_growing_ramp_gives_no_t90`, `::test_held_off_tail_gives_nothing_but_the_noise_swing`, `::test_settled_under_the_floor_gives_no_t90` | handled |
| DR3 | The varactor's C-V window rides on the tank level: short at ss cold, folding at ff hot; a folded band passes a best-band coverage | The connection was chosen from large-signal f(VCTRL) (tune bench) at every corner: source, drain and n-well on VCTRL folded at ff; n-well on VCTRL with source and drain on VSS does not (docs/design-notes.md). cover_mhz is negative for a band that folds | run: tune at all five corners (in `signoff run`); tests: `test_post_tune.py::test_folded_band_cannot_cover`, `::test_small_reversal_counts_as_fold` | handled; run on the extracted core in CI |
| DR4 | The buffer's output level leaves the divider's clock pair no V_DS at 1.08 V; div_in reads 400 mVpp while the divider stalls | The divider is AC-coupled at its clock input and its latches have no tail; div_in_mvpp is printed only while divout runs at fosc/2 within 1 % | run: top at every corner (row main); tests: `test_post_top.py::test_div_in_only_while_dividing_by_two` | handled |
| DR5 | One supply puts the divider in the power figure | Divider and IREF sink each have their own supply in every bench; power is VDD times the macro pin's mean current over whole tank cycles, reference leg included | run: top at tt (row power); tests: `test_post_top.py::test_power_known_mean`, `::test_power_with_wrong_sign_is_not_printed` | handled |
| DR6 | A fixed coil loss keeps Q = 8 at high resistance and 70 C | The coil's series loss is `sky130_fd_pr__res_generic_m5`, sized for Q = 8 at tt, 27 C; it follows the resistor corner and temperature (plane: R(ss_hot)/R(tt) = 1.36) | run: gain at ss_hot (row excess_gain), `make plane` (`char_res.sp`) | handled |
| DR7 | The resistor/capacitor corners were paired to offset the transistor corners | Five corners: tt, ss (0 C, high), ss_hot (70 C, high), ss_lowrc (0 C, low), ff (70 C, low), from the lock | run: `signoff run signoff/resvane.toml` (every row at every corner it names) | handled |
| DR8 | With EN low the IREF node runs away; an ideal sink hides compliance | While disabled the reference diode keeps conducting (only the tail gate is pulled up), so IREF stays at the diode's V_GS; the bench's sink is a transistor mirror on its own supply (`benches/lib/iref_sink.spice`) | run: top (each run starts from the operating point with EN low; `iref_off_v` is printed) | handled |
| DR9 | Start-up run only at VDD/2, though its worst case is ss hot, band 3, a VCTRL end | The startup row runs bands 0 and 3 at both VCTRL ends at every corner (`at` in the lock), the top bench takes `{band}` and `{vc}` | run: top in `signoff run` (row startup, 20 runs) | handled; run on the extracted core in CI |
| DR10 | Band plan, Kvco and centring: spread, centre within ±15 MHz, Kvco's true peak | The centre code (1) at VDD/2 reads 2.150 GHz at tt on the extracted core with the supply leads (main_tt; 2.152 GHz before the supply network was drawn), within ±15 MHz; the plane's spread is now the one the tune bench measures at the five corners and the crossings (`design/spread.py`, design/plane.txt); Kvco's peak is read on nine control voltages per band at every corner after extraction (DR19) | run: top at tt (main_tt); `make review-kvco9`; `python3 design/spread.py` on the tune runs (docs/corners.md); tests: `test_spread.py` | handled on the extracted core |
| DR11 | The plane's gain lines at the limits with Q = 8 alone read ~0.6x the row | The plane's lines are at the budgets (2.5 tt, 1.8 ss_hot), with R_p ∝ ω², g_var and g_bank from `.ac`, in the lowest band at ss_hot, and its excess gain is calibrated on the gain bench at the circuit's point | run: `make plane` (design/plane.txt: cal = 0.86 tt, 0.68 ss_hot); gain at tt and ss_hot | handled |
| DR12 | The kick at the enable edge decays before the tail is up; numerical truncation decides start-up | The kick fires 10 ns after the enable edge; t90 is timed from the edge. The divider's reference rises only 20 ns after the edge, so its numerical self-start cannot seed the tank before the kick (docs/failures.md) | run: top (every start-up row) | handled |
| DR13 | CI time: millions of time points | Tune and model points start from `.ic` near amplitude and run 20 ns, measured over their last 16 cycles; only the needed nodes are saved; the extracted core's parallel fingers are merged (`layout/merge_parallel.py`), which took a top run from 300 s to 48 s; the model bench runs two ngspice runs at once and takes 113 s a corner (137 s at most); the README keeps the measured table of runs and times | run: `.ci/run` on a clean clone of c2e4846, 576 s in all (README, CI time); tests: `test_merge_parallel.py` | handled |
| DR14 | The first extraction arrives late; MIM bottom plates appear only then | The core is drawn and extracted in this stage; the estimated wire loads (49 fF a tank node) were ~6x short of the ~320 fF extracted, every band fell ~4 %, and the tank was re-centred with the fixed MIMs (18.5 -> 16.75 um), docs/layout.md | run: `signoff run signoff/resvane_core.toml` (DRC, LVS, extraction); tune at the five corners (row cover) | handled |
| DR15 | What sets t90 is not recorded; the row may rest on rounding | The table of t90 with no kick, the kick and ten times the kick, with the tail's 90 % current time (`i90_ns`, read in the coil's centre-tap lead), at tt, ss_hot and ff, band 3, VCTRL 0.2 V, on the schematic (ten times the kick gains at most 0.84 ns, ff) and on the extracted core: tt 0.05 ns, ff 0 ns (the layout's own asymmetry seeds it), ss_hot 1.75 ns, over the ~1 ns asked; with no kick at all ss_hot starts in 37.4 ns. Firing the kick earlier or later did not help (docs/enable.md) | run: `make review-startup` (docs/enable.md); tests: `test_post_top.py::test_i90_known_ramp`, `::test_t90_and_i90_from_the_last_enable_edge` | open at ss_hot extracted: `signoff/pending` (startup_seed_ss_hot) |
| DR16 | The estimate has no term for the pair's common-mode 1 MHz noise | The pnoise bench adds the term: k from a +-10 mV common-mode gate offset of the two pair devices (their delvto) in the oscillating macro at constant tail current, S from `.noise` of the held pair copy (i1 + i2 over (gm1 + gm2)^2); the run fails unless the offset landed on the pair devices (size, nets, equal offsets, restored). At tt, extracted: k = -95 MHz/V, S = 2.6e-17 V^2/Hz, term -129.3 dBc/Hz (review: about -130), estimate -116.5 dBc/Hz | run: pnoise at tt in CI (`pn_fm_paircm_dbc`); tests: `test_post_pnoise_ingredients.py::test_known_answers`, `::test_paircm_bookkeeping_fails`, `::test_paircm_garbled_fails`, `test_post_pnoise.py::test_bad_pair_common_mode_term_fails` | handled |
| DR17 | Device stress not shown | The top bench prints the largest \|V_GS\|, \|V_GD\|, \|V_GB\| and \|V_DS\| of each block's MOS devices over the steady window (devices and terminals read from `circuit/`, voltages from the extracted core's nets), at every corner and point; the datasheet compares them with the 1.8 V rating. The buffer's coupling MIMs are 4.6 um and the off bank nodes are held at a divided level, so every device stays within 1.8 V: 1.69 V at ff, 1.75 V at the worst crossing (the buffer pair's gate-bulk); the `device_voltage` row holds it at every corner | run: top at every corner in CI (`vmax_*_v`, row `device_voltage`), `make review-stress` at the crossings (docs/datasheet.md); tests: `test_post_top.py::test_device_voltages_known`, `::test_device_voltages_name_the_worst_device`, `::test_deck_writes_and_saves_every_device_net`, `::test_device_voltage_input_faults_fail` | handled |
| DR18 | Coverage thin at the slow cold corners; extraction moves every band down | Re-centred on the extracted core with the fixed MIMs: worst cover margin +20.3 MHz (ss_hot); tt +32.6, ss +29.5, ss_lowrc +22.4, ff +32.9 MHz. With the supply network and its leads: +20.7 MHz (ss_lowrc); tt +34.6, ss +32.1, ss_hot +23.6, ff +34.6 MHz, no re-centring | run: tune at the five corners (row cover, `signoff run`); docs/layout.md | handled |
| DR19 | Kvco read on five points per band; nothing shows the peak after extraction | Nine control voltages per band at every corner, once after extraction and outside CI (`npts = 9` of the tune bench); the largest neighbour slope is recorded beside the five-point `kvco_mhz_v` in docs/corners.md; CI keeps five points | run: `make review-kvco9`; tests: `test_post_tune.py::test_nine_points_find_the_peak_between_five`, `::test_nine_point_input_faults` | handled |
| DR20 | `make plane` and `make plots` import matplotlib, which nothing names | The README's set-up names matplotlib for `make plane` and `make plots` (and KLayout's Python for `make layout-png`) | README, Set-up | handled |
| DR21 | Turn-off slow, disabled current not reported | The top bench prints the settled disabled current before the enable edge (`idd_off_ua`, every corner in CI) and, with EN falling again, the turn-off time (`toff_ns`) and the current 400 ns after (`idd_dis_ua`); no circuit change, as the review asks. t_off 4.9 ns (ff) to 20.5 ns (ss_lowrc); disabled current 92-130 uA, almost all the reference's own | run: `make -j3 review-disable` (docs/datasheet.md); tests: `test_post_top.py::test_turn_off_known`, `::test_turn_off_slower_fall_reads_longer`, `::test_idd_off_not_settled_is_not_printed`, `::test_turn_off_short_low_gives_no_disabled_current` | handled |
| DR22 | The tank's wiring in the core carries the circulating current but is extracted as capacitance only | The runs are short and wide (the coil lands on the tank bar); each run's R and L estimated from its drawn length, width and metal, added to the coil's model as its leads (`circuit/resvane_ind.spice`): 0.09 ohm and 7.3 pH a side, 0.45 ohm and 51 pH on CT. Shift: f -0.09 %, excess gain -3.2 % (ss_hot), phase-noise estimate under 0.1 dB (docs/layout.md) | run: gain, pnoise and top with the leads shorted in a working copy against `signoff run` (docs/layout.md) | handled |
| DR23 | Enable works only with a charged gate filter | F is re-tied to the reference diode through a transmission gate while EN is low. Runs: the reference rising with EN (does not start within 50 ns: not supported), EN low for 1 us then high (starts within 50 ns at every corner), and the reference leading EN by 200, 300 and 400 ns: the least time from reference to enable is 300 ns (docs/enable.md) | run: `make -j5 review-enable` (docs/enable.md) | handled; the datasheet will quote it |
| DR24 | The IREF pin's compliance is not stated | The top bench prints the enabled level (`iref_on_v`, every corner): 0.215 V at ss to 0.670 V at ff; the datasheet states the range; the sink's comment now gives its measured compliance; a wide-swing cascoded sink (`benches/lib/iref_sink_cascode.spice`, top bench `sink = 1`) holds 97.9 uA at ss, at its knee. Halving the diode's current density (ratio kept) raised the pin by 0.13 V but took t90 at ss_hot to 58.5 ns (schematic): not taken; open (`signoff/pending`, iref_compliance) | run: top at every corner in CI (`iref_on_v`), `make -j2 review-iref-sink J=1`; the density attempt in docs/failures.md; test: `test_post_top.py::test_settled_start_gives_every_figure` (iref_on_v) | range stated; the remedy open |
| DR25 | The supply network is drawn as signal wiring: the whole tail current leaves through a 0.8 um metal-3 pin and two via2 cuts, about 7x the kit's DC current-density limit; the buses, strap vias and the tail's one wired VDD pin are over too | VDD and VSS drawn as a power network (`layout/resvane_core.tcl`): the pair's return straight down the axis on a metal-5 strap to a VSS pin at the edge, a metal-4 VDD bus along the edge with two metal-4/metal-5 straps feeding the tail's bus from both sides, wide via arrays; the buffer's supply vias widened (`layout/buf.tcl`). Every segment carries at most half of the limit of the kit's technology LEF at the highest current the top bench finds (8.64 mA at ff; 8.30 mA at the fast, cold crossing); the segment table, with the tank's AC-carrying runs, is in docs/layout.md. DRC, LVS and the merged extraction stay clean; TP and TN extract 344.6 and 346.9 fF (0.68 %) | run: `signoff run signoff/resvane_core.toml` (DRC, LVS, extraction), `make review-supply` (top at ff and at the fast, cold crossing), `make supply-cuts`; tests: `test_count_cuts.py` | handled |
| DR26 | The supply wiring's resistance (about 11 ohm in VDD, 13 ohm in VSS) is simulated nowhere; with it, excess gain at ss_hot falls to 1.52 and the divider input to 476 mVpp | The network's resistance sits in the macro's top as supply leads: kit metal resistors at the drawn widths and lengths, the kit's per-cut via resistors with m = the cut count (`circuit/resvane_vco.spice`, `xschem/resvane_vco.sch`), 0.51 ohm in all at tt, 0.78 at ss_hot. Every bench runs them; the gain and pnoise benches bias their copies at levels measured from the core's own supply nodes. The top bench prints `supply_drop_mv`. Shift at ss_hot: excess gain 1.814 -> 1.803, t90 35.15 -> 35.40 ns, divider input 653 -> 647 mVpp, tail 5.54 -> 5.50 mA; f at tt -0.01 MHz; no re-centring needed | run: `signoff run signoff/resvane.toml` (every row with the leads; the `supply_drop` stretch row at ss_hot); tests: `test_post_top.py::test_supply_drop_known`, `::test_supply_drop_terms_are_not_swapped` and their neighbours, `test_netlist.py` (the leads in the xschem top) | handled |
| DR27 | Fast process at 1.32 V, 0 C is in the specification's ranges but no bench runs it; there the buffer's gate-bulk and the off bank switch's gate-drain reached 2.09-2.10 V | The crossing x_ff_1v32_cold (`review/crossings.toml`) with the repair of DR17: 1.75 V there (tank 3433 mVpp), every locked corner and crossing within 1.8 V | run: `make review-stress` (top at every crossing, start-up points and centre), top at every corner in CI (row `device_voltage`) | handled |
| DR28 | The phase-noise estimate at ff was -109.9 dBc/Hz, past -110 at a corner where a PLL must still meet its jitter budget; the row binds at tt only | The estimate is printed at every corner (`pn_every_corner` stretch row, at most -110 dBc/Hz, gating nothing). The centre-tap term at the fast corners came down through the tail: its filter switch S2 is a low-threshold device, which took the tail's 1 MHz current noise at ff from 3.88e-20 to 7.09e-21 A^2/Hz with the 1:78 ratio kept; a standard-threshold S2 read -110.25 dBc/Hz at ff. Every locked corner and crossing reads -115.9 dBc/Hz or better (datasheet) | run: pnoise at the five corners in CI (`pn_every_corner`, `pn` at tt), `make review-pn-corners`, `make review-pn-crossings` | handled |
| DR29 | The tail's filter and delay resistors are drawn 16 % longer than the schematic states; LVS does not compare resistor bodies | The schematic carries the drawn segments: RF as 51 and RD as 14 res_high_po_0p35 segments in series (`circuit/resvane_tail.spice`, typed out by `circuit/res_chain.py`), 646 and 173 kohm at tt in ngspice; the datasheet states those values | tests: `test_netlist.py::test_typed_out_chains_match_their_generator`; run: `signoff run signoff/resvane_core.toml` (LVS) | handled |
| DR30 | `.ci/run` stops at set-up where `python3` is the distribution's own and pip refuses to install | Where pip refuses, `.ci/run` makes a virtual environment in `build/venv` (with the distribution's venv package from apt if missing), installs numpy and pytest there and runs everything after it with that Python | run: `.ci/run` on a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME (README, CI time) | handled |
| DR32 | The drop was budgeted at ff, where the current is highest but the resistance least; at ss_hot the kit's high resistor corner and 70 C raise via resistance far more | The leads are the kit's resistor models, so they follow the resistor corner and temperature; the drop is budgeted at ss_hot (at most 10 mV in VDD and VSS together) with excess gain at least 1.8 there; the current-density check stays at the highest current. At ss_hot the drop is 5.02 mV at the design centre and excess gain 1.803 | run: `signoff run signoff/resvane.toml` (`supply_drop` stretch row and the excess-gain row at ss_hot) | handled |
| DR33 | Lowering the buffer's gate bias would take its tail's headroom at ss; the off bank nodes need a level that keeps the peak within 1.8 V at ff cold and the trough above VSS at ss_lowrc | The buffer's gates stay at VDD and the coupling ratio sets their peak (4.6 um MIMs, about half the swing); the divider input stays at 549 mVpp or more at ss (budget 500). The off level comes from a high_po divider on each bit's inverter (0.72 VDD at tt and ff), whose pull-up is 4 um so that it holds 0.98 V of 1.08 V at ss_lowrc, 0 C; the minimum pull-up sagged to 0.56 V there and let the off nodes dip 0.15 V below VSS. Extracted core of commit 82d01f9, 1.08 V, code 0, VCTRL VDD - 0.2 V: the off nodes' trough is 0.139 V above VSS at ss_lowrc and 0.243 V at ss. At ss, code 3, VCTRL 0.2 V the envelope settles (t90 35.6 ns). The off switch's gate-drain reaches 1.693 V at x_ff_1v32_cold and 1.618 V at x_ss_1v32_lowrc, and the worst device stays the buffer's gate-bulk at 1.750 V (x_ff_1v32_cold). A light xhigh_po divider had mended the trough but left the on bits' nodes 72 kohm from VSS, so the envelope at ss, code 3 did not settle, and it was withdrawn (docs/failures.md) | run: top at ss (`div_in_mvpp`); top at ss_lowrc and at ss with `--at vdd=1.08 --at band=0 --at vc=1` (trough of xbank_a0p, a0n, a1p, a1n less vss in `topv.dat`); top at ss with `--at band=3 --at vc=0` (`t90_ns`) and in CI (`startup`); top at the crossing x_ff_1v32_cold (codes 0 and 3, both VCTRL ends) and at x_ss_1v32_lowrc (code 0, both VCTRL ends), `signoff sim review/crossings.toml top` as in `make review-stress` | handled |
| DR34 | The divider starts symmetric, so which output leads after EN is left to rounding, a bench `.ic` seed breaks the kick-only rule, and a 3 ns bias node behind EN eats the 5 ns budget | `resvane_div2`: the enable switches sit under the clock devices and the bias stays on; with EN low a small device sinks current from IN (IP 24-60 mV above IN) and matched idle devices sit on IP, QP and QN; the preset lets go through a weak inverter ~0.5 ns after the switches close. `benches/div2.sp` seeds nothing and times EN to the first output period after which every period stays within 1 % of 2/f_in: 2.81 ns at tt to 4.20 ns at ss_lowrc on the extracted block. The VCO's top bench still loads the buffer with the unseeded bench load (`signoff/pending`, div2_vco_load) | run: `signoff run signoff/resvane_div2.toml` (row `start`, every corner), `make review-div2-crossings`; tests: `test_post_div2.py::test_start_time`, `::test_wrong_ratio` | handled for the block; the VCO's benches open |
| DR35 | The divider's IREF pin as an NMOS diode sits ~0.8 V up at ss, 0 C, leaving a cascoded source too little room at 1.08 V | The pin is a low-density lvt diode (40 um, L 0.5 um) re-mirrored 1:1 through a PMOS pair into the clock bias: V(IREF) 0.545 V (ff) to 0.627 V (ss) on the extracted block, 0.453 V of room at 1.08 V; the bench feeds it from a cascoded PMOS mirror on its own supply (98.0-100.5 uA delivered) | run: `signoff run signoff/resvane_div2.toml` (`iref_v`, every corner), `make review-div2-crossings` (0.544-0.628 V) | handled |
| DR36 | The phase-noise estimate at the corners was read at code 1 and VCTRL = VDD/2, not where a PLL locks there | The pnoise bench finds the covering code and the VCTRL of 2.11, 2.14 and 2.17 GHz at each corner by transistor runs, takes the estimate at each and prints the worst with its point (`pn1m_est_dbc`, `pn_f2110_dbc` and the rest); a point it cannot measure fails the run. Extracted: worst -116.04 dBc/Hz over the five locked corners (ff, 2.17 GHz; CI run of commit 79ed562), -115.9 over the crossings (x_ff_1v32_cold, 2.17 GHz; review run of commit db5c69e), every one better than -112 (datasheet) | run: `make review-pn-corners`, `make review-pn-crossings`, and pnoise at the five corners in CI (`pn_every_corner` stretch row); tests: `test_pnoise_bench.py` (search, worst point, run measurement, rendering, pair devices) | handled |
| Power-up | Start-up after a supply ramp took 62.9 ns at ss: on bits' inner nodes rose and starved their switches; the tail's handover dipped the tank | Inner-node pull-downs; S2's gate from rd4 | run: row startup_powerup; `make review-powerup` | handled |
| EN drive | sky130_fd_sc_hd__buf_1 or buf_4 on EN stalls below the enable threshold at ss and ss_lowrc: the pin sinks into the delay resistor | The datasheet's EN row names the benches' drive and the failing buffers | no project run | documented only |
