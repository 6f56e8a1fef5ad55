# ==========================================================================
# converter_post.tcl  Line fit and figures of the converter bench
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here figures.tcl]
source [file join $here power.tcl]
source [file join $here record.tcl]

# Arguments: the transistor run's folder, which holds its log and the
# controller's activity dump, and the name of its log.
lassign $argv folder log_name
set folder [file normalize $folder]
set levels 12
set log [file join $folder $log_name]
set dump [file join $folder ctrl.vcd]

set names {}
for {set k 1} {$k <= $levels} {incr k} {
    lappend names vin$k code$k
}
lappend names w1_hi w1_lo w2_hi w2_lo power_spice_mw t_dvalid1 t_dvalid12
for {set k 1} {$k <= 10} {incr k} {
    lappend names gap$k
}
for {set k 1} {$k <= 7} {incr k} {
    lappend names ggap$k
}
for {set k 0} {$k < 8} {incr k} {
    lappend names cal_lvl$k
}
lappend names sar_first
set found [figures::read_log $log $names]

# --------------------------------------------------------------------------
# Frame alignment
# --------------------------------------------------------------------------

# The deck reads codes at fixed times, 5 ns into the first and the twelfth
# dvalid pulse. A controller whose sequence has moved fails here instead of
# giving codes of the wrong samples.
foreach {name expected} {t_dvalid1 2275.0 t_dvalid12 3375.0} {
    set found_ns [expr {1e9 * [dict get $found $name]}]
    if {abs($found_ns - $expected) > 3.0} {
        error [format "%s at %.1f ns, not near %.1f ns: the deck's code times no longer fit the controller" \
            $name $found_ns $expected]
    }
}

# --------------------------------------------------------------------------
# Raw record
# --------------------------------------------------------------------------

# Every calibration frame and every conversion as the controller saw it,
# from its activity dump.
set conversions [record::conversions $dump]
foreach conversion $conversions {
    puts [record::format_line $conversion]
}
set live_after_cal 0
foreach conversion $conversions {
    if {[dict get $conversion time_ns] > 1e9 * [dict get $found t_dvalid1] - 20.0} {
        incr live_after_cal
    }
}
if {$live_after_cal < $levels} {
    error "the activity dump holds $live_after_cal conversions after calibration, not $levels"
}

# The dump is this run's own only if it runs to this run's end: its last
# conversion must fall within one frame of the deck's stop time.
set deck_text [read [set handle [open [file join benches converter.sp] r]]]
close $handle
if {![regexp -line {^tran\s+\S+\s+([0-9.]+)n\y} $deck_text -> stop_ns]} {
    error "no tran line with a stop time in ns in benches/converter.sp"
}
set last_ns [dict get [lindex $conversions end] time_ns]
if {$last_ns < $stop_ns - 100.0 || $last_ns > $stop_ns} {
    error [format "the activity dump's last conversion is at %.1f ns, not within one frame\
        before the run's stop at %.1f ns: the dump is not this run's own" $last_ns $stop_ns]
}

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

# slope in codes per ideal LSB of 1.2 V / 1024, offset as the fitted code
# at zero input less the mid code 512
puts [format "slope = %.4f" [expr {$slope * 1.2 / 1024.0}]]
puts [format "offset_lsb = %.3f" [expr {$intercept - 512.0}]]

# usable full scale: where the fitted line reaches the first and last code
# transitions, read from the line because the levels stop at +-0.55 V
set low  [linefit::input_at $inputs $codes -0.5]
set high [linefit::input_at $inputs $codes 1022.5]
puts [format "full_scale_low_v = %.4f" $low]
puts [format "full_scale_high_v = %.4f" $high]
puts [format "full_scale_vpp = %.4f" [expr {$high - $low}]]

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

set gate_gaps {}
for {set k 1} {$k <= 7} {incr k} {
    lappend gate_gaps [dict get $found ggap$k]
}
puts [format "min_gate_gap_ps = %.1f" [expr {1e12 * [figures::smallest $gate_gaps]}]]

puts [format "sar_first_ns = %.3f" [expr {1e9 * [dict get $found sar_first]}]]

# --------------------------------------------------------------------------
# Calibration levels
# --------------------------------------------------------------------------

# The two frames of a weight sample the same ladder level after different
# forced codes; their difference is the memory of the calibration path.
set steps {}
foreach pair {{0 1} {2 3} {4 5} {6 7}} {
    lassign $pair first second
    set level [dict get $found cal_lvl$first]
    puts [format "cal_level%d_mv = %.3f" $first [expr {1e3 * $level}]]
    lappend steps [expr {abs([dict get $found cal_lvl$second] - $level)}]
}
puts [format "cal_level_step_uv = %.2f" [expr {1e6 * [figures::largest $steps]}]]

# --------------------------------------------------------------------------
# Power
# --------------------------------------------------------------------------

# The controller runs in Icarus, so its power is OpenSTA's, from the netlist
# that make synthesises and the activity that this run dumped. The kit has
# Liberty only at its three PVT points, so each corner takes the one of its
# process and supply: ss_cold reads the 125 C slow library and ff_hot the
# -40 C fast one. The power row is bound at tt, which matches exactly.
set corner_lib [dict create tt typ_1p20V_25C ss slow_1p08V_125C ff fast_1p32V_m40C]
set env(CTRL_LIBERTY) [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_[dict get $corner_lib $env(SIGNOFF_PROCESS)].lib]
set env(CTRL_NETLIST) [file join build rtl millrace_ctrl.v]
set env(CTRL_VCD) $dump
foreach name {CTRL_NETLIST CTRL_VCD} {
    if {![file readable $env($name)]} {
        error "no $env($name): run make first, and check that the co-simulation dumped its activity"
    }
}
set report [exec sta -no_init -exit [file join $here ctrl_power.tcl] 2>@1]
set controller_mw [expr {1e3 * [power::total_watts $report]}]
puts [format "power_controller_mw = %.4f" $controller_mw]
puts [format "power_mw = %.4f" [expr {[dict get $found power_spice_mw] + $controller_mw}]]
