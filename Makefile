# Ruflex build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ruflex_bypass ruflex_branches ruflex_bias ruflex_return ruflex_shifter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DECODER := build/decoder/ruflex_decoder.spice
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all deps main netlists decoder logic test pytest signoff sim trim-sweep trim-iip3 s11-sweep im3-slope iip3-band gate-follow crossings flow clean layout layout-gds layout-png

all: netlists decoder build/trim.spice layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when $$HOME has no .xschem, and several
# starting together need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@

# Branch array, drawn from the kit's PCells; layout-gds draws it alone, layout extracts it too
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout-gds:
	$(KLAYOUT) -r layout/ruflex_branches.py

layout: layout-gds
	signoff extract signoff/ruflex_branches.toml ruflex_branches
	$(PYTHON) layout/merge_fingers.py build/extracted/ruflex_branches.spice build/layout/ruflex_branches_merged.spice

layout-png: layout
	$(KLAYOUT) -rd gds=build/layout/ruflex_branches.gds -rd png=doc/ruflex_branches_layout.png -r layout/snapshot.py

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

# Every configuration in signoff/, each with its CPU, because CI must fit a 2-core machine
CONFIGS := ruflex_branches ruflex
signoff: all
	status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -f "signoff run $$config: %e s wall, %U s user, %S s system" \
	    signoff run signoff/$$config.toml -j $(SIGNOFF_JOBS) || status=1; \
	done; exit $$status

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

# IIP3 of the 12 dB setting for every trim code, tones 20 and 3.2 MHz apart, at tt
trim-iip3: all deps
	signoff sim signoff/ruflex.toml trimiip3 --corner tt --at code=0,1,2,3,4,5,6,7 -j 2 --out build/sweeps/trimiip3

s11-sweep: all
	signoff sim signoff/ruflex.toml s11sweep --corner ss_hot --out build/sweeps/s11

im3-slope: all deps
	signoff sim signoff/ruflex.toml slope --corner tt --out build/sweeps/slope

# One corner per call, so `make -j2 iip3-band` runs both at once
IIP3_BAND_CORNERS := tt ss_hot
iip3-band: $(IIP3_BAND_CORNERS:%=iip3-band-%)

iip3-band-%: all deps
	signoff sim signoff/ruflex.toml iip3band --corner $* --out build/sweeps/iip3band_$*

# The gate bench probes inner nets of the branch array, which only the schematic names
gate-follow: all
	signoff sim signoff/ruflex.toml gates --schematic --corner tt,sf_cold,ff_hot -j 2 --out build/sweeps/gates

# Corner crossings outside CI: the RF core, the level shifter and the decoder, each with its shortest bench
crossings: all deps
	signoff sim sweeps/crossings.toml sparam --corner ss_cold,ff_hot_low,ff_reshigh,ss_reslow -j 2 --out build/sweeps/crossings/sparam
	signoff sim sweeps/crossings.toml shifter --corner ss_cold,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot -j 2 --out build/sweeps/crossings/shifter
	signoff sim sweeps/crossings.toml decoder --corner ss_cold,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ff_reshigh,ss_reslow -j 2 --out build/sweeps/crossings/decoder

clean:
	rm -rf build
