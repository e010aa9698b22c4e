# kahshelf build, simulation and sign-off

SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
OPENVAF ?= openvaf
CONFIGS := signoff/shelf.toml signoff/logcore.toml
NETLIST := build/netlist
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

# signoff's benches call python3, which must be the one with the packages
SIGNOFF ?= env PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

.PHONY: all build gds layout-plot sim test check signoff pending codes crossings mismatch blocks plots clean model-codes model-thd

all: build sim

build: $(VENV)/installed $(NETLIST)/test_decoder.sp gds build/model/shelf_core.osdi

# Python packages, in a venv that also sees the system's own
$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# Verilog-A model of the core, loaded by every simulation of signoff/shelf.toml
build/model/shelf_core.osdi: model/shelf_core.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# drawn core, build/gds/logcore.gds, remade on every build
gds: $(VENV)/installed
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/logcore.py build/gds/logcore.gds

# picture of the drawn core, doc/logcore.png
layout-plot: gds
	$(KLAYOUT_PYTHON) layout/plot_core.py build/gds/logcore.gds doc/logcore.png

$(NETLIST)/test_decoder.v: rtl/test_decoder.sv scripts/synth_decoder.tcl
	mkdir -p $(NETLIST)
	TMPDIR=/tmp yosys -q -c scripts/synth_decoder.tcl -- $@ rtl/test_decoder.sv

$(NETLIST)/test_decoder.sp: $(NETLIST)/test_decoder.v scripts/spice_decoder.tcl scripts/test_decoder_pins.v
	TMPDIR=/tmp yosys -q -c scripts/spice_decoder.tcl -- $@ $<

# whole circuit at typical, then its results table
sim: build
	$(SIGNOFF) sim signoff/shelf.toml tran --corner tt
	cat build/signoff/shelf.sim.tran/spec/table.md

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: build test signoff pending

# shelf and supply current at codes 0, 1, 16 and 31
codes: build
	$(SIGNOFF) sim signoff/shelf.toml codes --corner tt --at code=0,1,16,31

# shortest benches at the range crossings, each --at one end of one range
CROSSING_BENCHES := ac thd testpath loop headroom tuning_dac_block test_mux_block
CROSSING_CORES ?= 8
crossings: build
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_CORES) --corner slow --at temp=70 --out build/crossings/slow_70c
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_CORES) --corner slow --at vdd=1.32 --out build/crossings/slow_1v32
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_CORES) --corner fast --at temp=0 --out build/crossings/fast_0c
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_CORES) --corner fast --at vdd=1.08 --out build/crossings/fast_1v08
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_CORES) --corner slow_passive_bcs,fast_passive_wcs --out build/crossings/passives

# ac bench over 100 mismatch samples at typical, and the spread of shelf and f_upper
MISMATCH_SAMPLES := 100
mismatch: build
	$(SIGNOFF) sim signoff/shelf.toml ac --corner tt --samples $(MISMATCH_SAMPLES) --out build/mismatch
	$(PYTHON) -m kahshelf.mismatch build/mismatch/spec/values.csv

# block benches of the tuning DAC and the test mux at the three corners
blocks: build
	$(SIGNOFF) sim signoff/shelf.toml tuning_dac_block --corner tt,slow,fast
	$(SIGNOFF) sim signoff/shelf.toml test_mux_block --corner tt,slow,fast

# Verilog-A model at tt over every code and over THD amplitude and frequency, tables in doc/.
# Each bench fails, and writes no table, where the model leaves the transistors at its checked points.
model-codes: build
	rm -rf build/model_sweeps/codes
	$(SIGNOFF) sim benches/model_sweeps.toml model_codes --corner tt --out build/model_sweeps/codes
	cp build/model_sweeps/codes/spec/model_codes/tt/model_codes.csv doc/model_codes.csv

model-thd: build
	rm -rf build/model_sweeps/thd
	$(SIGNOFF) sim benches/model_sweeps.toml model_thd --corner tt --out build/model_sweeps/thd
	cp build/model_sweeps/thd/spec/model_thd/tt/model_thd.csv doc/model_thd.csv

clean:
	rm -rf build

# datasheet curves in doc/, from ac, model and dr at the three corners and the model sweeps
plots: build
	$(SIGNOFF) sim signoff/shelf.toml ac model dr --corner tt,slow,fast --samples 0 --out build/plots
	$(PYTHON) scripts/plot_datasheet.py build/plots/spec doc
