# ==========================================================================
# residue2_post.tcl  Stage-2 steps, live code, line fit and memory
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here figures.tcl]

namespace eval residue2 {
    namespace export code names figures

    variable count 16

    # Conversions of benches/residue2.sp by their use
    variable plan {
        memory      {2 4}
        step_p1     {11 12}
        step_m1     {13 14}
        live_forced {8 16}
        fit         {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
    }
    variable forced {11 0 12 1 13 -1 14 0 16 1}
}

# --------------------------------------------------------------------------
# Codes
# --------------------------------------------------------------------------

# Decisions are read as logic levels at half of the 1.08 V lowest supply.
# A high decision without the low one is no code of the sub-ADC.
proc residue2::code {high low} {
    foreach value [list $high $low] {
        if {![string is double -strict $value]} {
            error "decision level '$value' is not a number"
        }
    }
    set hi [expr {$high > 0.54}]
    set lo [expr {$low > 0.54}]
    if {$hi && !$lo} {
        error "decisions high $high V and low $low V are no code"
    }
    return [expr {$hi + $lo - 1}]
}

proc residue2::names {} {
    variable count
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names x$k r$k hi$k lo$k
    }
    return $names
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

# found holds x, r, hi and lo of every conversion in volts; returns the
# figures in mV, each output difference taken at the stage-2 output.
proc residue2::figures {found} {
    variable count
    variable plan
    variable forced

    for {set k 1} {$k <= $count} {incr k} {
        foreach name {x r hi lo} {
            if {![dict exists $found $name$k]} {
                error "conversion $k has no $name"
            }
        }
        set x($k) [dict get $found x$k]
        set r($k) [dict get $found r$k]
        set code($k) [code [dict get $found hi$k] [dict get $found lo$k]]
    }

    dict for {k wanted} $forced {
        if {$code($k) != $wanted} {
            error "conversion $k holds code $code($k), not its forced $wanted"
        }
    }
    lassign [dict get $plan live_forced] live held
    if {$code($live) != $code($held)} {
        error "the live code of conversion $live is $code($live), not $code($held) as forced"
    }

    # Each difference comes with the difference of its stage-2 inputs, the
    # part that stage 1 adds.
    set result [dict create]
    lassign [dict get $plan step_p1] zero plus
    dict set result step_p1_mv [expr {1e3 * ($r($zero) - $r($plus))}]
    dict set result step_p1_input_mv [expr {1e3 * ($x($zero) - $x($plus))}]
    lassign [dict get $plan step_m1] minus zero
    dict set result step_m1_mv [expr {1e3 * ($r($minus) - $r($zero))}]
    dict set result step_m1_input_mv [expr {1e3 * ($x($minus) - $x($zero))}]
    dict set result live_minus_forced_mv [expr {1e3 * ($r($live) - $r($held))}]
    dict set result live_minus_forced_input_mv [expr {1e3 * ($x($live) - $x($held))}]

    # line of each segment, forced codes at the segment ends included
    set xs {}
    set ys {}
    set labels {}
    foreach k [dict get $plan fit] {
        lappend xs $x($k)
        lappend ys $r($k)
        lappend labels $code($k)
    }
    lassign [linefit::segment_deviation $xs $ys $labels] worst where
    dict set result deviation_mv [expr {1e3 * $worst}]
    dict set result worst_segment $where

    # The test level follows -0.4 V first and +0.4 V second. Any shift of its
    # stage-2 input comes from stage 1 and is taken out with the segment's
    # own slope.
    lassign [dict get $plan memory] after_low after_high
    if {$code($after_low) != $code($after_high)} {
        error "the memory test level gave codes $code($after_low) and $code($after_high)"
    }
    set segment_xs {}
    set segment_ys {}
    foreach x_value $xs y_value $ys label $labels {
        if {$label == $code($after_low)} {
            lappend segment_xs $x_value
            lappend segment_ys $y_value
        }
    }
    set slope [lindex [linefit::fit $segment_xs $segment_ys] 0]
    set input_shift [expr {$x($after_high) - $x($after_low)}]
    set output_shift [expr {$r($after_high) - $r($after_low)}]
    dict set result memory_mv [expr {1e3 * ($output_shift - $slope * $input_shift)}]
    dict set result memory_input_mv [expr {1e3 * $input_shift}]
    return $result
}

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    set log [file join $env(SIGNOFF_DIR) run.log]
    set found [figures::read_log $log [residue2::names]]
    set result [residue2::figures $found]
    foreach name {step_p1_mv step_p1_input_mv step_m1_mv step_m1_input_mv
                  live_minus_forced_mv live_minus_forced_input_mv deviation_mv
                  memory_mv memory_input_mv} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
    puts "worst_segment = [dict get $result worst_segment]"
}
