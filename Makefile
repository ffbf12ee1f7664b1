SHELL := /bin/bash
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
KLAYOUT ?= klayout
BUILD := build/rtl
CONFIG := signoff/bril.toml
CORE_GDS := build/layout/bril_ccii_core.gds
# Each drawn leaf bril_NAME is written by layout/NAME.py
DRAWN := ccii_core opamp_ccii miller_ccii opamp miller outpair
DRAWN_GDS := $(DRAWN:%=build/layout/bril_%.gds)

.PHONY: all rtl ctrl-order unit layout rules layout-png trim signoff test crossings bias-range records powerup-records model-records datasheet-plots

all: rtl layout

# CONTROLLER
rtl: $(BUILD)/bril_ctrl.vvp

$(BUILD)/bril_ctrl.vvp: rtl/bril_ctrl.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s bril_ctrl -o $@ $<

$(BUILD)/ctrl_order.vvp: tests/ctrl/ctrl_order_tb.sv rtl/bril_ctrl.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ctrl_order_tb -o $@ $^

ctrl-order: $(BUILD)/ctrl_order.vvp
	$(VVP) -n $<

# Self-checking bench and reset test. CTRL_SOURCES stands in for the RTL, for example
# CTRL_SOURCES="NETLIST $(CELL_MODELS)" for a netlist of bril_ctrl.
CTRL_SOURCES ?= rtl/bril_ctrl.sv
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
               $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

.PHONY: ctrl
ctrl:
	mkdir -p build/ctrl
	set -o pipefail; CTRL_SOURCES="$(CTRL_SOURCES)" bash tests/ctrl/run.sh build/ctrl | tee build/ctrl/figures.txt
	grep -qx 'failures = 0' build/ctrl/figures.txt
	grep -qx 'unknown_outputs = 0' build/ctrl/figures.txt

# CONTROLLER LAYOUT
# The stock flow with its timing and DRC, in build/flow. The routed netlist is
# build/flow/bril_ctrl_final.v.
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# DRAWN LEAVES
# The kit's PCells (SG13_dev) load only inside KLayout, so the layout script runs in klayout -zz.
layout: $(DRAWN_GDS)

build/layout/bril_%.gds: layout/%.py layout/canvas.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $<

rules: $(DRAWN_GDS)
	for gds in $(DRAWN_GDS); do $(PYTHON) scripts/check_rules.py $$gds || exit 1; done

# Plots of the core and the two op-amps for the datasheet
PLOTTED := ccii_core opamp_ccii opamp
layout-png: $(PLOTTED:%=build/layout/bril_%.gds)
	for name in $(PLOTTED); do $(PYTHON) scripts/layout_png.py build/layout/bril_$$name.gds doc/$${name}_layout.png || exit 1; done

# MEASUREMENT SCRIPTS
unit:
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The whole IP calibrates and filters at the typical corner, without mismatch.
trim: rtl
	signoff sim $(CONFIG) trim --corner tt --samples 0

# SIGN-OFF
# Every bench at every corner and sample of every configuration, then the open
# items and each bench's run time. The drawn blocks' configurations run one after
# another on one core beside the whole IP's on the others, so that no run waits
# for a core and each bench's run time is its own. Each log is printed once all
# have ended.
BLOCK_CONFIGS := bril_ccii_core bril_opamp_ccii bril_opamp
WHOLE_JOBS := $(shell cores=$$(nproc); echo $$(( cores > 1 ? cores - 1 : 1 )))
signoff: rtl layout rules
	mkdir -p build
	( status=0; for config in $(BLOCK_CONFIGS); do \
	    signoff run signoff/$$config.toml -j 1 > build/signoff_$$config.log 2>&1 || status=1; \
	  done; exit $$status ) & blocks=$$!; \
	signoff run $(CONFIG) -j $(WHOLE_JOBS) > build/signoff.log 2>&1; status=$$?; \
	wait $$blocks || status=1; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff_$$config.log; done; \
	cat build/signoff.log; \
	exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@$(PYTHON) scripts/bench_times.py $(BLOCK_CONFIGS:%=build/signoff/%) build/signoff/bril

test: rtl ctrl-order unit signoff

# RECORDS OUTSIDE CI
# Each writes its table into doc/, failures too.
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

# trim, stability and step at 0.8 and 1.2 uA into ibias, at most four runs at once
BIAS_JOBS ?= 4
bias-range: rtl layout
	$(PYTHON) scripts/bias_range.py --jobs $(BIAS_JOBS)

records: rtl layout
	$(PYTHON) scripts/records.py

powerup-records: rtl layout
	$(PYTHON) scripts/powerup_records.py

# DATASHEET RUNS
# The trim and model benches run once at tt; the model records and the datasheet's
# plots read their run folders.
DATASHEET := build/datasheet
TRIM_RUN := $(DATASHEET)/trim_tt/spec/trim/tt
MODEL_RUN := $(DATASHEET)/model_tt/spec/model/tt
PLOT_PYTHON := build/venv/bin/python

$(TRIM_RUN)/noise.txt: | rtl layout
	signoff sim $(CONFIG) trim --corner tt --samples 0 --out $(DATASHEET)/trim_tt

$(MODEL_RUN)/model_params.txt: | rtl layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(DATASHEET)/model_tt

model-records: $(MODEL_RUN)/model_params.txt
	$(PYTHON) scripts/model_records.py $(MODEL_RUN)

$(PLOT_PYTHON):
	$(PYTHON) -m venv build/venv
	$@ -m pip install --quiet matplotlib numpy

datasheet-plots: $(TRIM_RUN)/noise.txt $(MODEL_RUN)/model_params.txt $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/datasheet_plots.py $(TRIM_RUN) $(MODEL_RUN)
