# Resvane: build, plane, tests and sign-off.
#   make          netlist the xschem top (build/xschem/resvane_vco.spice)
#   make plane    regenerate design/plane.txt and design/plane.png (ngspice, ~30 s)
#   make plots    redraw docs/tuning.png from the last signoff run
#   make check    the test command: build, the post-script and netlist tests, signoff run, pending
PYTHON ?= python3
XSCHEM_NET = build/xschem/resvane_vco.spice

all: $(XSCHEM_NET)

# xschem needs a .xschem folder in HOME (CI runs with an empty HOME).
$(XSCHEM_NET): xschem/resvane_vco.sch xschem/resvane_core.sym xschem/resvane_ind.sym xschem/xschemrc
	mkdir -p build/xschem "$(HOME)/.xschem"
	rm -f $@
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	test -s $@

plane:
	$(PYTHON) design/plane.py --work build/plane

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/resvane.toml

check: test signoff
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

plots:
	$(PYTHON) docs/plot_tuning.py --run build/signoff/resvane

clean:
	rm -rf build

.PHONY: all plane plots test signoff check clean
