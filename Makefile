# Ruflex build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ruflex_bypass ruflex_branches ruflex_bias ruflex_return ruflex_shifter ruflex_vref
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DECODER := build/decoder/ruflex_decoder.spice
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all model trim-codes deps main netlists decoder logic test pytest signoff sim trim-sweep trim-iip3 s11-sweep im3-slope iip3-band im3-levels hv-stress vddh-alone noise-figure gate-follow crossings flow clean layout layout-gds layout-png \
  datasheet datasheet-table plots plot-sparam plot-iip3 plot-band plot-levels plot-trim \
  compress-settled compress-settled-check breakdown bypass-vb iip3-vb compress-vb bypass-pick

all: netlists decoder build/trim.spice layout model

model: build/model/ruflex_arm.osdi

build/model/ruflex_arm.osdi: model/ruflex_arm.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when $$HOME has no .xschem, and several
# starting together need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@

# Branch array and bypass, drawn from the kit's PCells; layout-gds draws them alone, layout
# extracts them too and merges the fingers of each switch
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := ruflex_branches ruflex_bypass
layout-gds:
	$(KLAYOUT) -r layout/ruflex_branches.py
	$(KLAYOUT) -r layout/ruflex_bypass.py

layout: layout-gds $(DRAWN:%=build/xschem/%.spice)
	signoff extract signoff/ruflex_branches.toml ruflex_branches
	signoff extract signoff/ruflex_bypass.toml ruflex_bypass
	for cell in $(DRAWN); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$${cell}_merged.spice || exit 1; \
	done

# doc/ruflex_branches_layout.png and doc/ruflex_bypass_layout.png, by layout/snapshot.py
layout-png: layout
	for cell in $(DRAWN); do \
	  $(KLAYOUT) -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/snapshot.py || exit 1; \
	done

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

# Trim codes from the search on the model at tt, for the [[rebuilt]] check against
# trim/codes.toml. signoff checks rebuilt views before it runs the benches, so it runs here.
trim-codes: build/trim/codes.toml

build/trim/codes.toml: all deps
	rm -rf build/trim/search
	signoff sim signoff/ruflex.toml trim --corner tt --out build/trim/search
	cp build/trim/search/spec/trim/tt/codes.toml $@

# Every configuration in signoff/, each with its CPU, because CI must fit a 2-core machine
CONFIGS := ruflex_branches ruflex_bypass ruflex
signoff: all build/trim/codes.toml
	status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -f "signoff run $$config: %e s wall, %U s user, %S s system" \
	    signoff run signoff/$$config.toml -j $(SIGNOFF_JOBS) || status=1; \
	done; exit $$status

test: pytest signoff

# Whole circuit at the typical corner, with its results table in build/main/spec/table.md
MAIN_BENCHES := sparam twotone compress quiescent function startup logic model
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

# Two-tone level sweep of the 0 and 24 dB settings at tt, for the datasheet
im3-levels: all deps
	signoff sim signoff/ruflex.toml levels --corner tt --out build/sweeps/levels

# Noise figure of every setting from .noise, which runs without KLU
noise-figure: all
	signoff sim signoff/ruflex.toml noise --corner tt,ss_hot -j 2 --out build/sweeps/noise

# Voltages across the hv devices at VDDH 3.6 V, with VB at both ends of VDD. The bench probes
# inner nets of the branch array, which only the schematic names.
hv-stress: all deps
	signoff sim signoff/ruflex.toml stress --schematic --corner ff_hot --at vdd=1.08,1.32 -j 2 --out build/sweeps/stress

# VDDH alone, VDD and the logic inputs held at 0 V, at the two VDDH 3.6 V corners
vddh-alone: all deps
	signoff sim signoff/ruflex.toml vddh_alone --corner sf_cold,ff_hot -j 2 --out build/sweeps/vddh_alone

# The gate bench probes inner nets of the branch array, which only the schematic names
gate-follow: all
	signoff sim signoff/ruflex.toml gates --schematic --corner tt,sf_cold,ff_hot -j 2 --out build/sweeps/gates

# Corner crossings outside CI: the RF core, the level shifter and the decoder, each with its shortest bench
crossings: all deps
	signoff sim sweeps/crossings.toml sparam --corner ss_cold,ff_hot_low,ff_reshigh,ss_reslow -j 2 --out build/sweeps/crossings/sparam
	signoff sim sweeps/crossings.toml shifter --corner ss_cold,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot -j 2 --out build/sweeps/crossings/shifter
	signoff sim sweeps/crossings.toml decoder --corner ss_cold,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ff_reshigh,ss_reslow -j 2 --out build/sweeps/crossings/decoder

# Datasheet table and plots, each from the output folders of one run. SHEET_FROM holds a signoff
# run's configurations, SHEET_RUN names that run in the table and the titles.
SHEET_FROM ?= build/signoff
SHEET_RUN ?= the signoff run in $(SHEET_FROM)
PLOT := $(PYTHON) -m ruflex.plots

datasheet-table:
	$(PYTHON) -m ruflex.sheet --run "$(SHEET_RUN)" --out doc/datasheet_table.rst \
	  signoff/ruflex.toml=$(SHEET_FROM)/ruflex signoff/ruflex_branches.toml=$(SHEET_FROM)/ruflex_branches

plot-sparam: deps
	$(PLOT) sparam doc/ruflex_sparam.png "sparam at tt, extracted array, $(SHEET_RUN)" $(SHEET_FROM)/ruflex/spec/sparam/tt

plot-iip3: deps
	$(PLOT) iip3 doc/ruflex_iip3.png "twotone, extracted array, $(SHEET_RUN)" $(SHEET_FROM)/ruflex/spec/values.csv

plot-band: deps
	$(PLOT) band doc/ruflex_iip3_band.png "make iip3-band, extracted array" \
	  tt=build/sweeps/iip3band_tt/spec/iip3band/tt ss_hot=build/sweeps/iip3band_ss_hot/spec/iip3band/ss_hot

plot-levels: deps
	$(PLOT) levels doc/ruflex_levels.png "make im3-levels at tt, extracted array" build/sweeps/levels/spec/levels/tt

plot-trim: deps
	$(PLOT) trim doc/ruflex_trim.png "12 dB setting at tt, model bench and make trim-iip3" \
	  $(SHEET_FROM)/ruflex/spec/model/tt/model_codes.csv build/sweeps/trimiip3/spec/trimiip3

plots: plot-sparam plot-iip3 plot-band plot-levels plot-trim layout-png

datasheet: datasheet-table plots

# Compression of 0 and 24 dB, each level held until the bias network has settled: at ss_hot,
# and at the two crossings with VDDH 3.0 V, where VB and so the off-state margin are least.
# Every call runs even when one before it fails, and the target fails afterwards.
compress-settled: all deps
	status=0; \
	signoff sim signoff/ruflex.toml compress_settled --corner ss_hot --out build/sweeps/compress_settled || status=1; \
	signoff sim sweeps/crossings.toml compress_settled --corner ff_hot_low,ss_cold -j 2 --out build/sweeps/compress_settled_low || status=1; \
	signoff sim sweeps/crossings.toml compress --corner ff_hot_low --out build/sweeps/compress_ff_hot_low || status=1; \
	exit $$status

# The settling method against literal runs of the real circuit from rest and from the settled levels
compress-settled-check: all deps
	signoff sim signoff/ruflex.toml compress_settled_check --corner sf_cold --at setting=0,24 -j 2 --out build/sweeps/compress_settled_check

# Loss of the 0 dB setting with one element removed at a time, at the two worst corners and tt
breakdown: all
	signoff sim signoff/ruflex.toml breakdown --corner ss_hot,sf_cold,tt -j 2 --out build/sweeps/breakdown

# Bypass width against VB, every corner, one run per width. VB comes from its own source in
# the deck, so the level shifters and inverters stay on the corner's VDD.
BYPASS_WIDTHS ?= 600,750,900,1050,1200,1300
BYPASS_OUT ?= build/sweeps/bypassvb
bypass-vb: all
	signoff sim signoff/ruflex.toml bypassvb --corner sf_cold,ss_hot,tt,ff_hot --at bypass_um=$(BYPASS_WIDTHS) -j 2 --out $(BYPASS_OUT)

# IIP3 and P1dB against VB, which follows VDD today. One run per call, each timed, so
# `make -j2 iip3-vb` runs two at once.
IIP3_VB := 0.90 1.00 1.10 1.32
COMPRESS_VB := 0.95 1.08
iip3-vb: $(IIP3_VB:%=iip3-vb-%)
compress-vb: $(COMPRESS_VB:%=compress-vb-%)

iip3-vb-%: all deps
	/usr/bin/time -f "twotone ss_hot vdd=$*: %e s wall, %U s user" \
	  signoff sim signoff/ruflex.toml twotone --corner ss_hot --at vdd=$* --out build/sweeps/iip3vb_$*

# IIP3 at ss_hot and P1dB at ff_hot with a chosen bypass width and VB = k VDDH
PICK_WIDTH ?= 500
PICK_FRACTION ?= 0.30
bypass-pick: all deps
	signoff sim signoff/ruflex.toml twotone_bypass --corner ss_hot --at bypass_um=$(PICK_WIDTH) \
	  --at vb_fraction=$(PICK_FRACTION) --out build/sweeps/twotone_bypass
	signoff sim signoff/ruflex.toml compress_bypass --corner ff_hot --at bypass_um=$(PICK_WIDTH) \
	  --at vb_fraction=$(PICK_FRACTION) --out build/sweeps/compress_bypass

compress-vb-%: all deps
	/usr/bin/time -f "compress ff_hot vdd=$*: %e s wall, %U s user" \
	  signoff sim signoff/ruflex.toml compress --corner ff_hot --at vdd=$* --out build/sweeps/compressvb_$*

clean:
	rm -rf build
