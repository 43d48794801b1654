# ==============================================================================
# Makefile : netlists, demo and tests of the ISLET channel
# ==============================================================================

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; the kit's folder comes from the environment)
endif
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
# Model and trim logic
# ------------------------------------------------------------------------------
# The model benches run the Verilator build of the model's testbench. The
# kit's cell models bring the trim logic's clock gate.

CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MODEL_SOURCES := model/islet_model_tb.sv model/islet_model.sv rtl/islet_trim.sv

.PHONY: model

model: build/model/Vislet_model_tb

build/model/Vislet_model_tb: $(MODEL_SOURCES)
	rm -rf build/model
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -Wno-SPECIFYIGN \
	  -CFLAGS -O2 --top-module islet_model_tb -Mdir build/model -j 2 \
	  $(MODEL_SOURCES) $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v > /dev/null
	test -x $@

# The power bench runs the routed logic on the kit's transistor-level cells,
# with the wire capacitance of its SPEF. OpenROAD's write_cdl lists the
# instances on the kit's CDL, and cdl_netlist.py checks them against the
# SPICE cells, orders the ports and adds the wire loads, which CDL does not
# carry. The flow takes about two minutes.

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_CDL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
FLOW_RESULTS  := build/flow/results/ihp-sg13g2/islet_trim/base
FLOW_SOURCES  := rtl/islet_trim.sv $(wildcard flow/*)

.PHONY: trim-netlist

trim-netlist: build/trim/islet_trim.spice

build/trim/islet_trim.spice: $(FLOW_SOURCES)
	bash flow/flow.sh
	@mkdir -p build/trim
	FINAL_DIR=$(FLOW_RESULTS) CDL_MASTERS=$(STDCELL_CDL) CDL_OUTPUT=build/trim/islet_trim.cdl \
	  openroad -exit -no_init -threads 1 flow/write_cdl.tcl > build/trim/write_cdl.log 2>&1
	test -s build/trim/islet_trim.cdl
	$(PYTHON) flow/cdl_netlist.py build/trim/islet_trim.cdl $(STDCELL_SPICE) \
	  $(FLOW_RESULTS)/6_final.spef $@

# The logic bench reads model/typical.par, the parameters that the model
# bench writes at tt and 10 nA. Its header names this command and the commit.

TYPICAL_RUN := signoff sim signoff/islet.toml model --corner tt --at ileak=10n -j 1 --out build/typical_par

.PHONY: typical-par

typical-par: netlist layout model
	rm -rf build/typical_par
	-$(TYPICAL_RUN)
	$(PYTHON) bench/typical_par.py build/typical_par model/typical.par "$(TYPICAL_RUN)"

# The cosim bench runs the logic in Icarus through d_cosim. The cell models
# are read as libraries, so only the clock gate is elaborated; Icarus prints a
# "sorry" line for each specify path of theirs that it ignores.

COSIM_VVP := build/cosim/islet_trim.vvp

.PHONY: cosim

cosim: $(COSIM_VVP)

$(COSIM_VVP): bench/cosim_top.sv rtl/islet_trim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s cosim_top -o $@ bench/cosim_top.sv rtl/islet_trim.sv \
	  -l $(CELL_MODELS)/sg13g2_stdcell.v -l $(CELL_MODELS)/sg13g2_udp.v

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# The pulse and noise runs are made here, JOBS at a time. The trim plot reads
# the 30 samples of the last signoff run of islet.toml, and TRIM_RUN=yes runs
# them here instead (about 15 minutes on 2 cores). The search plot follows one
# pixel, 180 e above the injected charge at code 8, through the model's search.

TRIM_RUN ?=

.PHONY: plots plot-tools

plot-tools:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -c 'import matplotlib'

build/plots/search.csv: build/model/Vislet_model_tb model/typical.par
	@mkdir -p build/plots
	printf '1180.1 66 66\n' > build/plots/search_pixel.txt
	build/model/Vislet_model_tb +params=model/typical.par +mode=search \
	  +pixels=build/plots/search_pixel.txt +trace=$@ > build/plots/search.log
	test -s $@

plots: netlist layout plot-tools build/plots/search.csv
	$(PYTHON) bench/plots.py -j $(JOBS) $(if $(TRIM_RUN),--trim-run) --search-csv build/plots/search.csv

# ------------------------------------------------------------------------------
# Demo and tests
# ------------------------------------------------------------------------------

demo: netlist layout
	signoff sim signoff/islet.toml hits --corner tt

# each noise source's share of the 1 nA ENC at slow_hot, outside CI
NOISE_RUN := build/noise_devices/spec/noise_devices/slow_hot
.PHONY: noise-devices
noise-devices: netlist layout
	signoff sim signoff/islet.toml noise_devices --corner slow_hot --out build/noise_devices
	$(PYTHON) bench/noise_shares.py $(NOISE_RUN)/noise_devices.txt \
	  $$(sed -n 's/^per_e_v = //p' $(NOISE_RUN)/run.log)

# 64 injections on transistors at tt, outside CI (about a minute)
train: netlist layout
	signoff sim signoff/islet.toml train --corner tt

# leakage ramps from 0 to 10 nA in 1 us to 1 ms at tt, outside CI; the
# fastest ramp without a false hit goes into the datasheet
.PHONY: leakage-slew
leakage-slew: netlist layout
	signoff sim signoff/islet.toml leakage_slew --corner tt -j 1 --out build/leakage_slew

# every crossing corner of bench/crossings.toml, outside CI (11.5 minutes with
# JOBS=6), written to doc/crossings.rst
.PHONY: crossings
crossings: netlist layout
	$(PYTHON) bench/crossings.py -j $(JOBS)

unit:
	$(PYTHON) tests/run_tests.py

# every configuration runs, and a failure of either fails the target
CONFIGS := signoff/islet_core.toml signoff/islet.toml

signoff: netlist layout model cosim trim-netlist
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlist layout model cosim trim-netlist unit signoff

clean:
	rm -rf build
