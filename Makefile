# ==========================================================================
# Makefile  Builds, tests and signs off millrace-adc
# ==========================================================================

SHELL     := /bin/bash
BUILD     := build
RTL_BUILD := $(BUILD)/rtl
LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

export PDK_ROOT ?= /opt/pdk

.PHONY: all rtl synth test check demo signoff crossings clean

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
	signoff run signoff/millrace.toml

check: test signoff

demo: rtl
	signoff sim signoff/millrace.toml converter --corner tt --out $(BUILD)/demo

# block benches at the corner crossings, outside CI
crossings:
	tclsh benches/crossings.tcl $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
