PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG := signoff/gemrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := crossings/gemrail_crossings.toml
CROSSING_CORNERS ?= slow_cold fast_cold fast_hot_low slow_hot_low slow_bcs fast_wcs
CROSSING_BENCHES ?= load settle taps reference startup dac noise
HOT_LOW_CORNERS ?= fast_hot_low slow_hot_low
HOT_LOW_BENCHES ?= convert trim
BLOCKS := gr_frontend gr_dac gr_preamp gr_trim gr_bias gr_latch

.PHONY: all convert test unit signoff crossings taps-samples dac-samples clean

all: build/rtl/gr_sar.vvp build/synth/gr_sar.spice $(foreach block,$(BLOCKS),build/layout/$(block).gds \
  build/extracted/merged/$(block).spice)

# LOGIC FOR d_cosim
build/rtl/gr_sar.vvp: rtl/gr_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# LOGIC AS KIT CELLS FOR THE POWER BENCH
build/synth/gr_sar.json: rtl/gr_sar.sv scripts/synth.tcl
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

build/synth/gr_sar.spice: build/synth/gr_sar.json scripts/netlist.py
	$(PYTHON) scripts/netlist.py $< $(KIT_CELLS) $@

# LAYOUTS
# One Magic script a block. Magic would load an old .mag and paint over it, so each block's
# folder starts empty. RESISTORS_<block> names the resistor kinds whose implant and EXTBlock
# layers scripts/mark_resistors.py adds to Magic's GDS.
RESISTORS_gr_frontend := rppd
RESISTORS_gr_trim := rppd
RESISTORS_gr_bias := rppd
RESISTORS_gr_preamp := rhigh

build/layout/%.gds: layout/%.tcl layout/geometry.tcl scripts/mark_resistors.py
	rm -rf build/layout/$*_magic
	mkdir -p build/layout/$*_magic
	cd build/layout/$*_magic && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	python3 scripts/mark_resistors.py build/layout/$*_magic/$*.gds $@ $(RESISTORS_$*)

# EXTRACTED CELLS FOR THE WHOLE-CIRCUIT BENCHES
# Magic writes every finger as a device of its own. The models configurations simulate the same
# netlist with the parallel fingers of each device merged, every capacitor kept, which halves
# the time of a conversion.
build/extracted/merged/%.spice: build/layout/%.gds scripts/merge_parallel.py
	signoff extract signoff/gemrail_$(subst gr_,,$*).toml $*
	mkdir -p $(dir $@)
	$(PYTHON) scripts/merge_parallel.py build/extracted/$*.spice $@

# WHOLE CIRCUIT AT TYPICAL
convert: all
	signoff sim $(CONFIG) convert --corner tt

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run, and the make fails if any of them fails. They run at
# once, the converter's first.
signoff: all
	bash scripts/signoff_all.sh $(CONFIG) $(filter-out $(CONFIG),$(CONFIGS))

test: all unit signoff

# CROSSINGS, OUTSIDE CI
# One bench at one corner a run, each in its own folder, so `make -j 3 crossings` runs three at
# once. A failed run is kept and shows in the table as a missing figure. Every block's short
# bench runs at every crossing, and the whole conversion and the trim at low supply and 125 C.
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner).$(bench).log)) \
  $(foreach corner,$(HOT_LOW_CORNERS),$(foreach bench,$(HOT_LOW_BENCHES),build/crossings/$(corner).$(bench).log))

crossings: $(CROSSING_RUNS)
	$(PYTHON) scripts/crossings.py build/crossings | tee build/crossings/table.md

build/crossings/%.log: | all
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) --samples 0 -j 1 \
	  --out build/crossings/$(word 1,$(subst ., ,$*))/$(word 2,$(subst ., ,$*)) > $@ 2>&1 \
	  || echo "$* failed"

taps-samples: all
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) taps --corner fast_cold --samples 40 -j 2 \
	  --out build/crossings/taps_samples | tee build/crossings/taps_samples.log

dac-samples: all
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) dac --corner slow_cold --samples 40 -j 2 \
	  --out build/crossings/dac_samples | tee build/crossings/dac_samples.log

clean:
	rm -rf build

# DATASHEET, OUTSIDE CI
# The datasheet benches run under a scratch configuration that adds them to the project's, so
# they see the same cells, models and corners as CI while CI never runs them. SHEET_OUT moves
# the run folders, and a run whose log exists is not repeated.
SHEET_CONFIG := build/scratch/sheet.toml
SHEET_OUT ?= build/sheet
PLOT_PYTHON ?= /usr/bin/python3
SHEET_REVISION ?= $(shell git rev-parse --short HEAD)
TAPS_SWEEP_RUNS ?= tt slow fast fast_cold
TAPS_ARGS_fast_cold := --corner fast --at temp=-40 --at vdd=1.32

.PHONY: taps-sweep taps-sweep-samples power-blocks sheet-noise model-plots supply-plot results-table layout-pictures

$(SHEET_CONFIG): scripts/sheet.toml.in
	mkdir -p $(dir $@)
	cp $< $@

taps-sweep: $(foreach run,$(TAPS_SWEEP_RUNS),$(SHEET_OUT)/taps_$(run).log)
	$(PLOT_PYTHON) scripts/plot_taps.py --revision $(SHEET_REVISION) \
	  $(foreach run,$(TAPS_SWEEP_RUNS),$(run)=$(SHEET_OUT)/taps_$(run)) doc/taps.png

$(SHEET_OUT)/taps_%.log: benches/taps_sweep.sp | $(SHEET_CONFIG) all
	mkdir -p $(SHEET_OUT)
	signoff sim $(SHEET_CONFIG) taps_sweep $(or $(TAPS_ARGS_$*),--corner $*) -j 1 \
	  --out $(SHEET_OUT)/taps_$* > $@ 2>&1 || (cat $@; rm -f $@; exit 1)

# The sweep over 40 mismatch samples at ff, bcs, 1.32 V, -40 C, where the bias currents peak
taps-sweep-samples: | $(SHEET_CONFIG) all
	mkdir -p $(SHEET_OUT)
	signoff sim $(SHEET_CONFIG) taps_sweep $(TAPS_ARGS_fast_cold) --samples 40 -j 2 \
	  --out $(SHEET_OUT)/taps_samples | tee $(SHEET_OUT)/taps_samples.log
	$(PLOT_PYTHON) scripts/plot_taps.py --revision $(SHEET_REVISION) --samples $(SHEET_OUT)/taps_samples

# The logic share of the power comes from a power bench run, named by LOGIC_RUN and LOGIC_REVISION.
LOGIC_RUN ?= build/signoff/gemrail/spec/power/tt/command.log
LOGIC_REVISION ?= $(SHEET_REVISION)

power-blocks: $(SHEET_OUT)/power_blocks_tt.log
	$(PLOT_PYTHON) scripts/plot_blocks.py power --revision $(SHEET_REVISION) --logic-revision $(LOGIC_REVISION) \
	  --logic-run $(LOGIC_RUN) $(SHEET_OUT)/power_blocks_tt/spec/power_blocks/tt/run.log doc/power_tt.png

$(SHEET_OUT)/power_blocks_tt.log: benches/power_blocks.sp | $(SHEET_CONFIG) all
	mkdir -p $(SHEET_OUT)
	signoff sim $(SHEET_CONFIG) power_blocks --corner tt -j 1 --out $(SHEET_OUT)/power_blocks_tt > $@ 2>&1 \
	  || (cat $@; rm -f $@; exit 1)

# The share of each block needs device names, so it is read on the schematics
sheet-noise: all
	mkdir -p $(SHEET_OUT)
	signoff sim $(CONFIG) noise --corner tt --schematic --at by_block=1 -j 1 --out $(SHEET_OUT)/noise_tt \
	  | tee $(SHEET_OUT)/noise_tt.log
	$(PLOT_PYTHON) scripts/plot_blocks.py noise --revision $(SHEET_REVISION) \
	  $(SHEET_OUT)/noise_tt/spec/noise/tt_by_block_1.0/run.log doc/noise_tt.png

# Transfer at tt and linearity over 40 DAC mismatch samples at slow, from the model bench's
# transitions.csv in each run folder.
model-plots: all
	mkdir -p $(SHEET_OUT)
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(SHEET_OUT)/model_tt | tee $(SHEET_OUT)/model_tt.log
	$(PLOT_PYTHON) scripts/plot_model.py transfer --revision $(SHEET_REVISION) \
	  $(SHEET_OUT)/model_tt/spec/model/tt/transitions.csv doc/model_transfer_tt.png
	signoff sim $(CONFIG) model --corner slow --samples 40 -j 2 --out $(SHEET_OUT)/model_slow_samples \
	  | tee $(SHEET_OUT)/model_slow_samples.log
	$(PLOT_PYTHON) scripts/plot_model.py linearity --revision $(SHEET_REVISION) \
	  $(SHEET_OUT)/model_slow_samples doc/model_linearity_slow.png

# Input-referred ripple against frequency at tt, slow and fast, from the supply bench. Its rows
# are pending, so signoff sim ends in a failure; a run counts when it judged the row.
SUPPLY_RUNS ?= tt slow fast

supply-plot: $(foreach run,$(SUPPLY_RUNS),$(SHEET_OUT)/supply_$(run).log)
	$(PLOT_PYTHON) scripts/plot_supply.py --revision $(SHEET_REVISION) \
	  $(foreach run,$(SUPPLY_RUNS),$(run)=$(SHEET_OUT)/supply_$(run)) doc/supply.png

$(SHEET_OUT)/supply_%.log: benches/supply.sp | all
	mkdir -p $(SHEET_OUT)
	signoff sim $(CONFIG) supply --corner $* -j 1 --out $(SHEET_OUT)/supply_$* > $@ 2>&1; \
	  grep -q '^row supply_ac,' $@ || (cat $@; rm -f $@; exit 1)

# One picture a drawn block, from its GDS
layout-pictures: $(foreach block,$(BLOCKS),build/layout/$(block).gds)
	$(foreach block,$(BLOCKS),$(PLOT_PYTHON) scripts/layout_png.py build/layout/$(block).gds doc/$(block)_layout.png &&) true

# RESULTS_BUILD is the build folder of a finished signoff run, RESULTS_REVISION its revision.
RESULTS_BUILD ?= build
RESULTS_REVISION ?= $(SHEET_REVISION)

results-table:
	$(PYTHON) scripts/results_table.py $(RESULTS_BUILD) $(RESULTS_REVISION) --rst doc/results.rst

# RC CHECK, OUTSIDE CI
# CI extracts capacitance only. Here gr_dac, gr_frontend and gr_bias are also extracted with wire
# resistance under a scratch configuration, and the DAC and balance benches run on both netlists
# at each corner. Rerun after any change to one of these layouts.
# The DAC bench keeps the bias on capacitance only, so that its gain shift is the DAC's own wire.
# The string's heads, which Rs carries as well, move the DAC current but not the balance.
# The DAC's VDD and VSS networks hold most of its resistors, and with them the DAC bench took
# 20 minutes a corner. Both benches are DC, so scripts/reduce_nets.py replaces each network by
# its exact DC equivalent between the terminals of the tail and the leakage mirror, before the
# fingers are merged.
RC_OUT ?= build/rc_check
RC_CORNERS ?= tt slow fast
RC_REDUCE_gr_dac := VSS,VDD
RC_EXTRACT_CONFIG := build/scratch/rc_extract.toml
RC_CONFIG := build/scratch/rc.toml
RC_DAC_CONFIG := build/scratch/rc_dac.toml
RC_C_CONFIG := build/scratch/rc_c.toml
RC_BENCHES := benches/dac.sp benches/balance.py
RC_C_NETLISTS := $(foreach block,gr_dac gr_frontend gr_bias,build/extracted/merged/$(block).spice)
RC_NETLISTS := $(foreach block,gr_dac gr_frontend gr_bias,$(RC_OUT)/rc/merged/$(block).spice)

.PHONY: rc-check

$(RC_EXTRACT_CONFIG): scripts/rc.toml.in
	mkdir -p $(dir $@)
	sed '/^extracted/d; s/@PARASITICS@/rc/; s/@BIAS_PARASITICS@/rc/' $< > $@

$(RC_CONFIG): scripts/rc.toml.in
	mkdir -p $(dir $@)
	sed 's/@PARASITICS@/rc/; s/@BIAS_PARASITICS@/rc/; s|@FOLDER@|$(RC_OUT)/rc|; s|@BIAS_FOLDER@|$(RC_OUT)/rc|' $< > $@

$(RC_DAC_CONFIG): scripts/rc.toml.in
	mkdir -p $(dir $@)
	sed 's/@PARASITICS@/rc/; s/@BIAS_PARASITICS@/c/; s|@FOLDER@|$(RC_OUT)/rc|; s|@BIAS_FOLDER@|build/extracted|' $< > $@

$(RC_C_CONFIG): scripts/rc.toml.in
	mkdir -p $(dir $@)
	sed 's/@PARASITICS@/c/; s/@BIAS_PARASITICS@/c/; s|@FOLDER@|build/extracted|; s|@BIAS_FOLDER@|build/extracted|' $< > $@

$(RC_OUT)/rc/merged/%.spice: build/layout/%.gds $(RC_EXTRACT_CONFIG) scripts/reduce_nets.py scripts/merge_parallel.py
	mkdir -p $(dir $@)
	signoff extract $(RC_EXTRACT_CONFIG) $* -j 1 --to $(RC_OUT)/rc --out $(RC_OUT)/rc/log_$*
	$(PYTHON) scripts/reduce_nets.py $(RC_OUT)/rc/$*.spice $(RC_OUT)/rc/$*.reduced.spice $(or $(RC_REDUCE_$*),none)
	$(PYTHON) scripts/merge_parallel.py $(RC_OUT)/rc/$*.reduced.spice $@

$(RC_OUT)/c_%.log: $(RC_C_CONFIG) $(RC_BENCHES) $(RC_C_NETLISTS)
	mkdir -p $(RC_OUT)
	signoff sim $(RC_C_CONFIG) dac balance --corner $* -j 1 --out $(RC_OUT)/c_$* > $@ 2>&1 || echo "c_$* ended with an error, see $@"

$(RC_OUT)/rc_%.log: $(RC_CONFIG) $(RC_DAC_CONFIG) $(RC_BENCHES) $(RC_C_NETLISTS) $(RC_NETLISTS)
	mkdir -p $(RC_OUT)
	signoff sim $(RC_DAC_CONFIG) dac --corner $* -j 1 --out $(RC_OUT)/rc_$* > $@ 2>&1 || echo "rc_$* dac ended with an error, see $@"
	signoff sim $(RC_CONFIG) balance --corner $* -j 1 --out $(RC_OUT)/rc_balance_$* >> $@ 2>&1 \
	  || echo "rc_$* balance ended with an error, see $@"

rc-check: $(foreach corner,$(RC_CORNERS),$(RC_OUT)/c_$(corner).log $(RC_OUT)/rc_$(corner).log)
	$(PYTHON) scripts/ladder_wire.py $(RC_OUT)/rc/merged/gr_dac.spice
	$(PYTHON) scripts/string_wire.py $(RC_OUT)/rc/gr_bias.spice
	$(PYTHON) scripts/rc_check.py --revision $(SHEET_REVISION) $(RC_OUT) $(RC_CORNERS) > $(RC_OUT)/table.md; \
	  status=$$?; cat $(RC_OUT)/table.md; exit $$status
