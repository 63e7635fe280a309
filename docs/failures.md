# Design failures met

Each: symptom, cause, fix. Figures are schematic runs (`signoff sim signoff/resvane.toml BENCH --corner C`)
unless a line says otherwise. Newest last.

## Tank and varactor

- **Varactor with one 80-finger instance.** Symptom: at tt, bands 0 and 3 at VCTRL = 0.2 V did not
  oscillate (top bench: 0.2 mVpp and 0.08 mVpp); at VCTRL = VDD/2 the swing was 0.95 Vpp where
  VDD - 0.2 V gave 2.5 Vpp. Cause: in the kit's model a single pfet_01v8 instance of w = 400, nf = 80
  reads Q = 2 to 7 at 2.14 GHz as a varactor; 80 single-finger copies (m = 80) read Q = 165 to 580
  (`.ac` of the gate admittance, tt, tank level 0.83 V). Fix: the varactor is single-finger devices
  with `m`.
- **First tank at 3.96 GHz.** Symptom: the first top run oscillated at 3.96 GHz (2.5 nH). Cause: the
  varactor, bank and pair together were 0.65 pF; 2.2 pF is needed at 2.14 GHz, and nothing supplied the
  rest. Fix: a fixed MIM pair across the tank in resvane_bank (the plane's "padding"), sized from the
  tune bench to put the centre code at 2.14 GHz.
- **Corner spread from the fixed MIM.** Symptom: with W = 85 um and 1.64 pF of fixed MIM, the centre
  code at VDD/2 read 2.136 GHz at tt, 1.983 at ss (-7.3 %), 2.204 at ss_lowrc and 2.242 at ff (+4.9 %);
  cover was -48 MHz at ss and -62 MHz at ss_hot. Cause: the MIM's +-11.5 % capacitor corner acts on
  ~70 % of the tank, and the pair's higher common mode at ss moved the varactor window; the band plan
  assumed 3.5 %. Fix: the pair widened (less fixed MIM), and the plane calibrated so that its
  excess-gain line, not a guess, sets the width (next item).
- **The plane read high on excess gain.** Symptom: the first plane put its point at 2.45 nH, W = 85 um
  with EG = 1.82 at ss_hot; the gain bench read 1.16 there (limit 1.5), and the top bench took 61 ns to
  start at ss_hot, band 3, VCTRL = 0.2 V. Cause: the plane's loss model has no buffer input loss, no
  bias resistors and small-signal varactors (design review DR11 expected ~0.6x). Fix: the plane is
  calibrated on the gain bench at the circuit's own point (bench/model = 0.86 tt, 0.68 ss_hot); it
  then chose 2.55 nH, W = 185 um, and the gain bench reads 1.80 at ss_hot there.
- **Varactor band folding at ff (DR3).** Symptom: with source, drain and n-well on VCTRL, band 0 at ff
  read 2.1650, 2.2036, 2.2380, 2.2579, 2.2534 GHz over the five control voltages: it folds back at the
  top, and every band did; cover -4.5 MHz. Cause: at ff the tank sits near 0.65 V, so at VCTRL = 1.12 V
  the gate is 0.5 V below the p+ source and drain, which supply holes: the inversion branch of C(V)
  returns. Fix: source and drain on VSS, n-well on VCTRL: with its p+ at 0 V the device cannot invert
  (the gate never goes below 0 V); band 0 at ff then reads 2.1625 ... 2.2964 GHz, monotone, cover
  +16.2 MHz (docs/design-notes.md, Varactor connection).

## Start-up

- **The divider seeded the tank.** Symptom: with the divider seeded by `.ic` (its own start-up aid) the
  tank reached 90 % 5.5 ns after enable, before the kick; without the kick it started all the same.
  Cause: the divider's imbalance reaches the tank through the buffer's gate-drain capacitance: a second
  asymmetry in the bench, against the rule that the kick is the only one. Without `.ic` the divider
  still leaves its symmetric state by numerical rounding, ~10 uV of tank imbalance at 5-10 ns, next to
  the kick's ~27 uV. Fix: no `.ic` in any bench; in the top bench the divider's reference rises 20 ns
  after the enable edge (10 ns after the kick), so the kick alone seeds the tank.
- **Start-up timed from the DC point and against its own run.** Symptom: after a supply ramp the
  macro took 62.9 ns at ss, code 3, VCTRL 0.2 V (10 ns ramp, band bits through
  sky130_fd_sc_hd__buf_1, the cascoded sink; extracted, `signoff sim` of the top bench with
  `tramp` on commit 4e62365), while the startup row read 35.6 ns there. Cause: every start-up run
  began at the DC operating point with EN low, where the tank sits at 0.24 V rather than the
  ~0.1 V that leakage leaves after a power-up; t90 took the first crossing of 90 % of the same
  145 ns run's end level, which lies a few % under the steady amplitude, so a dip below 90 % after
  the first crossing went unseen. Fix: the top bench's power-up (`tramp`), timed against a run
  started at the DC point with EN high, to the time from which the envelope stays above 90 %
  (row startup_powerup).
- **An on bit's switch starved at enable.** Symptom: in that power-up the envelope stalled near
  1.0 to 1.1 Vpp from about 20 to 30 ns after EN. Cause: at enable the tank's common mode steps up
  by ~0.7 V and, through the MIMs, lifts an on bit's inner nodes ~0.45 V above VSS (xbank_a1p in
  the same run); with its gate at 1.08 V and 0 C the switch has little drive left, the bank's Q
  collapses, and the 20 kohm bias resistors drain the nodes only over tens of ns. A minimum buffer
  on B0 and B1 made it worse (the tank's swing moves the switch gates and their mean sags). Fix:
  an nfet pull-down on each inner node, gated by the bit (1 um on bit 0, two 1 um fingers on bit
  1): 25.1 ns at that point (merge 17ea6f3), every corner met, ss_hot by 3.5 ns.
- **The tail's handover dipped the tank.** Symptom: with the pull-downs, ss_hot at code 3, VCTRL
  0.2 V read 46.5 ns after a power-up: the envelope passed 90 % at ~31 ns and fell to 89.8 % of
  the steady amplitude ~45 ns after EN, when S1 handed the tail gate to S2 (merge 17ea6f3). The
  same dip, 4 to 10 %, came at every corner, from the DC point too. Cause: ENF rose in ~3 ns and
  put S2's gate charge (~0.2 pC) on the tail gate, which S1 had just let go: TG rose 22 mV and
  the tail current fell 8 % for several ns. Tried on the extracted netlist: a stronger ENF
  inverter with S1 opening only after ENF (the dip 6 %: with S1 still on, the ~2.5 pF of TG and
  IREF take the charge faster than the diode can); dummy switches on TG and F driven by DN or by
  ENF's complement (DN slowed by tens of ns, the dip 4 to 6 %). Fix: S2's gate on rd4, four
  segments down RD, so that it rises over tens of ns while S1 still ties TG to the diode, which
  takes the charge up; S1 opens when D crosses DN's threshold, later; XDS empties rd4 when EN
  falls. After a power-up the envelope now falls by at most 0.9 % once it has reached 90 %
  (tt), and ss_hot reads 30.0 ns (extracted, `signoff sim` of the row's 40 points on merge
  fc59909).

## Tail and phase noise

- **Centre-tap FM from the reference (DR1).** Symptom: the first phase-noise estimate was -104.0 dBc/Hz
  at 1 MHz (limit -110), its FM term through the centre tap -104.1 (df/dV_CT = -651 MHz/V, 18 ohm at
  the tap in oscillation). Cause: the 1:60 mirror multiplies the reference's noise current by 3600 in
  power: the tail's 1 MHz noise current was 5.6e-19 A^2/Hz with the bench's sink, 6.4e-20 with a
  noiseless 100 uA, 8.0e-22 from the tail device alone. Fix: a 600 kohm / 15 pF filter on the tail gate
  that is never discharged, with a fast path at enable (resvane_tail).
- **Filter switch noise.** Symptom: with the filter, the tail's 1 MHz noise only fell to 5.7e-20 A^2/Hz,
  and neither a noiseless RF nor a 4x CF moved it. Cause: the channel of the minimum-size switch between
  the filter and the tail gate (~10 kohm) puts 4kT R_on on the gate, unfiltered. Fix: a 120 um switch
  (5.0e-21 A^2/Hz).
- **Switch leakage at ff.** Symptom: at ff, 70 C the tail gave 1.6 mA in place of 5.6 mA after enable;
  the filter node sat 0.29 V above the reference diode even at the operating point. Cause: a 40 um
  low-threshold pfet in the filter switch leaked ~1 uA from the pulled-up tail gate into the filter
  node, 0.3 V across the filter resistor. Fix: an nfet-only switch (it conducts over the whole bias
  range, V_GS = VDD - V(F) >= 0.58 V).
- **Delay capacitor wired as a diode.** Symptom: the delayed enable never rose at ff (its node stuck at
  0.66 V). Cause: the delay's nfet capacitor had its drain on the delay node, a diode to VSS. Fix: drain
  and source on VSS.
- **Filter switch barely on at ff (DR28).** Symptom: at ff the tail's 1 MHz noise current was
  3.88e-20 A^2/Hz (tail noise bench, schematic, CT at 0.6 V), 3.41e-20 of it from S2, against
  4.9e-21 at tt; the phase-noise estimate at ff was about -110 dBc/Hz, led by the centre-tap term.
  Cause: at ff the filter node sits at 0.67 V, so S2's gate is only 0.65 V above its source, and the
  standard nfet's threshold with its body effect left it barely on; its channel noise lands on the
  tail gate unfiltered. Fix: S2 as nfet_01v8_lvt at the same 120 um and 0.25 um: 7.09e-21 A^2/Hz at
  ff (S2 2.44e-21, RF 2.39e-21, the tail device 1.83e-21).
- **Minimum switches in the fast path.** Symptom: 17 ns after enable the tail gate had only reached
  0.77 V (bias 0.45 V), the tail 1.2 mA. Cause: minimum transmission gates are off in mid-rail, where
  the tail gate moves. Fix: a 10 um nfet and a low-threshold pfet.
- **Tail under its plan.** Symptom: 4.9 mA at tt where 60 fingers were sized for 6 mA. Cause: the
  low-threshold device's output conductance: the tail's V_SD is ~0.45 V against the diode's 0.72 V.
  Fix: 72 fingers (5.9 mA, 8.6 mW at tt).

## Benches and tools

- **pnoise bench, negative tank loss.** Symptom: G_tank = -6.2 mS at 2.07 GHz. Cause: the bias of the
  pair-alone fixture was set by `alter` before transients whose `reset` undid it. Fix: the fixture's
  bias is set after the last reset.
- **pnoise bench, plot names.** Symptom: "no such plot named noise1". Cause: ngspice numbers ac and
  noise plots from one counter. Fix: `setplot previous` after each `noise`.
- **pnoise bench, pair devices named by number.** Symptom: "no such device or model name
  m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8" at every point once S2 was redrawn as a low-threshold
  device. Cause: the point deck named the pair's two devices by the extraction's instance numbers
  (X0 and X14), which shift with any change of the layout (the second became X13). Fix: the bench
  looks both up by their nets in the netlist it is given (drain TP and gate TN, and the reverse)
  and fails unless it finds exactly one of each.
- **Enable-lead review refused.** Symptom: `make review-enable-lead-ss_hot` stopped with "the deck
  of bench top never uses {tref}". Cause: tref appeared only inside the sinks' spaced ternary
  expressions (`{sink == 1 ? 1 : tref}`), which signoff's check of the deck's parameters does not
  read. Fix: both expressions written without spaces; the run is unchanged.
- **Timestep too small in a power-up.** Symptom: the top bench after a 1 us ramp stopped at 1.32 us
  ("Timestep too small ... trouble with node viref#branch") at ss and ss_hot. Cause: the divider's
  reference rose 0 to 100 uA in 1 ns at 1.32 us, 20 ns after EN, where steps of up to 20 ps and the
  absolute time leave ngspice no room to cut the step. Fix: in a power-up the divider's reference
  rises with its own supply, as a PLL's does, and has settled long before EN.
- **Two `signoff sim` runs of one bench at once** empty each other's run folder: run them one at a time.
- **Parallel ngspice runs without `.spiceinit`** (development of the buffer): a run script that copied
  `.spiceinit` before every run let a second ngspice start on a half-written file, without
  `ngbehavior=hsa`; four corner runs differed (buffer 0.732 against 0.762 Vpp). Fix: write it once.
- ngspice `meas` takes a vector, not an expression (`let` the difference first); a `.param` is not a
  vector inside `.control` (`.csparam`).

## Buffer and divider (bench load)

- nfet_01v8 16/0.15 needs V_GS 0.86 V at 0.5 mA at tt, 0.90 V at ss, 0 C (DC sweep): a buffer pair
  DC-coupled to the tank (0.5-0.75 V) and a three-level CML latch do not fit under 1.08 V. Fix: buffer
  inputs AC-coupled through MIM and biased at VDD through poly; divider latches without a tail, the
  clock devices at the bottom, AC-coupled and mirror-biased.

## Design plane

- The plane's first tail was a pfet_01v8 600/0.15 at 6 mA and its first varactor had source and drain
  on VCTRL, neither the circuit's; with the circuit's devices and its 5.9 mA the point moved from
  2.45 nH / 85 um to 2.55 nH / 185 um (after calibration). Fix: the plane's decks use the circuit's
  devices and current.
- Kvco on a fine grid: band 0 peaked at 379 MHz/V on 0.04 V steps in the plane's first band split
  (314-319 MHz/V on the five control points); the tune bench reads at most 264 MHz/V (ss_hot) on its
  five points. Open: the true peak from a small-signal C-V sweep (architecture, Kvco budget) is not yet a
  bench.
- The first band split asked 100 MHz of overlap between neighbours, which gave 470 MHz/V; the overlap
  is the 60 MHz carrier range.
- ngspice ignores `tref = 30` on res_generic_m5 (27 C is used); the ss_hot/tt ratio moves < 1 %.

## Enable (design review DR23)

- **Filter re-tie through an nfet alone.** Symptom: with the reference rising 100 ns before EN
  (tt, band 3, VCTRL 0.2 V), the filter node F was still 0.29 V above the diode 200 ns later and the
  tank reached 679 of 2033 mVpp. Cause: a 10 um nfet between F and IREF, its source at the bias
  (0.45 V), body effect on: it carried ~35 uA, and the diode took the rest of the sink's 100 uA.
  Fix: a transmission gate (nfet and low-threshold pfet, 40 um each).
- **Filter re-tied during the fast path.** Symptom: with the re-tie on until the delayed enable
  (ENF), F settled before EN but ended 24 mV above the bias after EN, the tail ~20 % low. Cause: at
  enable the tail gate's charge (1.8 pF from VDD) reached CF through the fast path and the re-tie.
  Fix: the re-tie is on only while EN is low (gates ENB / EN).
- **Reference rising with EN** does not start within 50 ns (no oscillation at the slow corners):
  the sink's 100 uA cannot move ~15 pF by ~0.8 V in the ~30 ns before the filter path closes. Not
  mended in the circuit: the least time from reference to enable (300 ns) is stated
  (docs/enable.md).

## Layout

- **Buffer, metal-1 minimum area.** Symptom: met1.6 on unused gate contacts of the clamp and of the
  rotated inverter devices. Cause: the generator draws a gate contact with its metal-1 pad at both
  ends; the pad alone is 0.067 um2. Fix: the clamp drawn with `botc 0`; the inverter's unused pads
  grown to 0.3 x 0.29 um.
- **Buffer pair at L = 0.15 um.** Symptom: one gate bar could not reach every finger of one device.
  Cause: below L = 0.26 um the nfet generator alternates the gate contacts top and bottom. Fix:
  `min_allc 0` with `min_effl 0.255` (pitch 0.55 um): both contacts on every finger; XM1 contacted
  on top, XM2 at the bottom.
- **Tank, metal-1 minimum area.** Symptom: met1.6 on the generator's gate pads that the wiring does
  not reach (0.29 x 0.23 um). Fix: every unwired pad grown to 0.29 x 0.29 um or more.
- **Tank, MIM rules.** Symptom: capm.8 and capm.11. Cause: a via2 under or within 0.1 um of a MIM's
  capacitor layer, and a metal-3 edge of another net within 1.34 um of it (a notch in the MIM's own
  plate counts too). Fix: each bottom plate reached through a metal-3 extension beside the MIM with
  the via2 there; gaps between plates of one net filled; cross wires 1.34 um from other MIMs.
- **Tank, wide-metal spacing.** Symptom: met2.3b. Cause: metal-2 bands wider than 3 um need 0.28 um
  to other metal 2. Fix: the varactor well contacts' via stacks moved outward.
- **Tank pair finger count.** The two-finger common-centroid units need an even count: 36 fingers
  of 5.14 um (185.04 um, 0.02 % over) in place of 37 of 5 um; the schematic follows (nf = 36).
- **Tail, metal-2 notches.** Symptom: met2 spacing 0.12 um beside the S3P bar (both decks). Cause:
  via1 landings (0.38 um tall) stuck out of a 0.30 um metal-2 bar. Fix: bars that collect vias are
  drawn as tall as the via landings.
- **Tail, first LVS.** Symptom: one pfet_01v8_lvt short; F, ENB and DN unmatched. Cause: the layout
  followed the earlier single-nfet S3. Fix: S3 drawn as the transmission gate of the circuit.

## Extraction and simulation time

- **Extracted core ten times slower.** Symptom: one top-bench run at tt took 300 s on the extracted
  core against 28 s on the schematic. Cause: Magic extracts every finger as a transistor: 459 BSIM4
  instances where the schematic has ~60 (nf and m). Fix: layout/merge_parallel.py merges the
  parallel fingers into instances with m = mult = N (the kit scales mismatch with mult) and drops
  shorted dummies; the configurations simulate that netlist (`extracted`), which signoff checks
  against the schematic and Magic's capacitance. Same run: 48 s, fosc 2.0556 against 2.0562 GHz,
  t90 25.45 against 25.46 ns.
- **`signoff extract` on a configuration with `extracted` set** returns the project's netlist, not
  Magic's: the merge read its own output and multiplied each multiplier by itself (the tail came
  out 72 times too wide, caught by signoff's check against the schematic). Fix: Magic's extraction
  is taken through layout/extract.toml, which has no `extracted` key; m and mult carry one
  multiplier, not two.
- **CI over 30 minutes.** Symptom: the CI run of commit 8de0fc5 took 3086 s, a top run 200 s with
  eight at once. Cause: this machine runs a top run alone in 130 s (48 s on the machine of the
  earlier CI runs), the pnoise bench now runs at five corners, and every transient stepped at
  2 ps, about 240 points a cycle. Fix: 4 ps steps in every transient bench (about 120 points a
  cycle; the trapezoidal rule's frequency error grows from ~0.006 % to ~0.02 %): 62 s a top run
  alone, and the same deck (ss, code 3) 0.44 MHz higher; CI 1275 s (commit 79ed562).

## The drawn core against its budgets

- **Bands 4 % low after extraction.** Symptom: the first extraction put the centre code at VDD/2 at
  2.056 GHz at tt (schematic 2.138) and the cover margin at -80 MHz at ss_hot: no band covered the
  carrier at ss and ss_hot. Cause: ~320 fF of wiring on each tank node in the tank block (bars, MIM
  straps, the pair's interleaved bands) where the schematic estimated 49 fF. Fix: the fixed MIMs
  re-centred from 18.5 to 17.0 um (cover +17.4 MHz) and, after the tail change, 16.75 um (+20.3 MHz
  worst, ss_hot), from the tune bench at the five corners.
- **Excess gain under its budget after extraction.** Symptom: 1.664 at ss_hot on the extracted core,
  1.611 with the coil's leads (budget 1.8, limit 1.5). Cause: the extracted tank's capacitance
  lowers the lowest band's frequency, and with it R_p; the leads add series loss. Fix: the tail
  mirrors the reference 1:78 through 6.1 um diode and buffer-leg fingers (6.67 mA in oscillation
  at tt, 9.09 mW): 1.816 at ss_hot.
- **Start-up at ss_hot depends on the seed (not mended).** Symptom: on the extracted core ten times
  the kick shortens t90 at ss_hot by 1.75 ns (design review DR15 asks for ~1 ns). Cause: with the
  larger tail the tank grows while the tail is still ramping, and growth at ss_hot is slow (excess
  gain 1.82): ten times the seed gains ln 10 growth times. Firing the kick 5 ns or 15 ns after the
  edge did not help. Open: `signoff/pending` (startup_seed_ss_hot), docs/enable.md.

## The phase-noise bench

- **pnoise bench, nudged runs without a reset.** Symptom: the two runs with the supply (or the pair's
  delvto) changed by `alter` and no `reset` between them drifted apart in frequency (one up, one
  down over 20 ns), giving a supply pushing of +17 MHz/V, where the runs each started from a reset
  gave -95 MHz/V. Cause: a `tran` straight after another `tran` starts from a different state (the
  centre tap at 1.26 V instead of 0.61 V at tt). Fix: `reset` before every nudged run and the
  `alter` after the reset (an `alter` done before a `reset` is undone by it).
- **pnoise bench, `.if` around the fixtures.** Symptom: ngspice stopped with "Undefined parameter
  [rrdl]", "[cp1f]" ... in the kit's model files. Cause: in ngspice 45 any `.if` in the deck breaks
  the kit's parameter evaluation. Fix: no `.if`; the fixtures stay netlisted during the transients
  (the tail copy costs ~2 s of each ~6.5 s transient).
- **pnoise bench, `.save` to speed the transients.** Symptom: `.noise` wrote nothing ("no data saved
  for Noise analysis") and the transients were no faster. Fix: no `.save` in this deck.

## Model

- **Phase node singular in the transient's operating point.** Symptom: the first model runs warned
  "singular matrix: check node n1#phi", gmin and source stepping failed, and OUTP - OUTN started at
  -0.52 V instead of 0. Cause: the phase integrator c d(phi)/dt = c f has no DC equation; the model
  held phi with a conductance under `analysis("static")`, which ngspice (OSDI) sets for `op` but not
  for the operating point of a transient (there `analysis("tran")` is true at time 0). Fix: hold phi
  also while `$abstime <= 0`; a 1 us run then reads its set frequency within 2e-9.
- Model example loop (benches/model_loop.sp): ngspice stopped on `.param ... {2*pi*fc}` with
  "Undefined parameter [pi]". Cause: ngspice's .param expressions have no built-in `pi`. Fix: the
  deck defines `.param pi=3.141592653589793` itself.

## Top bench and reference pin (design review DR17, DR21, DR24)

- Top bench, sink selection: `.if (sink == 1) ... .else ... .endif` around the sink instance made
  ngspice stop with "Undefined parameter" in the kit's parameter files (signoff sim, tt). Cause:
  ngspice's .if pass does not go with the kit's included parameter files. Fix: both sinks are
  instanced; the selected one reaches the pin through 1 mohm, the other through 1 Tohm with its
  reference off, and the cascoded one is the deck's last instance so that mismatch draws stay.
- Top bench, device voltages: `.save v(xdut.xcore.xtail.tg)` (the schematic's path) saved nothing
  under `signoff sim` with the extracted core, silently. Cause: the extracted core is flat, its
  inner nets are `xtail_tg` etc., and signoff does not map schematic paths. Fix: save
  `v(xdut.xcore.xtail_tg)`; post/top.py fails when a net is missing, and a test checks the deck's
  list against the schematic's devices.
- Top bench, windowed output: `let w_$n = $n[iw0, iw1]` in a foreach loop gave "syntax error in
  line segment". Cause: ngspice reads `$n[...]` as an index into the variable n. Fix: `{$n}[...]`.
- Bench reference sink (lib/iref_sink.spice): its comment said it holds 100 uA down to ~0.15 V and
  that the IREF pin sits 0.3 V and more above VSS. Measured (DC sweep and top bench): it reaches
  98 % of its current only at 0.39 V, and the enabled pin sits at 0.215 V at ss, where the sink
  passes 92.4 uA (97.2 uA at tt). Fix: the comment states the measured figures; the sink is kept
  (sign-off figures unchanged); the cascoded sink is a bench option (sink = 1).
- Cascoded sink, first sizing: RB 1.3 kohm with 40 um cascodes left the mirror devices near triode
  (V_DS 0.13-0.16 V) and lost output resistance: 98 % of the current needed 0.25-0.26 V at ss_hot
  and ff. Fix: RB 1.8 kohm and 80 um cascodes: 98 % at 0.20-0.24 V over the five corners.
- **IREF pin too low for a cascoded sink with margin; the remedy breaks start-up (not mended).**
  Symptom: the enabled IREF pin sits 0.215 V above VSS at ss (1.08 V, 0 C); a wide-swing cascoded
  sink (benches/lib/iref_sink_cascode.spice) passes 97.9 uA there, at its knee. Cause: the lvt
  reference diode runs at ~16 uA/um. Attempt (design review DR24's remedy; a scratch `signoff sim`
  configuration, not kept, of the schematic and the top deck before its device-voltage nets, at
  ss_hot, band 3, VCTRL 0.2 V): diode, tail and buffer leg all twice as wide (1:78 kept, half the
  current density): IREF (its level before the enable edge) rose from 0.275 to 0.406 V, but
  the tail's enable ramp (i90) went from 28.1 to 56.7 ns and t90 from 30.4 to 58.5 ns, over the
  50 ns row: at enable the reference's 100 uA has to slew twice the tail-gate capacitance. Open:
  the density can come down only with an enable path that does not rest on the reference current
  (`signoff/pending`, iref_compliance).
- **No single circuit slip moved the model's figure past 1 % (the planted model fault is two).**
  Symptom: slips in the parts that the benches simulate as written (the macro's top
  `circuit/resvane_vco.spice` and the coil `circuit/resvane_ind.spice`; the core is simulated from
  its extraction) left the model bench's freq_err_pct at ss under 1 %: VCTRL and B0 swapped on the
  core's instance 0.36 %, VCTRL and B1 0.32 %, both band bits on VCTRL 0.55 %, the varactor on B0
  with both bits on VCTRL 0.61 %, the coil's loss strips twice as long 0.33 %, the centre-tap lead
  ten times as long 0.61 % with the bits on VCTRL, the centre-tap lead's inductance in nH for pH
  0.03 %; the coupling's sign reversed and the coil's pins in the wrong order stop the oscillation
  (no figure). Cause: the bank switches, the only sharp parts, turn on over ~0.3 V as the tank's
  swing pumps their inner nodes, and the smooth varactor curves stay within what a cubic over five
  points follows (about 0.6 % at most). Fix: the planted fault takes two slips, both bits on VCTRL
  and the loss strips twice as long (smaller, sharper swing): 1.37 % at ss, caught by the model row
  (CI run of commit c2e4846; 1.44 % with the supply network and its leads). All figures from
  `signoff sim` of the model bench at ss on patched copies.

## Supply network (design review DR25, DR26)

Extracted runs of this stage (`signoff sim signoff/resvane.toml BENCH --corner C`, the supply leads
in the macro's top).

- **Stacked via2 and via3 on one rectangle.** Symptom: KLayout's m3.4 and Magic's met3.4 (metal-3
  enclosure of via2) on the pair's VSS pads, where via2 and via3 areas were painted on exactly the
  same rectangle. Cause: Magic's cut generation for the two coincident contact areas. Fix: the via3
  area is inset 0.2 um from the via2 area; both arrays stay stacked over the band (152 and 120 cuts).
- **Excess gain 1.799 at ss_hot, under its 1.8 budget.** Symptom: with the first network (via2 and
  via3 side by side on the pads, 68 and 60 cuts, and a 19.6 um metal-5 strap) the gain bench read
  1.799 with the leads and 1.812 without. Cause: the VSS lead (0.63 ohm at ss_hot) and the strap's
  edge 0.2 um beside the TP/TN metal-4 runs over the tail, which added ~8 fF to each tank node and
  lowered the frequency. Fix: stacked pad vias, the strap narrowed to 15 um away from the TP/TN
  runs (19.6 um only over the pair's pads), metal 5 laid over the VDD straps: 1.803 with the leads.
- **TP/TN asymmetry 1.02 %.** Symptom: the merged extraction gave TP 342.4 fF and TN 345.9 fF.
  Cause: the VSS metal-4 pads over the pair covered the lower row, whose far band and gate stubs are
  TN, and not the upper row's, which are TP. Fix: the pads cover both rows: 344.6 and 346.9 fF,
  0.68 %.
- **Schematic resistors shorter than drawn (DR29).** Symptom: the tail's RF and RD read 598 and 160
  kohm in the schematic (one res_high_po each) against 646 and 173 kohm drawn (51 and 14 segments of
  res_high_po_0p35), at tt in ngspice. Cause: each drawn segment adds its end resistance, and the
  two models' sheet resistances differ. Fix: the schematic carries the drawn segments.
- **pnoise bench stopped at ss_hot.** Symptom: "Timestep too small" at 4e-14 s in the first
  transient at ss_hot (tt ran), once the pair and tail copies were moved onto sources that stood
  for the core's own supply nodes (first a VCVS of those nodes, then DC sources set at the
  operating point). Cause: not found; the same deck with the copies on the bench's ground and
  supply ran at both corners. Fix: the copies stay on the bench's ground and supply, and their
  held drain levels are set relative to the core's supply nodes (the pair's drains v(TP) - v(VSSC)
  above ground, the tail's drain v(CT) + v(VDD) - v(VDDC)).

- **pnoise bench stopped at the fast, cold crossing.** Symptom: every transient of the point deck
  stopped with "Timestep too small" at 2e-14 s at x_ff_1v32_cold (1.32 V, 0 °C), while the search
  runs, the same macro without the copies, ran. Gear integration with reltol=1e-4 changed nothing,
  and the deck ran once the pair copy with its 1 H chokes was taken out. Cause: with 1 H chokes
  and only device capacitance on its drains the pair copy is a cross-coupled latch that
  regenerates in picoseconds where gm is highest; its transient is of no use to the estimate. Fix:
  the chokes are 1 pH (shorts) during the transients and 1 H for `.ac` and `.noise`
  (`alterparam choke` before the last reset). This is likely also the cause of the ss_hot stop
  above.
- **pnoise bench after a layout change.** Symptom: every point deck stopped with "no such device or
  model name m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8", after a search of three minutes, once
  the buffer's coupling capacitors and the bank's bias dividers were drawn. Cause: the deck named
  the pair devices of the extracted core (X0 and X14), and the new layout renumbered them (X0 and
  X13). Fix: the bench finds the two pair devices in the netlist before its first run (the
  nfet_01v8 with drain on TP and gate on TN, and the reverse, exactly one of each) and writes
  their names into the point deck.

## Device voltages (design review DR17, DR27, DR33)

- **Buffer gates and off bank switches over 1.8 V at the fast corners.** Symptom: top bench, code 0,
  VCTRL VDD - 0.2 V: the buffer pair's gate-bulk and the off bank switch's gate-drain reached
  2.01 V at ff (1.32 V, 70 C), and 2.09 V at ff, 1.32 V, 0 C with low R and C (tank 3429 mVpp).
  Cause: the 10 um coupling MIMs (206 fF against ~55 fF on the gate node) put ~75 % of the tank's
  swing onto gates biased at VDD, and each off switch's inner nodes sat at VDD through 20 kohm and
  swung with the tank above it. Fix: coupling MIMs 4.6 um, so about half the swing reaches the
  gates, which stay at VDD to keep the buffer's tail in saturation at ss, 1.08 V; the off level
  is 0.7 VDD from a resistor divider on each bit's inverter. The worst is now 1.75 V (buffer
  gate-bulk, fast and cold crossing).
- **Design centre at the edge of its window after the coupling MIMs shrank.** Symptom: the top
  bench's design centre read 2.1545 GHz at tt (2.14 GHz +- 15 MHz) and ss_hot's cover margin fell
  from +23.6 to +20.6 MHz. Cause: the smaller MIMs took ~25 fF off each tank node (the buffer's load per side 49-56 -> 28 fF). Fix: the fixed
  MIMs 16.75 -> 16.8 um: 2.151 GHz, and every corner's cover margin +21 MHz or more.
- **Off bank level sagged at the slow, cold corners.** Symptom: at ss_lowrc (code 0, VCTRL
  VDD - 0.2 V) the off switch's inner nodes swung from -0.15 to 1.06 V about 0.40 V, where 0.7 VDD
  (0.76 V) was meant; at ss they touched 0.02 V. Cause: the bit inverter's pfet (1 um, minimum L)
  held its output at only 0.56 V of 1.08 V at ss, 0 C against the divider's 18 uA (high_po,
  17 + 2 x 22 kohm). Fix: a 4 um pull-up (two 2 um fingers), with the bank's inverter row redrawn
  so that it fits. Top bench on the extracted core of commit 82d01f9, 1.08 V: at ss_lowrc, code 0,
  VCTRL VDD - 0.2 V, the inverter output is 0.977 V and the off nodes' trough 0.139 V above VSS
  (peak 1.332 V, t90 19.4 ns); at ss, code 0, VCTRL VDD - 0.2 V, the trough is 0.243 V (t90
  20.9 ns); at ss, code 3, VCTRL 0.2 V the envelope settles (t90 35.6 ns, 1496 mVpp). At the fast,
  cold crossing (x_ff_1v32_cold, codes 0 and 3, both VCTRL ends) the off switch's gate-drain reaches
  1.693 V and the worst device stays the buffer's gate-bulk at 1.750 V.
- **A light divider held the off level but loosened the on bits (tried, withdrawn).** Symptom: with
  the divider in xhigh_po (107 + 2 x 109 kohm, 0.67 VDD, ~4 uA) the off nodes' trough rose to
  0.17 V above VSS at ss_lowrc and the fast, cold crossing stayed at 1.75 V, but at ss, code 3,
  VCTRL 0.2 V the tank's envelope never settled (it moved -3.7 % / +3.0 % in the top bench's last
  window, 1299 against 1496 mVpp) and start-up at 1.0 V took 70.9 ns (CI run of commit 8de0fc5).
  Cause: an on bit's inner nodes reach VSS only through the divider, 72 kohm where the high_po
  divider gave 12 kohm; the tank's common mode drives them below VSS, the switch's junctions
  rectify, and the level they pump up slowly opens the switch. Fix: the high_po divider is back,
  and the off level is held by a stronger pull-up instead (note above).

## Divide-by-two (resvane_div2)

Figures are schematic runs of `signoff sim signoff/resvane_div2.toml div2 --corner C`.

- **Free-running at 1.5 GHz.** Symptom: with equal track and hold clock devices (16 um each) the
  output periods at 1.5 GHz in were 0.35 to 0.48 of 2/f_in at ss_hot, ss_lowrc and ff (the latches
  ran free near 2.5 GHz of input), while 2.14 and 3.0 GHz divided. Cause: the 400 mVpp sine behind
  460 ohm leaves about 300 mVpp differential at the clock gates, so the tail-less latches never turn
  either pair off, and around each clock crossing the two latches form a free-running ring. Fix: the
  hold clock devices carry twice the track current, so at the crossing the hold pair wins and the
  latch keeps its state until the clock favours the track pair. A ratio of 1.5 still slipped at
  ss_lowrc; 2 divides at both frequencies at every corner.
- **Slow first periods after EN.** Symptom: the first output period came 3.5-4 ns after EN at tt, and
  the supply current took 3 ns to rise. Cause: the pfet of the inverter that drives the enable
  switches (2 um, standard threshold) raised their gates in about 1 ns, and the clock gates drooped
  when the clock devices took their channel charge, recovering through 21 kohm (2.7 ns). The preset
  difference had gone before the latches had current. Fix: a wider driver, bias resistors of a few
  kohm, and the preset device's gate released through a weak inverter after the enable switches
  close.
- **Enable driver at ss_lowrc.** Symptom: t_div 4.19 ns at ss_lowrc (limit 5) with the wider clock
  devices, against 2.8 ns at ss. Cause: the standard pfet (12 um) that drives the 144 um of enable
  switches needed 1.5 ns at 1.08 V, 0 C. Fix: pfet_01v8_lvt (16 um, L = 0.35 um): 2.79 ns.
- **Quadrature under mismatch.** Symptom: 3.22 deg, the worst of 10 mismatch samples at tt (limit 3),
  sigma 1.9 deg, with 12 um and 24 um clock devices. Cause: the latch switches where the track
  current overtakes the hold current, so a clock device's offset moves the switching time by its
  share of the offset over the clock's slope at the gate (a track clock device made 1 % wider moved
  the Q phase by 0.27 deg at tt). Wider data pairs (24 um) or clock devices half as wide again (36
  and 72 um) gave little (2.43 and 2.52 deg). Fix: the clock devices and their enable switches twice
  as wide, with 14 um coupling MIMs: 2.58 deg in that run, 1.38 deg over the seeds of the
  sign-off run.

Drawn and extracted (`layout/div2.tcl`; `signoff run signoff/resvane_div2.toml` and `signoff sim
... div2 --corner C` on the merged extraction):

- **Quadrature error of the drawn block.** Symptom: 2.90 deg at tt (limit 2) and 5.44 deg over the
  mismatch samples (limit 3), where the schematic gave 0.002 and 1.38 deg. Cause: the four output
  buses ran side by side at a 1 um pitch across the whole block, so IP and QN, the middle ones,
  carried 40 fF and IN and QP 34 fF. Fix: the buses shortened to the far latch's track gates, a
  VDDD line below and above them so that every bus has two neighbours, and a 1.6 um pitch: 0.75 deg
  at tt and 2.53 deg over the samples.
- **3 GHz at ss and ss_hot.** Symptom: at 3.0 GHz in the drawn divider ran free at ss and ss_hot
  (output periods 1.1 to 1.8 of 2/f_in), while tt, ss_lowrc and ff divided. The clock at the gates
  was the schematic's (about 230 mVpp). Cause: the wiring on the outputs, about 30 fF a side at
  first, slowed the latches below 3 GHz in the slow corners. With the output nets' wiring removed
  from the extraction the block divided at ss and ss_hot; with it halved it divided at ss, and
  removing the clock gates' wiring changed nothing. The layout took it from 30-40 fF to 26 fF (the
  presets moved beside the pairs, so that their drains no longer climb past the clock buses, the
  buses shortened, the pins beside the presets); about 10 fF of the rest is the pairs' own finger
  strips. That was not enough. Fix: the loads from 1 kohm to 0.7 kohm (l = 20 -> 14 um). 0.85 and
  0.8 kohm divided at ss but not at ss_hot. The swing is still 542 mVpp at ss_lowrc (limit 300).
