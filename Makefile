# ==============================================================================
# Makefile    Builds of the foreflash-sar views
# ==============================================================================
PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
BUILD     := build

KIT       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice

.PHONY: all rtl gates layout layout_plot flow unit signoff test run long_trims clean

all: rtl gates layout model flow

# ------------------------------------------------------------------ d_cosim view
rtl: $(BUILD)/rtl/adc_ctrl_cosim.vvp

$(BUILD)/rtl/adc_ctrl_cosim.vvp: rtl/adc_ctrl_cosim.sv rtl/adc_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s adc_ctrl_cosim -o $@ $^

# ------------------------------------------------------------------ real-number model
.PHONY: model
model: $(BUILD)/model/model_bench.vvp

$(BUILD)/model/model_bench.vvp: model/foreflash_sar_model.sv model/model_bench.sv rtl/adc_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s model_bench -o $@ $^

# ------------------------------------------------------------------ OpenROAD flow
# The stock flow in $(FLOW_HOME), work area under build/flow
flow:
	flow/run.sh

# ------------------------------------------------------------------ gate-level view
gates: $(BUILD)/gates/adc_ctrl_gates.sp

$(BUILD)/gates/adc_ctrl.json: rtl/adc_ctrl.sv rtl/adc_ctrl_synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) GATES_DIR=$(@D) yosys -q -l $(@D)/yosys.log -c rtl/adc_ctrl_synth.tcl

$(BUILD)/gates/adc_ctrl_gates.sp: $(BUILD)/gates/adc_ctrl.json rtl/gates_spice.py
	$(PYTHON) rtl/gates_spice.py $< --top adc_ctrl --name adc_ctrl_gates --kit $(KIT_SPICE) -o $@

# ------------------------------------------------------------------ drawn DAC array
# Always rerun: the script takes under a second, and a planted layout fault
# must rebuild from the patched script whatever the file times are.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/cdac.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl < /dev/null > $(BUILD)/layout/cdac.log 2>&1
	@test -s $(BUILD)/layout/cdac.gds || { cat $(BUILD)/layout/cdac.log; exit 1; }

# doc/cdac_layout.png is generated and committed with its script
layout_plot: layout
	$(PYTHON_EXE) layout/plot_cdac.py $(BUILD)/layout/cdac.gds doc/cdac_layout.png

# ------------------------------------------------------------------ tests
# Unit tests, then every sign-off configuration whole. Only a last line of
# SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is listed
# in signoff/pending, which is printed at the end.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------ demonstration
# A trimmed near-Nyquist record on the whole circuit at typical, with a plot.
RUN_DIR := $(BUILD)/signoff/foreflash_sar.sim.record/spec/record/tt

run: all
	signoff sim signoff/foreflash_sar.toml record --corner tt
	$(PYTHON) benches/plot_record.py $(RUN_DIR)/record.txt $(BUILD)/run/record.png \
	    "whole circuit, typical corner, 18.33 MHz at -0.5 dBFS after trim"

# ------------------------------------------------------------------ long trims
# Runs too long for CI, whose results are recorded in the README: the chip
# bench's fixture trim and residual on every mismatch sample at every corner,
# and the trimmed record at ss_cold and ff_hot. Each trim costs about two
# CPU-hours; CORNERS and SAMPLES (2 or more) narrow the run.
CORNERS ?= tt,ss_cold,ff_hot
SAMPLES ?= 4

long_trims: all
	FOREFLASH_TRIM_ALL=1 signoff sim signoff/foreflash_sar.toml chip --corner $(CORNERS) \
	    --samples $(SAMPLES) --out $(BUILD)/long_trims/chip
	FOREFLASH_TRIM_ALL=1 signoff sim signoff/foreflash_sar.toml record --corner $(CORNERS) \
	    --out $(BUILD)/long_trims/record

# ------------------------------------------------------------------ clean
clean:
	rm -rf $(BUILD)
