# ==========================================================================
# model_bench.tcl  Model parameters from its own block runs, then the model
# ==========================================================================

# The model takes its parameters from its own decks at the bench's corner
# (measure/model_run.tcl), then runs the controller with it in Icarus:
# calibration, a sine for SNDR and a code-density sine for INL and DNL.

set here [file dirname [file normalize [info script]]]
source [file join $here model_run.tcl]

set root [pwd]
set dir  [file normalize $env(SIGNOFF_DIR)]

if {[catch {
    set times [model_run::decks $root $dir]
    set fit [model_run::parameters $dir]
    set weights [model_run::controller $root $dir 0]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# wall time of each deck, one after the other on one thread each
dict for {deck seconds} $times {
    puts [format "%s_deck_s = %.1f" $deck $seconds]
}
dict for {name value} [dict get $fit parameters] {
    puts [format "%s = %.6g" [string map {. _} $name] $value]
}
puts [format "stage1_fit_error_mv = %.4f" [expr {1e3 * [dict get $fit stage1_fit_error]}]]
puts [format "stage2_fit_error_mv = %.4f" [expr {1e3 * [dict get $fit stage2_fit_error]}]]
puts [format "sar_plate_lsb_mv = %.4f" [expr {1e3 * [dict get $fit sar_plate_lsb]}]]
puts [format "sar_plate_gain = %.5f" [dict get $fit sar_plate_gain]]
dict for {name value} $weights {
    puts [format "%s = %.2f" $name $value]
}

# --------------------------------------------------------------------------
# Sine and code density
# --------------------------------------------------------------------------

set sine [file join $dir sine.txt]
set density [file join $dir density.txt]
model_run::write_file [file join $dir sine_fit.log] [exec tclsh [file join $here sine_fit.tcl] $sine 1021]
model_run::write_file [file join $dir code_density.log] [exec tclsh [file join $here code_density.tcl] $density]
set found [dict merge \
    [figures::read_log [file join $dir sine_fit.log] {sndr_db enob amplitude_lsb}] \
    [figures::read_log [file join $dir code_density.log] {inl_lsb dnl_min_lsb dnl_max_lsb missing_codes}]]
dict for {name value} $found {
    puts [format [expr {$name eq "missing_codes" ? "%s = %.0f" : "%s = %.3f"}] $name $value]
}
