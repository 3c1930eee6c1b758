# Towlok build

SHELL := /bin/bash
PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias pfd cp lf vco div2 div8 div4 drv
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlist venv check loop clean

all: loop

netlist: $(NETLISTS)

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
