# Towlok build

SHELL := /bin/bash
PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias pfd cp lf vco div2 div8 div4 drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlist venv check loop loop-full ripple bringup plots logic clean trim crossings drift layout layout-plot extract ref-path-table

all: loop

netlist: $(NETLISTS)

# Python environment
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Tests of the measurement and loop code
check: venv netlist
	$(PYTHON) -m pytest -q tests

# Whole transistor loop at tt, its plots and the results table
# The plots are made whatever the verdict, and the target then ends with signoff's own status.
loop: venv netlist extract
	signoff sim signoff/towlok.toml loop --corner tt; status=$$?; \
	$(PYTHON) -m towlok.report build/signoff/towlok.sim.loop build/plots && exit $$status

# Whole transistor loop for 1 us at tt, outside CI, with its plots and table
# It takes about 47 minutes of one core at tt; sign-off runs the settling and transistor runs instead.
loop-full: venv netlist extract
	signoff sim longruns/towlok.toml loop --corner tt -j 1 --out build/longruns; status=$$?; \
	$(PYTHON) -m towlok.report build/longruns build/longruns/plots && exit $$status

# Ripple bench, outside CI: the whole transistor loop in lock with and without 20 mV pp of 10 MHz on the
# shared rail, two runs of 340 ns side by side, then the model's ripple inputs at the same corner
# (doc/model.rst, Ripple bench). ff_cold took 23 minutes on two cores.
RIPPLE_CORNERS ?= ff_cold
ripple: venv netlist extract
	@for corner in $(RIPPLE_CORNERS); do \
	  echo "ripple bench at $$corner"; \
	  TOWLOK_JOBS=$${TOWLOK_JOBS:-2} signoff sim longruns/ripple.toml ripple --corner $$corner -j 1 \
	    --out build/ripple/$$corner || exit 1; \
	  TOWLOK_JOBS=$${TOWLOK_JOBS:-2} signoff sim longruns/ripple.toml ripple_inputs --corner $$corner -j 1 \
	    --out build/ripple/inputs_$$corner || exit 1; \
	done

# Bring-up: the loop at tt with every block as a stand-in ("none"), then with one block on transistors
# and the others as stand-ins. The stand-ins are named on the bench's command line by the bring-up
# configuration, never through the sign-off one.
BRINGUP := bias pfd cp vco div2 div8 div4 drv
bringup: venv netlist
	@mkdir -p build/bringup
	@for block in none $(BRINGUP); do \
	  others=$$(echo $(BRINGUP) | tr ' ' '\n' | grep -vx $$block | paste -sd, -); \
	  echo "loop at tt with $$block on transistors"; \
	  signoff sim bringup/towlok.toml loop --corner tt -j 1 -D standin=$$others \
	    --out build/bringup/$$block > build/bringup/$$block.log 2>&1 & \
	done; wait
	@for block in none $(BRINGUP); do echo "== $$block"; grep "^loop tt" build/bringup/$$block.log || echo "no result, see build/bringup/$$block.log"; done

# Nominal delay of the detector's reference replica path at each corner and vctrl, which the pump
# bench takes out of its pin zero; rerun it after any change to the detector, div8 or the bias
ref-path-table: venv netlist extract
	$(PYTHON) -m towlok.refpath --table

# Pump-trim table: the calibrate bench at the three corners, then the table
# Each corner takes about 15 minutes of one core; TRIM_JOBS=3 runs them side by side.
TRIM_CORNERS := tt ss_hot ff_cold
TRIM_JOBS ?= 1
trim: venv netlist
	printf '%s\n' $(TRIM_CORNERS) | xargs -P $(TRIM_JOBS) -I{} \
	  signoff sim calibrate/calibrate.toml calibrate --corner {} -j 1 --out build/trim/{}
	$(PYTHON) -m towlok.trim combine build/trim

# Crossing corners, outside CI: the short benches through signoff, then every block deck
# The target ends with a failure while any crossing case is open.
CROSSING_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs ss_bcs_hot
CROSSING_JOBS ?= 4
crossings: venv netlist
	@mkdir -p build/crossings
	signoff run crossings/crossings.toml -j $(CROSSING_JOBS) --out build/crossings/signoff \
	  > build/crossings/signoff.log 2>&1; tail -3 build/crossings/signoff.log
	printf '%s\n' $(CROSSING_CORNERS) | xargs -P $(CROSSING_JOBS) -I{} \
	  sh -c 'echo "block decks at {}"; benches/blocks/run {} benches/blocks/*.sp > build/crossings/blocks_{}.log 2>&1; true'
	$(PYTHON) -m towlok.crossings build/crossings

# Drift case, outside CI: the oscillator bench at tt and 1.2 V at -40 and 125 C, then the model locks
# at one end and ramps to the other, both ways. Each corner takes about 4 minutes on three cores;
# DRIFT_JOBS=2 runs them side by side. DRIFT_BENCH=calibrate takes the band curves of the calibrate
# bench instead (0.3 to 0.9 V, about 10 minutes a corner).
DRIFT_BENCH ?= vco
DRIFT_JOBS ?= 1
drift: venv netlist
	printf '%s\n' tt_cold tt_hot | xargs -P $(DRIFT_JOBS) -I{} \
	  signoff sim drift/drift.toml $(DRIFT_BENCH) --corner {} -j 1 --out build/drift/$(DRIFT_BENCH)_{}
	$(PYTHON) -m towlok.drift build/drift/$(DRIFT_BENCH)_tt_cold/spec/$(DRIFT_BENCH)/tt_cold \
	  build/drift/$(DRIFT_BENCH)_tt_hot/spec/$(DRIFT_BENCH)/tt_hot --out build/drift/$(DRIFT_BENCH)

# Logic synthesis with the kit's standard cells
# The run fails on a latch, an unmapped cell or a blackbox. TRIM_INCLUDE names the folder that holds
# trim_table.svh.
LOGIC_RTL := rtl/towlok_pkg.sv rtl/towlok_fb_domain.sv rtl/towlok_logic.sv
TRIM_INCLUDE ?= rtl
logic: $(LOGIC_RTL) $(TRIM_INCLUDE)/trim_table.svh rtl/synth.tcl
	@mkdir -p build/logic
	LOGIC_RTL="$(LOGIC_RTL)" TRIM_INCLUDE=$(TRIM_INCLUDE) yosys -q -l build/logic/yosys.log -c rtl/synth.tcl
	@awk '/ cells$$/ {print "logic cells = " $$1} /Chip area/ {print "logic area um2 = " $$NF}' build/logic/stat.txt

# Plots and table from the last whole sign-off run, for the README
plots: venv
	$(PYTHON) -m towlok.report build/signoff/towlok doc/plots

# Netlist one leaf cell
# xschem comments out the top cell's .subckt lines; they are restored so that SPICE above can use the cell.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist/raw -N $*.spice $<
	@! grep -n "IS MISSING\|^?" build/netlist/raw/$*.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist/raw/$*.spice > $@

# Pump layout: Magic draws it from the kit's device generators, then EXTBlock is added over the
# rppd bodies because Magic's GDS leaves it out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/cp.gds

build/layout/cp.gds: layout/cp.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cp.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep "^cp: " build/layout/magic.log
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# Pump extraction for the loop's benches: Magic's netlist with its equal parallel fingers joined
# into one device each, which simulates the same and 2.6 times faster
extract: build/layout/cp_joined.spice

build/layout/cp_joined.spice: build/layout/cp.gds build/netlist/cp.spice towlok/extraction.py | venv
	signoff extract signoff/cp.toml cp
	$(PYTHON) -m towlok.extraction build/extracted/cp.spice $@

# Picture of the pump layout for the design note
layout-plot: build/layout/cp.gds
	$(PYTHON_EXE) layout/plot.py $< doc/plots/cp_layout.png

clean:
	rm -rf build
