# ==============================================================================
# Makefile : netlists, demo and tests of the ISLET channel
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := islet_preamp islet_krum islet_discpair islet_disc islet_tdac islet_inject
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON   ?= python3
JOBS     ?= 2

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
# Core layout
# ------------------------------------------------------------------------------
# Magic exits 0 when the script fails, so the GDS is removed first and must
# exist afterwards. The picture needs a python with the klayout module.

MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout:
	@mkdir -p build/layout
	rm -f build/layout/islet_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/islet_core.tcl < /dev/null
	test -s build/layout/islet_core.gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/plot_layout.py

# ------------------------------------------------------------------------------
# Demo and tests
# ------------------------------------------------------------------------------

demo: netlist layout
	signoff sim signoff/islet.toml hits --corner tt

# 64 injections on transistors at tt, outside CI (about a minute)
train: netlist layout
	signoff sim signoff/islet.toml train --corner tt

# every crossing corner of bench/crossings.toml, outside CI (11.5 minutes with
# JOBS=6), written to doc/crossings.rst
.PHONY: crossings
crossings: netlist layout
	$(PYTHON) bench/crossings.py -j $(JOBS)

unit:
	$(PYTHON) tests/run_tests.py

# every configuration runs, and a failure of either fails the target
CONFIGS := signoff/islet_core.toml signoff/islet.toml

signoff: netlist layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlist layout unit signoff

clean:
	rm -rf build
