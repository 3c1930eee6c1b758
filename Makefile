# Towlok build

SHELL := /bin/bash
PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias pfd cp lf vco div2 div8 div4 drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlist venv check loop bringup plots clean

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
loop: venv netlist
	signoff sim signoff/towlok.toml loop --corner tt; status=$$?; \
	$(PYTHON) -m towlok.report build/signoff/towlok.sim.loop build/plots && exit $$status

# Bring-up: the loop at tt with one block on transistors and the others as stand-ins
BRINGUP := bias pfd cp vco div2 div8 div4 drv
bringup: venv netlist
	@mkdir -p build/bringup
	@for block in $(BRINGUP); do \
	  others=$$(echo $(BRINGUP) | tr ' ' '\n' | grep -vx $$block | paste -sd, -); \
	  echo "loop at tt with $$block on transistors"; \
	  TOWLOK_STANDIN=$$others signoff sim signoff/towlok.toml loop --corner tt -j 1 \
	    --out build/bringup/$$block > build/bringup/$$block.log 2>&1 & \
	done; wait
	@for block in $(BRINGUP); do echo "== $$block"; grep "^loop tt" build/bringup/$$block.log || echo "no result, see build/bringup/$$block.log"; done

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

clean:
	rm -rf build
