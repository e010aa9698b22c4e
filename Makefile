# kahshelf build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/shelf.toml
NETLIST := build/netlist

.PHONY: all build sim test check signoff pending codes crossings blocks plots clean

all: build sim

build: $(NETLIST)/test_decoder.sp

$(NETLIST)/test_decoder.v: rtl/test_decoder.sv scripts/synth_decoder.tcl
	mkdir -p $(NETLIST)
	TMPDIR=/tmp yosys -q -c scripts/synth_decoder.tcl -- $@ rtl/test_decoder.sv

$(NETLIST)/test_decoder.sp: $(NETLIST)/test_decoder.v scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< $@ --rename test_sel=sel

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

# shortest whole-circuit bench at the range crossings, and the loop margins there
crossings: build
	$(SIGNOFF) sim signoff/shelf.toml ac --corner slow,fast --samples 0
	$(SIGNOFF) sim signoff/shelf.toml ac --corner fast --samples 0 --at vdd=1.08
	$(SIGNOFF) sim signoff/shelf.toml loop --corner slow,fast

# block benches of the tuning DAC and the test mux at the three corners
blocks: build
	$(SIGNOFF) sim signoff/shelf.toml tuning_dac_block --corner tt,slow,fast
	$(SIGNOFF) sim signoff/shelf.toml test_mux_block --corner tt,slow,fast

clean:
	rm -rf build

# datasheet curve, doc/response.png, from the ac bench at the three corners
plots: build
	$(SIGNOFF) sim signoff/shelf.toml ac --corner tt,slow,fast --samples 0
	$(PYTHON) scripts/plot_response.py build/signoff/shelf.sim.ac/spec/ac doc/response.png
