# ronboost build

BUILD    := build
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(CELLS)/spice/sg13g2_stdcell.spice

YOSYS    ?= yosys
TCLSH    ?= tclsh

.PHONY: all ctrl kit clean

all: ctrl

# Controller netlist
ctrl: $(BUILD)/rb_ctrl.spice

$(BUILD)/rb_ctrl.v: rtl/rb_ctrl.sv rtl/synth.tcl | kit
	@mkdir -p $(BUILD)
	@echo "ctrl: synthesising rtl/rb_ctrl.sv"
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/rb_ctrl.synth.log -c rtl/synth.tcl

# The conversion also writes the transistor count that the ctrl bench prints.
$(BUILD)/rb_ctrl.spice: $(BUILD)/rb_ctrl.v rtl/netlist_to_spice.tcl | kit
	@echo "ctrl: converting to SPICE"
	$(TCLSH) rtl/netlist_to_spice.tcl $(BUILD)/rb_ctrl.v $@

# Check the kit
kit:
	@if [ -z "$(PDK_ROOT)" ]; then echo "error: PDK_ROOT is not set (it must hold ihp-sg13g2)" >&2; exit 1; fi
	@for file in $(LIBERTY) $(KIT_SPICE); do \
		if [ ! -f "$$file" ]; then echo "error: kit file missing: $$file" >&2; exit 1; fi; \
	done
	@command -v $(YOSYS) >/dev/null || { echo "error: $(YOSYS) is not on PATH" >&2; exit 1; }
	@command -v $(TCLSH) >/dev/null || { echo "error: $(TCLSH) is not on PATH" >&2; exit 1; }

clean:
	rm -f $(BUILD)/rb_ctrl.v $(BUILD)/rb_ctrl.spice $(BUILD)/rb_ctrl_transistors.spice $(BUILD)/rb_ctrl.stat \
		$(BUILD)/rb_ctrl.synth.log $(BUILD)/rb_pump.gds $(BUILD)/rb_pump.magic.log

# Device-stress lists for the whole-circuit benches
BLOCKS := circuits/ronboost.spice circuits/rb_replica.spice circuits/rb_comparator.spice \
	circuits/rb_phases.spice circuits/rb_pump.spice circuits/rb_reservoir.spice

.PHONY: stress test powerup plot-tools

all: stress

stress: $(BUILD)/stress_check.ctl

$(BUILD)/stress_check.ctl: $(BLOCKS) $(BUILD)/rb_ctrl.spice benches/stress.tcl
	@mkdir -p $(BUILD)
	$(TCLSH) benches/stress.tcl $(BUILD) ronboost $(BLOCKS) $(BUILD)/rb_ctrl.spice

# Tests of the project's own scripts
test:
	@command -v $(TCLSH) >/dev/null || { echo "error: $(TCLSH) is not on PATH" >&2; exit 1; }
	$(TCLSH) tests/run.tcl

# Whole circuit powering up at typical, with a plot of vout and pgood
plot-tools:
	@command -v gnuplot >/dev/null || { echo "powerup: installing gnuplot-nox"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }

powerup: all plot-tools
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }
	signoff sim signoff/ronboost.toml powerup --corner typ --samples 0 --out $(BUILD)/powerup
	$(TCLSH) benches/plot.tcl $(BUILD)/powerup/powerup_typ.png $(BUILD)/powerup/spec/powerup/typ/waves.dat

# rb_pump layout, drawn by Magic from the kit's device generators
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-tools layout-plot

all: layout

layout: $(BUILD)/rb_pump.gds

layout-tools:
	@if [ -z "$(PDK_ROOT)" ]; then echo "error: PDK_ROOT is not set (it must hold ihp-sg13g2)" >&2; exit 1; fi
	@if [ ! -f "$(MAGICRC)" ]; then echo "error: kit file missing: $(MAGICRC)" >&2; exit 1; fi
	@command -v $(MAGIC) >/dev/null || { echo "error: $(MAGIC) is not on PATH" >&2; exit 1; }
	@if [ ! -f layout/rb_pump.tcl ]; then echo "error: layout/rb_pump.tcl is missing" >&2; exit 1; fi

$(BUILD)/rb_pump.gds: $(wildcard layout/rb_pump.tcl) | layout-tools
	@mkdir -p $(BUILD)
	@echo "layout: drawing rb_pump"
	BUILD=$(BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/rb_pump.tcl > $(BUILD)/rb_pump.magic.log 2>&1 \
		|| { tail -20 $(BUILD)/rb_pump.magic.log >&2; exit 1; }
	@grep "^rb_pump:" $(BUILD)/rb_pump.magic.log
	@test -s $@ || { echo "error: magic wrote no $@ (see $(BUILD)/rb_pump.magic.log)" >&2; exit 1; }

# Plot of the drawn cell for the documentation, made from the GDS by layout/plot.tcl
layout-plot: $(BUILD)/rb_pump.gds | layout-tools
	BUILD=$(BUILD) PLOT=doc/rb_pump_layout.png $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/plot.tcl \
		> $(BUILD)/rb_pump.plot.log 2>&1 || { tail -20 $(BUILD)/rb_pump.plot.log >&2; exit 1; }
	@grep "^plot:" $(BUILD)/rb_pump.plot.log

# Block benches at the crossings of the corners, outside CI
# signoff judges the runs. A failed verdict still writes the document, and make then exits with
# signoff's own status.
CROSSINGS_OUT ?= $(BUILD)/crossings
MISMATCH_OUT ?= $(BUILD)/comparator_mismatch
RECORD_JOBS ?= 2

.PHONY: crossings comparator-mismatch

crossings: all
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }
	@mkdir -p $(BUILD)
	@echo "crossings: signoff run crossings/crossings.toml"
	@{ signoff run crossings/crossings.toml -j $(RECORD_JOBS) --out $(CROSSINGS_OUT) 2>&1; \
		echo $$? > $(BUILD)/crossings.status; } | tee $(BUILD)/crossings.log
	$(TCLSH) crossings/write_doc.tcl crossings/crossings.rst.in "make crossings" $(CROSSINGS_OUT)/spec/table.md \
		$(CROSSINGS_OUT)/spec/values.csv $(BUILD)/crossings.log doc/crossings.rst
	@exit $$(cat $(BUILD)/crossings.status)

comparator-mismatch: all
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }
	@mkdir -p $(BUILD)
	@echo "comparator-mismatch: signoff run crossings/comparator_mismatch.toml"
	@{ signoff run crossings/comparator_mismatch.toml -j $(RECORD_JOBS) --out $(MISMATCH_OUT) 2>&1; \
		echo $$? > $(BUILD)/comparator_mismatch.status; } | tee $(BUILD)/comparator_mismatch.log
	$(TCLSH) crossings/write_doc.tcl crossings/comparator_mismatch.rst.in "make comparator-mismatch" \
		$(MISMATCH_OUT)/spec/table.md $(MISMATCH_OUT)/spec/values.csv $(BUILD)/comparator_mismatch.log \
		doc/comparator_mismatch.rst
	@exit $$(cat $(BUILD)/comparator_mismatch.status)

# Whole circuit powering up at the three corners, plotted for the datasheet, outside CI
POWERUP_CORNERS_OUT ?= $(BUILD)/powerup_corners

.PHONY: powerup-corners

powerup-corners: all plot-tools
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }
	signoff sim signoff/ronboost.toml powerup --corner typ,slow,fast --samples 0 -j 3 --out $(POWERUP_CORNERS_OUT)
	$(TCLSH) benches/plot.tcl doc/powerup_corners.png $(foreach corner,typ slow fast,$(POWERUP_CORNERS_OUT)/spec/powerup/$(corner)/waves.dat)

# Controller benches in Icarus and the stock flow
CONTROLLER_OUT ?= $(BUILD)/controller
FLOW_OUT       ?= $(BUILD)/flow

.PHONY: controller flow

controller: ctrl
	$(TCLSH) tests/controller/run.tcl $(CONTROLLER_OUT)

flow:
	$(TCLSH) flow/run.tcl $(FLOW_OUT)

# Real-number model, compiled from source with the controller's RTL and the kit's clock gate
IVERILOG ?= iverilog
MODEL_SOURCES := model/rb_model.sv model/rb_model_tb.sv rtl/rb_ctrl.sv \
	$(CELLS)/verilog/sg13g2_stdcell.v $(CELLS)/verilog/sg13g2_udp.v

.PHONY: model energy

all: model

model: $(BUILD)/rb_model.vvp

$(BUILD)/rb_model.vvp: $(MODEL_SOURCES) | kit
	@mkdir -p $(BUILD)
	@command -v $(IVERILOG) >/dev/null || { echo "error: $(IVERILOG) is not on PATH" >&2; exit 1; }
	@echo "model: compiling model/rb_model.sv"
	$(IVERILOG) -g2012 -s rb_model_tb -o $@ $(MODEL_SOURCES) > $(BUILD)/rb_model.iverilog.log 2>&1 \
		|| { cat $(BUILD)/rb_model.iverilog.log >&2; exit 1; }

# Supply energy of the model at fast with the tracked target and with the slow corner's target
ENERGY_OUT ?= $(BUILD)/energy

energy: all
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }
	signoff sim signoff/ronboost.toml model_fit --corner slow --samples 0 -j 1 --out $(ENERGY_OUT)/slow
	signoff sim signoff/ronboost.toml model_fit --corner fast --samples 0 -j 1 --out $(ENERGY_OUT)/fast
	$(TCLSH) model/model_bench.tcl energy \
		$(ENERGY_OUT)/fast/spec/model_fit/fast/model.params $(ENERGY_OUT)/slow/spec/model_fit/slow/model.params $(ENERGY_OUT)

# Model sweeps for the datasheet: load at typical, and temperature and supply at typical process
# Each fit folder is kept with a stamp, so the plots can be redrawn without fitting again.
SWEEP_OUT   ?= $(BUILD)/sweep
comma       := ,
SWEEP_TEMPS := 0,27,50,70
SWEEP_VDDS  := 1.08,1.32
FIT_SOURCES := model/model_bench.tcl $(wildcard model/fit_*.sp) $(BLOCKS)

.PHONY: sweep-load sweep-conditions

$(SWEEP_OUT)/typ/done: $(FIT_SOURCES) | all
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }
	signoff sim signoff/ronboost.toml model_fit --corner typ --samples 0 -j 1 --out $(SWEEP_OUT)/typ
	touch $@

# Two fits run side by side, each with one ngspice at a time.
$(SWEEP_OUT)/temp/done: $(FIT_SOURCES) | all
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }
	MODEL_JOBS=1 signoff sim signoff/ronboost.toml model_fit --corner typ --samples 0 --at temp=$(SWEEP_TEMPS) -j 2 \
		--out $(SWEEP_OUT)/temp
	touch $@

$(SWEEP_OUT)/vdd/done: $(FIT_SOURCES) | all
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }
	MODEL_JOBS=1 signoff sim signoff/ronboost.toml model_fit --corner typ --samples 0 --at vdd=$(SWEEP_VDDS) -j 2 \
		--out $(SWEEP_OUT)/vdd
	touch $@

sweep-load: $(SWEEP_OUT)/typ/done plot-tools
	$(TCLSH) model/sweeps.tcl load $(SWEEP_OUT)/typ/spec/model_fit/typ/model.params $(SWEEP_OUT)/load \
		doc/efficiency_vs_load.png 0 400 25

# The fit at 27 C and 1.2 V is the middle point of both panels.
sweep-conditions: $(SWEEP_OUT)/temp/done $(SWEEP_OUT)/vdd/done plot-tools
	$(TCLSH) model/sweeps.tcl conditions $(SWEEP_OUT)/conditions doc/vout_vs_conditions.png \
		$(foreach temp,$(subst $(comma), ,$(SWEEP_TEMPS)),temp=$(temp) $(SWEEP_OUT)/temp/spec/model_fit/typ_temp_$(temp).0) \
		vdd=1.2 $(SWEEP_OUT)/temp/spec/model_fit/typ_temp_27.0 \
		$(foreach vdd,$(subst $(comma), ,$(SWEEP_VDDS)),vdd=$(vdd) $(SWEEP_OUT)/vdd/spec/model_fit/typ_vdd_$(vdd))
