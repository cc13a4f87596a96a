# Ruflex build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ruflex_bypass ruflex_branches ruflex_bias ruflex_return ruflex_shifter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DECODER := build/decoder/ruflex_decoder.spice
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all deps main netlists decoder logic test pytest signoff sim trim-sweep s11-sweep im3-slope gate-follow crossings flow clean

all: netlists decoder build/trim.spice

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when $$HOME has no .xschem, and several
# starting together need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@

decoder: $(DECODER)

$(DECODER): rtl/ruflex_decoder.sv synth/ruflex_decoder.tcl synth/ruflex_decoder_mux4.v synth/spice_netlist.py
	@mkdir -p build/decoder
	TMPDIR=/tmp yosys -q -c synth/ruflex_decoder.tcl -l build/decoder/yosys.log
	$(PYTHON) synth/spice_netlist.py build/decoder/ruflex_decoder.json $@

build/trim.spice: trim/codes.toml ruflex/trimcodes.py
	$(PYTHON) -m ruflex.trimcodes $< $@

logic: build/logic/ruflex_decoder_tb
	vvp -n $<

build/logic/ruflex_decoder_tb: rtl/ruflex_decoder.sv tb/ruflex_decoder_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

deps:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ruflex.toml -j $(SIGNOFF_JOBS)

test: pytest signoff

# Whole circuit at the typical corner, with its results table in build/main/spec/table.md
MAIN_BENCHES := sparam twotone compress quiescent function startup logic
main: deps all
	signoff sim signoff/ruflex.toml $(MAIN_BENCHES) --corner tt -j $(SIGNOFF_JOBS) --out build/main

# One bench at one corner while designing: make sim BENCH=sparam CORNER=tt
BENCH ?= sparam
CORNER ?= tt
sim: all
	signoff sim signoff/ruflex.toml $(BENCH) --corner $(CORNER)

# Decoder through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh

# Design sweeps, recorded in doc/design_notes.rst
trim-sweep: all
	signoff sim signoff/ruflex.toml trimsweep --corner tt --out build/sweeps/trim

s11-sweep: all
	signoff sim signoff/ruflex.toml s11sweep --corner ss_hot --out build/sweeps/s11

im3-slope: all deps
	signoff sim signoff/ruflex.toml slope --corner tt --out build/sweeps/slope

gate-follow: all
	signoff sim signoff/ruflex.toml gates --corner tt,sf_cold,ff_hot -j 2 --out build/sweeps/gates

# Corner crossings outside CI: the RF core and the level shifter, each with its shortest bench
crossings: all deps
	signoff sim sweeps/crossings.toml sparam --corner ss_cold,ff_hot_low,ff_reshigh,ss_reslow -j 2 --out build/sweeps/crossings/sparam
	signoff sim sweeps/crossings.toml shifter --corner ss_cold,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot -j 2 --out build/sweeps/crossings/shifter

clean:
	rm -rf build
