# ==========================================================================
# Makefile  Builds, tests and signs off millrace-adc
# ==========================================================================

SHELL     := /bin/bash
BUILD     := build
RTL_BUILD := $(BUILD)/rtl
LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT ?= /opt/pdk

.PHONY: all rtl synth test check demo converter mismatch crossings signoff clean

all: rtl synth

# --------------------------------------------------------------------------
# Logic
# --------------------------------------------------------------------------

rtl: $(RTL_BUILD)/ctrl_cosim.vvp $(RTL_BUILD)/ctrl_tb.vvp

$(RTL_BUILD)/ctrl_cosim.vvp: rtl/ctrl_cosim.sv rtl/millrace_ctrl.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s ctrl_cosim -o $@ rtl/ctrl_cosim.sv rtl/millrace_ctrl.sv

$(RTL_BUILD)/ctrl_tb.vvp: tests/ctrl_tb.sv rtl/millrace_ctrl.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s ctrl_tb -o $@ rtl/millrace_ctrl.sv tests/ctrl_tb.sv

synth: $(RTL_BUILD)/millrace_ctrl.stat

$(RTL_BUILD)/millrace_ctrl.stat: rtl/millrace_ctrl.sv
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -p "read_slang rtl/millrace_ctrl.sv; synth -top millrace_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  tee -o $@ stat -liberty $(LIBERTY); write_verilog -noattr $(RTL_BUILD)/millrace_ctrl.v"

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: rtl
	tclsh tests/all.tcl
	vvp -n $(RTL_BUILD)/ctrl_tb.vvp

signoff: rtl
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# one calibration and three codes at tt; make converter runs the whole bench
demo: rtl
	signoff sim signoff/millrace.toml demo --corner tt --out $(BUILD)/demo

# --------------------------------------------------------------------------
# Runs outside CI
# --------------------------------------------------------------------------

converter: rtl
	signoff sim signoff/millrace.toml converter --corner tt --out $(BUILD)/converter

# three fixed mismatch seeds of the whole converter at tt
mismatch: rtl
	signoff sim signoff/millrace.toml converter --corner tt --samples 3 --out $(BUILD)/mismatch

# block benches at the corner crossings
crossings:
	tclsh benches/crossings.tcl $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
