# NESTIC build and runs
SHELL := /bin/bash
CONFIG := signoff/nestic.toml
CORNER ?= tt_27c_1v80

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists logic layout layout-png test conversion plot preamp-dc cross-corners \
	flow logic-reset model model-records noise-plot datasheet-table clean

all: netlists logic layout

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# LOGIC
RTL := rtl/sequencer_cosim.sv rtl/sequencer.sv rtl/counter.sv rtl/synchroniser.sv

logic: build/logic/sequencer.so

# vlnggen names its library after the first .v argument, so with .sv sources
# alone it writes ".so", and it stops if an inputs.h is in its folder.
build/logic/sequencer.so: $(RTL)
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module sequencer_cosim $(RTL:%=$(CURDIR)/%) >vlnggen.log 2>&1
	@test -s $(@D)/.so || { cat $(@D)/vlnggen.log; exit 1; }
	mv $(@D)/.so $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
CELL ?= channel

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic paints over shapes it finds on disk, so the old views go first.
build/layout/%.gds: layout/%.tcl $(wildcard layout/common/*.tcl)
	@mkdir -p $(@D)
	rm -f $(@D)/$*.mag $(@D)/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1
	@test -s $@ && test -s $(@D)/$*.mag || { cat $(@D)/$*.log; exit 1; }

# The assembled channel reads every leaf's view.
build/layout/channel.gds: $(filter-out build/layout/channel.gds,$(LAYOUTS:%=build/layout/%.gds))

# The channel's picture in doc/ is this target's copy.
layout-png: layout
	@test -s build/layout/$(CELL).gds || { echo "no layout of $(CELL) in build/layout" >&2; exit 1; }
	klayout -zz -rd gds=build/layout/$(CELL).gds -rd cell=$(CELL) -rd png=build/layout/$(CELL).png -r scripts/layout_png.py
	test "$(CELL)" != channel || cp build/layout/channel.png doc/channel_layout.png

# TESTS AND SIGN-OFF
# The drawn leaves' own configurations run first, since they take seconds.
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)

test: all
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

conversion: all
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# The waveform in the README comes from this run.
plot: all
	signoff sim $(CONFIG) conversion --corner tt_27c_1v80 --out build/plot
	tclsh scripts/plot_conversion.tcl build/plot/spec/conversion/tt_27c_1v80/conversion.raw doc/conversion.png

# Pair headroom around both trip points, outside CI
preamp-dc: all
	signoff sim $(CONFIG) preamp_dc --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98,fs_70c_1v62 --out build/preamp_dc

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at the crossings of the ranges, recorded
# in doc/cross_corners.rst whether it meets its rows or not.
CROSSINGS := ss_0c_1v62,fs_70c_1v62,tt_70c_1v62,ff_70c_1v62,sf_0c_1v62,sf_70c_1v62,fs_0c_1v62,ff_70c_1v98_rc_high,ss_0c_1v62_rc_low
CROSS_RUNS := nestic--conversion nestic--noise nestic--preamp_dc nestic--startup nestic--bias_step \
	reset_switch--leaf_reset_switch pd_cap--leaf_pd_cap ref_select--leaf_ref_select \
	preamp--leaf_preamp gain_stage--leaf_gain_stage bias--leaf_bias \
	well_filter--leaf_well_filter hold_bias--leaf_hold_bias well_cap--leaf_well_cap nestic--supply_coupling

# A run that misses a row is recorded like the others, and the target then
# fails.
cross-corners: all
	@mkdir -p build/cross
	@status=0; for run in $(CROSS_RUNS); do \
		echo "signoff sim crossings/$${run%%--*}.toml $${run##*--}"; \
		signoff sim crossings/$${run%%--*}.toml $${run##*--} -j 4 --corner $(CROSSINGS) \
			--out build/cross/$$run >build/cross/$$run.log 2>&1 || { echo "missed or failed: $$run"; status=1; }; \
	done; \
	tclsh scripts/cross_corners.tcl "make cross-corners on $$(date -u +%F) at commit $$(git rev-parse --short HEAD)" \
		$(CROSS_RUNS:%=build/cross/%.log) >doc/cross_corners.rst && exit $$status

# LOGIC CHECKS
flow:
	tclsh flow/flow.tcl

logic-reset:
	tclsh benches/logic_reset.tcl

# MODEL
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model

# Records too long for CI, at every corner, kept in doc/ whether they meet
# their rows or not. The plots are made from the typical corner's runs.
MODEL_CORNERS := tt_27c_1v80,ss_0c_1v62,ff_70c_1v98,fs_70c_1v62
MODEL_RECORDS := model_transfer model_spread

model-records: all
	@mkdir -p build/records build/plots
	@for bench in $(MODEL_RECORDS); do \
		echo "signoff sim records/model.toml $$bench"; \
		signoff sim records/model.toml $$bench -j 4 --corner $(MODEL_CORNERS) \
			--out build/records/$$bench >build/records/model--$$bench.log 2>&1 || { cat build/records/model--$$bench.log; exit 1; }; \
	done
	tclsh scripts/model_records.tcl "make model-records on $$(date -u +%F) at commit $$(git rev-parse --short HEAD)" \
		$(MODEL_RECORDS:%=build/records/%) >doc/model_records.rst
	tclsh scripts/plot_transfer.tcl build/records/model_transfer/spec/model_transfer/tt_27c_1v80/model.log \
		build/plots/transfer.png "Transfer from dark to 10 nA, model, tt_27c_1v80"
	cp build/plots/transfer.png doc/transfer.png
	tclsh scripts/plot_spread.tcl build/records/model_spread/spec/model_spread/tt_27c_1v80/model.log \
		build/plots/spread.png "Thousand-pixel spread at 10 nA, model, tt_27c_1v80"
	cp build/plots/spread.png doc/spread.png

# DATASHEET
# The performance table of the datasheet, from the last signoff run of the
# channel's configuration in build/signoff/nestic.
datasheet-table:
	@test -s build/signoff/nestic/spec/values.csv || { echo "run signoff run $(CONFIG) first" >&2; exit 1; }
	tclsh scripts/datasheet_table.tcl "signoff run $(CONFIG) at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)" \
		build/signoff/nestic/spec signoff/nestic.limits.toml $(CONFIG) >doc/datasheet_rows.rst

# DATASHEET PLOTS
noise-plot: all
	signoff sim $(CONFIG) noise --corner tt_27c_1v80 --out build/noise_plot
	tclsh scripts/plot_noise.tcl build/noise_plot/spec/noise/tt_27c_1v80_vref_0.6/noise_vref_0.6.raw \
		build/noise_plot/spec/noise/tt_27c_1v80_vref_0.2/noise_vref_0.2.raw \
		build/noise_plot/noise_density.png "Comparator input-referred noise, tt_27c_1v80, extracted channel"
	cp build/noise_plot/noise_density.png doc/noise_density.png

clean:
	rm -rf build
