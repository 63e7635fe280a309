# Resvane: build, plane, tests and sign-off.
#   make          netlist the xschem top (build/xschem/resvane_vco.spice) and the divider
#                 (build/xschem/resvane_div2.spice), and compile the Verilog-A model
#                 (build/model/resvane_vco.osdi, OpenVAF)
#   make layout   draw the core in Magic (build/layout/resvane_core.mag and .gds)
#   make extract  extract it and merge its parallel fingers (build/extracted/resvane_core.merged.spice)
#   make layout-div2 / extract-div2  the same for the divider (build/layout_div2/,
#                 build/extracted/resvane_div2.merged.spice)
#   make plane    regenerate design/plane.txt and design/plane.png (ngspice, ~30 s)
#   make div2-plot   redraw docs/div2_start.png from a signoff run of the divider (DIV2_RUN)
#   make plots    redraw the datasheet's curves (docs/tuning.png, startup.png, budget.png) from a
#                 signoff run (RUN=build/signoff/resvane) and print its tables (datasheet_figures.py)
#   make model-loop  the model's example loop (benches/model_loop.sp) and docs/model_loop.png
#   make model-cards the model's fitted cards at every corner (model/cards/) from a signoff run (RUN)
#   make layout-png  redraw docs/layout.png from the drawn core
#   make div2-layout-png  redraw docs/div2_layout.png from the drawn divider
#   make supply-cuts count the supply network's via cuts in the drawn core (layout/count_cuts.py);
#                 make div2-supply-cuts the same for the divider
#   make check    the test command: build, the tests, the signoff runs (core, macro, divider), pending
# Review runs outside CI (signoff sim; results recorded in docs/): review-startup (DR15),
# review-supply (the supply network's current, DR25), review-stress (device voltages at the
# crossings, DR27), review-enable (DR23), review-powerup (start-up after a supply ramp),
# review-startup-1v0, review-crossings, review-mismatch, review-kvco9 (DR19), review-disable (DR21),
# review-iref-sink (DR24), review-pn-vctrl, review-pn-corners and review-pn-crossings (the estimate
# across VCTRL, and where the PLL locks at every corner and crossing).
PYTHON ?= python3
XSCHEM_NET = build/xschem/resvane_vco.spice
XSCHEM_DIV = build/xschem/resvane_div2.spice

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT = build/layout/resvane_core.mag

MODEL_OSDI = build/model/resvane_vco.osdi

all: $(XSCHEM_NET) $(XSCHEM_DIV) $(MODEL_OSDI)

# The Verilog-A model, compiled by OpenVAF (a missing openvaf fails the build).
$(MODEL_OSDI): model/resvane_vco.va
	mkdir -p build/model
	openvaf $< -o $@
	test -s $@

# The drawn core: Magic in batch runs the top script, which sources the three block scripts.
layout: $(LAYOUT)
$(LAYOUT): layout/resvane_core.tcl layout/tank.tcl layout/tail.tcl layout/buf.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/resvane_core.tcl </dev/null > magic.log 2>&1
	test -s $@ && test -s build/layout/resvane_core.gds

# The netlist the benches simulate: signoff's extraction of the core (capacitance only) with its
# parallel fingers merged into multiplied instances (layout/merge_parallel.py).
EXTRACTED = build/extracted/resvane_core.merged.spice
extract: $(EXTRACTED)
$(EXTRACTED): $(LAYOUT) layout/merge_parallel.py layout/extract.toml $(wildcard circuit/*.spice)
	rm -f build/extracted/resvane_core.spice
	signoff extract layout/extract.toml resvane_core
	$(PYTHON) layout/merge_parallel.py build/extracted/resvane_core.spice $@

# The drawn divider, in its own folder (make layout empties build/layout).
LAYOUT_DIV2 = build/layout_div2/resvane_div2.mag
layout-div2: $(LAYOUT_DIV2)
$(LAYOUT_DIV2): layout/div2.tcl
	rm -rf build/layout_div2 && mkdir -p build/layout_div2
	cd build/layout_div2 && $(MAGIC) ../../layout/div2.tcl </dev/null > magic.log 2>&1
	test -s $@ && test -s build/layout_div2/resvane_div2.gds

EXTRACTED_DIV2 = build/extracted/resvane_div2.merged.spice
extract-div2: $(EXTRACTED_DIV2)
$(EXTRACTED_DIV2): $(LAYOUT_DIV2) layout/merge_parallel.py layout/extract_div2.toml circuit/resvane_div2.spice
	rm -f build/extracted/resvane_div2.spice
	signoff extract layout/extract_div2.toml resvane_div2
	$(PYTHON) layout/merge_parallel.py build/extracted/resvane_div2.spice $@

# xschem needs a .xschem folder in HOME (CI runs with an empty HOME).
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	mkdir -p build/xschem "$(HOME)/.xschem"
	rm -f $@
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	test -s $@
$(XSCHEM_NET): xschem/resvane_core.sym xschem/resvane_ind.sym
$(XSCHEM_DIV): xschem/resvane_div2.sym

plane:
	$(PYTHON) design/plane.py --work build/plane

test: all
	$(PYTHON) -m pytest -q tests

signoff: all extract extract-div2
	signoff run signoff/resvane_core.toml
	signoff run signoff/resvane.toml
	signoff run signoff/resvane_div2.toml

check: test signoff
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

RUN ?= build/signoff/resvane
RUN_LABEL ?= extracted core and lumped coil, signoff run
RUN_NAME ?= $(RUN)
plots:
	$(PYTHON) docs/plot_tuning.py --run $(RUN) --label "$(RUN_LABEL)"
	$(PYTHON) docs/plot_startup.py --run $(RUN) --label "$(RUN_LABEL)"
	$(PYTHON) docs/plot_budget.py --run $(RUN) --label "$(RUN_LABEL)"
	$(PYTHON) docs/datasheet_figures.py --run $(RUN)

# The layout picture for the datasheet (KLayout's Python: $PYTHON_EXE has the klayout module).
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
layout-png: $(LAYOUT)
	$(PYTHON_KLAYOUT) docs/plot_layout.py --gds build/layout/resvane_core.gds --out docs/layout.png

div2-layout-png: $(LAYOUT_DIV2)
	$(PYTHON_KLAYOUT) docs/plot_layout.py --gds build/layout_div2/resvane_div2.gds --cell resvane_div2 \
	  --out docs/div2_layout.png

# The via cuts of the supply network, behind the supply leads and the current-density table.
supply-cuts: $(LAYOUT)
	$(PYTHON_KLAYOUT) layout/count_cuts.py --gds build/layout/resvane_core.gds

div2-supply-cuts: $(LAYOUT_DIV2)
	$(PYTHON_KLAYOUT) layout/count_cuts.py --block div2 --gds build/layout_div2/resvane_div2.gds

clean:
	rm -rf build

# Review runs. Each corner is its own signoff sim call with VDD given explicitly, so that the
# start-up rows collapse to the one point asked for (startup_1v0 at 1.0 V would otherwise double
# every run). Output: build/review/NAME/CORNER/spec/table.md and each run's folder. signoff sim
# exits non-zero when a row is missed or unmeasured, which some of these cases are meant to show:
# the call goes on to the next case and says so (REVIEW_NOTE); the tables in docs/ say which.
CORNER_VDD = tt:1.2 ss:1.08 ss_hot:1.08 ss_lowrc:1.08 ff:1.32
corners = $(foreach cv,$(CORNER_VDD),$(firstword $(subst :, ,$(cv))))
vdd_of = $(patsubst $(1):%,%,$(filter $(1):%,$(CORNER_VDD)))
SIM = signoff sim signoff/resvane.toml
REVIEW_NOTE = echo "review: signoff sim ended non-zero (a row missed or not measured; see its table)"
# The top bench's plain start (no supply ramp, the bench's bit drive and sink): without it a review
# run of another condition also runs the points of the power-up row (startup_powerup).
TOP_PLAIN = --at tramp=0 --at bdrive=0 --at sink=0
J ?= 3
comma = ,

# DR15: t90 with no kick, the kick and ten times it, band 3, VCTRL 0.2 V, at tt, ss_hot and ff.
review-startup: all extract
	$(foreach c,tt ss_hot ff,$(SIM) top --corner $(c) --samples 0 $(TOP_PLAIN) --at vdd=$(call vdd_of,$(c)) \
	  --at band=3 --at vc=0 --at kick=0,1,10 -j $(J) --out build/review/startup/$(c) \
	  || $(REVIEW_NOTE);)

# DR23: the reference rising with EN; EN low for 1 us then high; the reference leading EN by
# 200, 300 and 400 ns. Band 3, VCTRL 0.2 V, every corner (make -j5 review-enable runs them at once).
review-enable: $(addprefix review-enable-,$(corners))
review-enable-%: all extract
	$(SIM) top --corner $* --samples 0 $(TOP_PLAIN) --at vdd=$(call vdd_of,$*) --at band=3 --at vc=0 --at tref=5e-9 \
	  -j $(J) --out build/review/enable_with_en/$* || $(REVIEW_NOTE); \
	$(SIM) top --corner $* --samples 0 $(TOP_PLAIN) --at vdd=$(call vdd_of,$*) --at band=3 --at vc=0 --at toff=100e-9 \
	  -j $(J) --out build/review/enable_relow/$* || $(REVIEW_NOTE); \
	$(SIM) top --corner $* --samples 0 $(TOP_PLAIN) --at vdd=$(call vdd_of,$*) --at band=3 --at vc=0 --at tref=5e-9 \
	  --at ten=205e-9,305e-9,405e-9 -j $(J) --out build/review/enable_lead/$* || $(REVIEW_NOTE)

# DR23, the least lead alone: the reference rising 300 ns before EN, every corner.
review-enable-lead: $(addprefix review-enable-lead-,$(corners))
review-enable-lead-%: all extract
	$(SIM) top --corner $* --samples 0 $(TOP_PLAIN) --at vdd=$(call vdd_of,$*) --at band=3 --at vc=0 --at tref=5e-9 \
	  --at ten=305e-9 -j $(J) --out build/review/enable_lead300/$* || $(REVIEW_NOTE)

# Start-up after a power-up (top bench, tramp): the start-up row's four points after a 10 ns and a
# 1 us supply ramp, every corner, with the bench's 1 kohm bit drive and simple mirror sink (the
# sign-off row startup_powerup runs the standard-cell bit drive and the cascoded sink).
review-powerup: $(addprefix review-powerup-,$(corners))
review-powerup-%: all extract
	$(SIM) top --corner $* --samples 0 --at vdd=$(call vdd_of,$*) --at band=0,3 --at vc=0,1 \
	  --at tramp=1e-8,1e-6 --at bdrive=0 --at sink=0 -j $(J) --out build/review/powerup/$* || $(REVIEW_NOTE)

# The stretch start-up at 1.0 V, ss, 0 C at the start-up row's four points (the row startup_1v0
# runs the design centre alone).
review-startup-1v0: all extract
	$(SIM) top --corner ss --samples 0 $(TOP_PLAIN) --at vdd=1.0 --at band=0,3 --at vc=0,1 -j $(J) \
	  --out build/review/startup_1v0 || $(REVIEW_NOTE)

# The crossings (review/crossings.toml): gain, tune and the start-up points of top, each crossing.
review-crossings: all extract
	for c in x_ss_1v32 x_ff_1v08 x_ss_lowrc_hot x_ff_highrc x_tt_0c x_tt_70c; do \
	  signoff sim review/crossings.toml gain tune top --corner $$c --samples 0 -j $(J) \
	    --out build/review/crossings/$$c || $(REVIEW_NOTE); done

# Device voltages at the crossings (review/crossings.toml): top at the start-up row's four points
# and at the design centre of each crossing; make -j4 review-stress runs four crossings at once.
# docs/datasheet_figures.py --only stress_device --review build/review/stress/*/* reads them.
CROSSING_VDD = x_ss_1v32:1.32 x_ff_1v08:1.08 x_ss_lowrc_hot:1.08 x_ff_highrc:1.32 x_tt_0c:1.2 \
  x_tt_70c:1.2 x_ff_1v32_cold:1.32 x_ss_1v32_lowrc:1.32
crossings = $(foreach cv,$(CROSSING_VDD),$(firstword $(subst :, ,$(cv))))
crossing_vdd = $(patsubst $(1):%,%,$(filter $(1):%,$(CROSSING_VDD)))
review-stress: $(addprefix review-stress-,$(crossings))
review-stress-%: all extract
	signoff sim review/crossings.toml top --corner $* --samples 0 $(TOP_PLAIN) --at vdd=$(call crossing_vdd,$*) \
	  --at band=0,3 --at vc=0,1 -j 2 --out build/review/stress/$*/start || $(REVIEW_NOTE)
	signoff sim review/crossings.toml top --corner $* --samples 0 $(TOP_PLAIN) --at vdd=$(call crossing_vdd,$*) \
	  --at band=1 --at vc=0.5 -j 1 --out build/review/stress/$*/centre || $(REVIEW_NOTE)

# The supply network's highest current (docs/layout.md): top at the fast corner and at the fast,
# cold crossing (review/crossings.toml), both band ends at both VCTRL ends.
review-supply: all extract
	signoff sim review/crossings.toml top --corner ff,x_ff_1v32_cold --samples 0 $(TOP_PLAIN) --at vdd=1.32 \
	  --at band=0,3 --at vc=0,1 -j $(J) --out build/review/supply || $(REVIEW_NOTE)

# Mismatch (review/mismatch.toml): 10 fixed-seed samples of gain at ss_hot and of tune at ss_lowrc.
review-mismatch: all extract
	signoff sim review/mismatch.toml gain --corner ss_hot -j $(J) --out build/review/mismatch_gain \
	  || $(REVIEW_NOTE)
	signoff sim review/mismatch.toml tune --corner ss_lowrc -j $(J) --out build/review/mismatch_tune \
	  || $(REVIEW_NOTE)

# DR19: nine control voltages per band at every corner (tune bench, npts = 9).
review-kvco9: all extract
	$(SIM) tune --at npts=9 -j $(J) --out build/review/kvco9 || $(REVIEW_NOTE)

# The model's example loop (benches/model_loop.sp; an example of using the model, not a sign-off
# bench): run from build/model_loop/, where the deck loads ../model/resvane_vco.osdi; then its lock
# figures (post/model_loop.py, non-zero when it does not lock) and docs/model_loop.png (matplotlib).
model-loop: $(MODEL_OSDI)
	rm -rf build/model_loop && mkdir -p build/model_loop
	cd build/model_loop && ngspice -b ../../benches/model_loop.sp > model_loop.log 2>&1 \
	  || { tail -20 model_loop.log; exit 1; }
	test -s build/model_loop/model_loop.dat
	$(PYTHON) post/model_loop.py --dat build/model_loop/model_loop.dat
	$(PYTHON) docs/plot_model_loop.py --dat build/model_loop/model_loop.dat --out docs/model_loop.png

# The model's cards at every corner, from the model bench of a signoff run (RUN): model/fit.py's
# output copied to model/cards/CORNER.inc under a line that names the run (generated; committed).
model-cards:
	mkdir -p model/cards
	for c in $(corners); do \
	  test -s $(RUN)/spec/model/$$c/model.inc || { echo "no $(RUN)/spec/model/$$c/model.inc"; exit 1; }; \
	  { echo "* Generated by model/fit.py in the model bench (benches/model/model_bench.py) of the signoff run"; \
	    echo "* $(RUN_NAME), corner $$c; do not edit by hand (make model-cards RUN=... RUN_NAME=...)."; \
	    cat $(RUN)/spec/model/$$c/model.inc; } > model/cards/$$c.inc; done

# DR21: EN falling 100 ns after it rose and staying low for 1 us (top bench, toff), at the design
# centre, every corner: the turn-off time and the disabled supply current.
review-disable: $(addprefix review-disable-,$(corners))
review-disable-%: all extract
	$(SIM) top --corner $* --samples 0 $(TOP_PLAIN) --at vdd=$(call vdd_of,$*) --at band=1 --at vc=0.5 --at toff=100e-9 \
	  -j $(J) --out build/review/disable/$* || $(REVIEW_NOTE)

# The phase-noise estimate where the PLL locks (the worst of 2.11, 2.14 and 2.17 GHz in the
# covering code) at every corner, one corner a call; the bench runs J ngspice runs at once.
review-pn-corners: $(addprefix review-pn-corners-,$(corners))
review-pn-corners-%: all extract
	RESVANE_JOBS=$(J) $(SIM) pnoise --corner $* --samples 0 --out build/review/pn_corners/$* \
	  || $(REVIEW_NOTE)

# The same at the crossings (review/crossings.toml), x_ff_1v32_cold included.
review-pn-crossings: $(addprefix review-pn-crossings-,$(crossings))
review-pn-crossings-%: all extract
	RESVANE_JOBS=$(J) signoff sim review/crossings.toml pnoise --corner $* --samples 0 \
	  --out build/review/pn_crossings/$* || $(REVIEW_NOTE)

# DR24: the IREF pin with the bench's simple mirror sink (sink = 0, as in sign-off) and with a
# wide-swing cascoded sink (sink = 1, benches/lib/iref_sink_cascode.spice), at the design centre,
# every corner: the pin's level, the reference current and the tail current with each.
review-iref-sink: $(addprefix review-iref-sink-,$(corners))
review-iref-sink-%: all extract
	$(SIM) top --corner $* --samples 0 --at tramp=0 --at bdrive=0 --at vdd=$(call vdd_of,$*) --at band=1 --at vc=0.5 --at sink=0,1 \
	  -j $(J) --out build/review/iref_sink/$* || $(REVIEW_NOTE)

# The phase-noise estimate across VCTRL in the code that covers the carrier at tt (code 1): the
# steepest and the flattest control voltages are among the five tune points. Given band and vc, the
# bench skips its search and runs the point alone, one ngspice run per point.
review-pn-vctrl: all extract
	RESVANE_JOBS=1 $(SIM) pnoise --corner tt --samples 0 --at band=1 --at vc=0,0.25,0.5,0.75,1 -j $(J) \
	  --out build/review/pn_vctrl || $(REVIEW_NOTE)

# The divider's start from EN for the datasheet (docs/datasheet.md, matplotlib), from a signoff run of its configuration.
DIV2_RUN ?= build/signoff/resvane_div2
DIV2_LABEL ?= extracted, signoff run
div2-plot:
	$(PYTHON) docs/plot_div2.py --run $(DIV2_RUN) --label "$(DIV2_LABEL)"

# The divider's bench at every crossing (review/div2_crossings.toml), J runs at once.
review-div2-crossings: all extract-div2
	signoff sim review/div2_crossings.toml div2 --corner $(subst $(eval) ,$(comma),$(crossings)) --samples 0 \
	  -j $(J) --out build/review/div2_crossings || $(REVIEW_NOTE)

.PHONY: all layout extract layout-div2 extract-div2 div2-layout-png div2-supply-cuts layout-png supply-cuts plane plots test signoff check clean review-startup review-enable review-crossings \
	review-mismatch review-kvco9 review-supply review-stress review-enable-lead review-powerup review-startup-1v0 review-disable review-pn-vctrl review-iref-sink review-pn-corners review-pn-crossings review-div2-crossings div2-plot model-loop model-cards
