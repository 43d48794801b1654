# ==============================================================================
# Makefile : netlists, demo and tests of the ISLET channel
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := islet_preamp islet_krum islet_discpair islet_disc islet_tdac islet_inject
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all netlist demo test unit signoff train clean

all: netlist

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------
# xschem writes the top cell with its .subckt lines commented out, so they are
# restored here; it can also exit 0 without a netlist, so the file is checked.

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	rm -f build/xschem/raw/$*.spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/raw $<
	grep -q '^\*\*\.subckt $* ' build/xschem/raw/$*.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

# ------------------------------------------------------------------------------
# Demo and tests
# ------------------------------------------------------------------------------

demo: netlist
	signoff sim signoff/islet.toml hits --corner tt

# 64 injections on transistors at tt, outside CI (about a minute)
train: netlist
	signoff sim signoff/islet.toml train --corner tt

unit:
	$(PYTHON) tests/run_tests.py

signoff: netlist
	signoff run signoff/islet.toml

test: netlist unit signoff

clean:
	rm -rf build
