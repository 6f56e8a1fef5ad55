# ==========================================================================
# Makefile  Builds, tests and signs off millrace-adc
# ==========================================================================

SHELL     := /bin/bash
BUILD     := build
RTL_BUILD := $(BUILD)/rtl
LAYOUT    := $(BUILD)/layout
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
CELLS_UDP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
MODEL     := model/millrace_model.sv

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT ?= /opt/pdk

.PHONY: all rtl synth flow layout lvs picture plots test check demo converter mismatch crossings signoff clean \
        reset-bench logic-bench

all: rtl synth layout

# --------------------------------------------------------------------------
# Logic
# --------------------------------------------------------------------------

rtl: $(RTL_BUILD)/ctrl_cosim.vvp $(RTL_BUILD)/ctrl_tb.vvp $(RTL_BUILD)/reset_tb.vvp $(RTL_BUILD)/logic_tb.vvp

$(RTL_BUILD)/ctrl_cosim.vvp: rtl/ctrl_cosim.sv rtl/millrace_ctrl.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s ctrl_cosim -o $@ rtl/ctrl_cosim.sv rtl/millrace_ctrl.sv

$(RTL_BUILD)/ctrl_tb.vvp: tests/ctrl_tb.sv rtl/millrace_ctrl.sv $(MODEL)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s ctrl_tb -o $@ rtl/millrace_ctrl.sv $(MODEL) tests/ctrl_tb.sv

$(RTL_BUILD)/reset_tb.vvp: tests/reset_tb.sv rtl/millrace_ctrl.sv $(MODEL)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s reset_tb -o $@ rtl/millrace_ctrl.sv $(MODEL) tests/reset_tb.sv

$(RTL_BUILD)/logic_tb.vvp: tests/logic_tb.sv rtl/millrace_ctrl.sv $(MODEL)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s logic_tb -o $@ rtl/millrace_ctrl.sv $(MODEL) tests/logic_tb.sv

# The kit's cell models use ifnone with edge-sensitive specify paths,
# which Icarus reports and skips. Those paths carry only timing.
$(RTL_BUILD)/reset_gate.vvp: tests/reset_tb.sv $(RTL_BUILD)/millrace_ctrl.stat $(MODEL)
	iverilog -g2012 -s reset_tb -o $@ $(CELLS_UDP) $(CELLS_V) $(RTL_BUILD)/millrace_ctrl.v \
	  $(MODEL) tests/reset_tb.sv 2> $(RTL_BUILD)/reset_gate.log \
	  || { cat $(RTL_BUILD)/reset_gate.log; exit 1; }

synth: $(RTL_BUILD)/millrace_ctrl.stat

$(RTL_BUILD)/millrace_ctrl.stat: rtl/millrace_ctrl.sv
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -p "read_slang rtl/millrace_ctrl.sv; synth -top millrace_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  tee -o $@ stat -liberty $(LIBERTY); write_verilog -noattr $(RTL_BUILD)/millrace_ctrl.v"

# stock OpenROAD flow of the controller into build/flow, with its figures
flow:
	tclsh flow/run.tcl

# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

LVS       := $(BUILD)/lvs
LVS_CELLS := mdac1_core ota1 cmfb_sc bootstrap_switch

layout: $(LAYOUT)/mdac1_core.gds lvs

# LVS schematics without the estimated wire loads, which the drawing replaces
lvs: $(LVS_CELLS:%=$(LVS)/%.sp)

$(LVS)/%.sp: cells/%.sp
	mkdir -p $(LVS)
	sed -E '/^[Xx][^[:space:]]*([[:space:]]+[^[:space:]]+){2}[[:space:]]+cparasitic([[:space:]]|$$)/d' $< > $@

# The switch is drawn from its schematic, so a change there redraws the core.
$(LAYOUT)/mdac1_core.gds: layout/mdac1_core.tcl layout/extblock.py cells/bootstrap_switch.sp
	mkdir -p $(LAYOUT)
	rm -f $@
	LAYOUT_OUT=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac1_core.tcl \
	  > $(LAYOUT)/magic.log 2>&1 < /dev/null
	test -s $@ || { tail -20 $(LAYOUT)/magic.log; exit 1; }
	klayout -zz -rd gds=$@ -rd areas=$(LAYOUT)/mdac1_core.extblock -r layout/extblock.py

# datasheet plots from one model bench run folder (RUN=...)
plots:
	test -n "$(RUN)" || { echo "give RUN=folder of a model bench run" >&2; exit 1; }
	tclsh doc/plots.tcl $(RUN)

picture: $(LAYOUT)/mdac1_core.gds
	klayout -zz -rd gds=$< -rd png=doc/mdac1_core.png -rd width=800 -rd height=1000 \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/snapshot.py

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: rtl
	tclsh tests/all.tcl
	vvp -n $(RTL_BUILD)/ctrl_tb.vvp

# The configurations run side by side, each into its own log, which is
# printed whole once all have ended.
signoff: rtl synth layout
	mkdir -p $(BUILD)
	status=0; pids=(); \
	for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

check: test signoff

# Command benches of signoff/millrace.toml. Every run must end in $$finish,
# so a fatal error, a crash or a missing figure fails the bench.
reset-bench: $(RTL_BUILD)/reset_tb.vvp $(RTL_BUILD)/reset_gate.vvp
	@vvp -n $(RTL_BUILD)/reset_tb.vvp
	@vvp -n $(RTL_BUILD)/reset_gate.vvp +prefix=gate_
	@vvp -n $(RTL_BUILD)/reset_gate.vvp +prefix=gate_powerup_ +powerup

logic-bench: $(RTL_BUILD)/logic_tb.vvp
	@vvp -n $(RTL_BUILD)/logic_tb.vvp

# one calibration and three codes at tt; make converter runs the whole bench
demo: rtl synth layout
	signoff sim signoff/millrace.toml demo --corner tt --out $(BUILD)/demo

# --------------------------------------------------------------------------
# Runs outside CI
# --------------------------------------------------------------------------

converter: rtl synth layout
	signoff sim signoff/millrace.toml converter --corner tt --out $(BUILD)/converter

# three fixed mismatch seeds of the whole converter at tt
mismatch: rtl synth layout
	signoff sim signoff/millrace.toml converter --corner tt --samples 3 --out $(BUILD)/mismatch

# block benches at the corner crossings
crossings:
	tclsh benches/crossings.tcl $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
