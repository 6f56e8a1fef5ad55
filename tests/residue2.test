# ==========================================================================
# residue2.test  Figures of the stage-2 residue bench
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
set test_dir [file dirname [file normalize [info script]]]
source [file join $test_dir .. measure residue2_post.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance}
}

# --------------------------------------------------------------------------
# Stage-2 model
# --------------------------------------------------------------------------

# Stage-2 inputs and forced codes of the bench's sixteen conversions
set inputs {-0.5 0.05 0.5 0.05 -0.4 0.4 -0.2 0.175 -0.1 0.1
            0.15 0.15 -0.15 -0.15 -0.2 0.175}
set forced_codes {11 0 12 1 13 -1 14 0 16 1}

# Residue r = gain x - step(code) + memory r(previous) + bump, in volts.
# Options: -memory, -high and -low (steps for +1 and -1), -bump {k volts},
# -shift {k volts} (added to the stage-2 input only).
proc model {args} {
    global inputs forced_codes
    set options [dict merge {-memory 0.0 -high 0.618 -low 0.620 -bump {} -shift {}} $args]
    set gain 2.03
    set high [dict get $options -high]
    set low [dict get $options -low]
    set previous [expr {$gain * -0.5 + $low}]
    set found [dict create]
    set k 0
    foreach x $inputs {
        incr k
        if {[dict exists [dict get $options -shift] $k]} {
            set x [expr {$x + [dict get $options -shift $k]}]
        }
        if {[dict exists $forced_codes $k]} {
            set code [dict get $forced_codes $k]
        } else {
            set code [expr {$x > 0.15 ? 1 : ($x < -0.15 ? -1 : 0)}]
        }
        set step [expr {$code == 1 ? $high : ($code == -1 ? -$low : 0.0)}]
        set r [expr {$gain * $x - $step + [dict get $options -memory] * $previous}]
        if {[dict exists [dict get $options -bump] $k]} {
            set r [expr {$r + [dict get $options -bump $k]}]
        }
        dict set found x$k $x
        dict set found r$k $r
        dict set found hi$k [expr {$code == 1 ? 1.2 : 0.0}]
        dict set found lo$k [expr {$code >= 0 ? 1.2 : 0.0}]
        set previous $r
    }
    return $found
}

# Deviation left by a bump d at point i of a least-squares line: d (1 - h)
proc bumped {d xs i} {
    set n [llength $xs]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set sxx 0.0
    foreach x $xs {
        set sxx [expr {$sxx + ($x - $mean) ** 2}]
    }
    set h [expr {1.0 / $n + ([lindex $xs $i] - $mean) ** 2 / $sxx}]
    return [expr {abs($d) * (1.0 - $h)}]
}

set segment_high {0.5 0.4 0.175 0.15 0.175}
set segment_low  {-0.5 -0.4 -0.2 -0.15 -0.2}

# --------------------------------------------------------------------------
# Codes
# --------------------------------------------------------------------------

test code-levels "the three codes from two decisions" -body {
    list [residue2::code 1.2 1.2] [residue2::code 0.0 1.08] [residue2::code 0.1 0.2]
} -result {1 0 -1}

test code-garbled "a high decision without the low one fails" -body {
    residue2::code 1.2 0.0
} -returnCodes error -match glob -result "*no code*"

test code-text "a word for a level fails" -body {
    residue2::code 1.2 high
} -returnCodes error -match glob -result "*not a number*"

# --------------------------------------------------------------------------
# Steps and live code
# --------------------------------------------------------------------------

test steps-known "unequal steps come out in mV, each at its own end" -body {
    set result [residue2::figures [model]]
    list [near [dict get $result step_p1_mv] 618.0] [near [dict get $result step_m1_mv] 620.0]
} -result {1 1}

test steps-swapped "swapped steps are told apart" -body {
    set result [residue2::figures [model -high 0.620 -low 0.618]]
    list [near [dict get $result step_p1_mv] 620.0] [near [dict get $result step_m1_mv] 618.0]
} -result {1 1}

test live-above "a live output above the forced one is positive" -body {
    set result [residue2::figures [model -bump {8 0.0003}]]
    near [dict get $result live_minus_forced_mv] 0.3
} -result 1

test live-below "a forced output above the live one is negative" -body {
    set result [residue2::figures [model -bump {16 0.0003}]]
    near [dict get $result live_minus_forced_mv] -0.3
} -result 1

test live-input "a stage-1 shift of the live level shows as its input difference" -body {
    set result [residue2::figures [model -shift {8 0.0005}]]
    list [near [dict get $result live_minus_forced_mv] 1.015] \
        [near [dict get $result live_minus_forced_input_mv] 0.5]
} -result {1 1}

test steps-input "input differences of the step pairs keep their order" -body {
    set result [residue2::figures [model -shift {12 0.001 13 0.002}]]
    list [near [dict get $result step_p1_input_mv] -1.0] \
        [near [dict get $result step_m1_input_mv] 2.0] \
        [near [dict get $result step_p1_mv] [expr {618.0 - 2.03}]]
} -result {1 1 1}

# --------------------------------------------------------------------------
# Line fit
# --------------------------------------------------------------------------

test fit-exact "exact segment lines have no deviation" -body {
    near [dict get [residue2::figures [model]] deviation_mv] 0.0
} -result 1

test fit-high-worse "the worse segment is +1 when its bump is larger" -body {
    set result [residue2::figures [model -bump {6 0.002 5 -0.001}]]
    list [near [dict get $result deviation_mv] [expr {1e3 * [bumped 0.002 $segment_high 1]}]] \
        [dict get $result worst_segment]
} -result {1 1}

test fit-low-worse "the worse segment is -1 when its bump is larger" -body {
    set result [residue2::figures [model -bump {6 0.001 5 -0.002}]]
    list [near [dict get $result deviation_mv] [expr {1e3 * [bumped 0.002 $segment_low 1]}]] \
        [dict get $result worst_segment]
} -result {1 -1}

# --------------------------------------------------------------------------
# Memory
# --------------------------------------------------------------------------

test memory-known "memory is the test level's shift between its neighbours" -body {
    set found [model -memory 0.035]
    set expected [expr {1e3 * 0.035 * ([dict get $found r3] - [dict get $found r1])}]
    set result [residue2::figures $found]
    list [near [dict get $result memory_mv] $expected] [expr {$expected > 20.0}]
} -result {1 1}

test memory-sign "memory of the opposite sign stays negative" -body {
    set found [model -memory -0.035]
    set expected [expr {-1e3 * 0.035 * ([dict get $found r3] - [dict get $found r1])}]
    set result [residue2::figures $found]
    list [near [dict get $result memory_mv] $expected] [expr {$expected < -20.0}]
} -result {1 1}

test memory-stage1 "a stage-1 shift of the test level is no stage-2 memory" -body {
    set result [residue2::figures [model -shift {4 0.001}]]
    list [near [dict get $result memory_mv] 0.0] [near [dict get $result memory_input_mv] 1.0]
} -result {1 1}

# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

test bad-forced "a forced conversion with another code fails" -body {
    set found [model]
    dict set found lo13 1.2
    residue2::figures $found
} -returnCodes error -match glob -result "*not its forced -1*"

test bad-live "a live code other than the forced one fails" -body {
    residue2::figures [model -shift {8 -0.05}]
} -returnCodes error -match glob -result "*live code of conversion 8 is 0*"

test bad-missing "a conversion without its output fails" -body {
    residue2::figures [dict remove [model] r7]
} -returnCodes error -match glob -result "*conversion 7 has no r*"

# --------------------------------------------------------------------------
# Logs
# --------------------------------------------------------------------------

proc post {case} {
    global test_dir
    set folder [makeDirectory residue2_run]
    file copy -force [file join $test_dir cases $case] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] [file join $test_dir .. measure residue2_post.tcl]]
    } finally {
        unset ::env(SIGNOFF_DIR)
        removeDirectory residue2_run
    }
}

# The case holds model -bump {6 0.001} -memory 0.01 in the format of
# ngspice, so step_p1_mv is 618 + 0.01 (r10 - r11) and memory_mv is
# 0.01 (r3 - r1), both in mV. The two outputs of the memory test level
# then lie 8 mV apart, which puts the worst deviation in segment 0.
test log-known "figures from a whole log" -body {
    set lines [split [post residue2_ok.log] \n]
    list [lsearch -inline -glob $lines step_p1_mv*] [lsearch -inline -glob $lines memory_mv*] \
        [lsearch -inline -glob $lines deviation_mv*] [lsearch -inline -glob $lines worst_segment*]
} -result {{step_p1_mv = 616.9443} {memory_mv = 7.9693} {deviation_mv = 4.0077} {worst_segment = 0}}

test log-garbled "a failed measure in the log fails the script" -body {
    post residue2_garbled.log
} -returnCodes error -match glob -result "*r7*not a finite number*"

cleanupTests
