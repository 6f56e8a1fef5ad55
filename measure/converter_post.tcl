# ==========================================================================
# converter_post.tcl  Line fit and figures of the converter bench
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here figures.tcl]
source [file join $here power.tcl]

set levels 12
set log [file join $env(SIGNOFF_DIR) run.log]

set names {}
for {set k 1} {$k <= $levels} {incr k} {
    lappend names vin$k code$k
}
lappend names w1_hi w1_lo w2_hi w2_lo power_spice_mw
for {set k 1} {$k <= 10} {incr k} {
    lappend names gap$k
}
set found [figures::read_log $log $names]

# --------------------------------------------------------------------------
# DC linearity
# --------------------------------------------------------------------------

set inputs {}
set codes {}
for {set k 1} {$k <= $levels} {incr k} {
    lappend inputs [dict get $found vin$k]
    lappend codes [dict get $found code$k]
}
lassign [linefit::fit $inputs $codes] slope intercept
puts [format "dc_error_lsb = %.4f" [linefit::max_deviation $inputs $codes]]
puts [format "gain_codes_per_v = %.3f" $slope]
puts [format "gain_error_pct = %.3f" [expr {100.0 * ($slope * 1.2 / 1024.0 - 1.0)}]]

# --------------------------------------------------------------------------
# Weights and code span
# --------------------------------------------------------------------------

# weights arrive in quarter LSB
set total 0.0
foreach name {w1_hi w1_lo w2_hi w2_lo} {
    set weight [expr {[dict get $found $name] / 4.0}]
    puts [format "%s_lsb = %.2f" $name $weight]
    set total [expr {$total + $weight}]
}
puts [format "code_span = %.2f" [expr {255.0 + $total}]]

# --------------------------------------------------------------------------
# Phase gaps
# --------------------------------------------------------------------------

set gaps {}
for {set k 1} {$k <= 10} {incr k} {
    lappend gaps [dict get $found gap$k]
}
puts [format "min_gap_ps = %.1f" [expr {1e12 * [figures::smallest $gaps]}]]

# --------------------------------------------------------------------------
# Power
# --------------------------------------------------------------------------

# The controller runs in Icarus, so its power is OpenSTA's, from the netlist
# that make synthesises and the activity that this run dumped.
set corner_lib [dict create tt typ_1p20V_25C ss slow_1p08V_125C ff fast_1p32V_m40C]
set env(CTRL_LIBERTY) [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_[dict get $corner_lib $env(SIGNOFF_PROCESS)].lib]
set env(CTRL_NETLIST) [file join build rtl millrace_ctrl.v]
set env(CTRL_VCD) [file join $env(SIGNOFF_DIR) ctrl.vcd]
foreach name {CTRL_NETLIST CTRL_VCD} {
    if {![file readable $env($name)]} {
        error "no $env($name): run make first, and check that the co-simulation dumped its activity"
    }
}
set report [exec sta -no_init -exit [file join $here ctrl_power.tcl] 2>@1]
set controller_mw [expr {1e3 * [power::total_watts $report]}]
puts [format "power_controller_mw = %.4f" $controller_mw]
puts [format "power_mw = %.4f" [expr {[dict get $found power_spice_mw] + $controller_mw}]]
