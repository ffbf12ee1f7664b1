SHELL := /bin/bash
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
BUILD := build/rtl
CONFIG := signoff/bril.toml

.PHONY: all rtl ctrl-order unit trim signoff test

all: rtl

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

# MEASUREMENT SCRIPTS
unit:
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The whole IP calibrates and filters at the typical corner, without mismatch.
trim: rtl
	signoff sim $(CONFIG) trim --corner tt --samples 0

# SIGN-OFF
# Every bench at every corner and sample, then the open items and each bench's run time.
signoff: rtl
	set -o pipefail; signoff run $(CONFIG) | tee build/signoff.log
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@$(PYTHON) scripts/bench_times.py build/signoff/bril/spec

test: rtl ctrl-order unit signoff
