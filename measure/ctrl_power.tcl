# ==========================================================================
# ctrl_power.tcl  OpenSTA power of the controller from a run's VCD
# ==========================================================================

# Run as: sta -no_init -exit measure/ctrl_power.tcl with the environment
# variables CTRL_LIBERTY, CTRL_NETLIST and CTRL_VCD set.

read_liberty $env(CTRL_LIBERTY)
read_verilog $env(CTRL_NETLIST)
link_design millrace_ctrl
create_clock -name clk -period 10 [get_ports clk]
read_vcd -scope ctrl_cosim/ctrl $env(CTRL_VCD)
report_power
