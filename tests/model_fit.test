# ==========================================================================
# model_fit.test  Stage and SAR fits of the model bench
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure model_fit.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# A stage with every parameter different, so that a swapped step, sign or
# factor of two shows: residue = 2.03 x - 0.4 x^3 + 1.2 mV - d * step.
proc known_stage {} {
    set inputs {-0.55 0.05 -0.42 0.11 -0.30 -0.12 0.22 0.31 -0.21 0.46 -0.05 0.58}
    set outputs {}
    set codes {}
    foreach x $inputs {
        set code [expr {$x > 0.15 ? 1 : ($x < -0.15 ? -1 : 0)}]
        set level [expr {$code == 1 ? 0.0012 - 0.611 : ($code == -1 ? 0.0012 + 0.624 : 0.0012)}]
        lappend outputs [expr {2.03 * $x - 0.4 * $x ** 3 + $level}]
        lappend codes $code
    }
    return [list $inputs $outputs $codes]
}

# --------------------------------------------------------------------------
# Stage
# --------------------------------------------------------------------------

test stage-known "gain, cubic, offset and both steps of a known stage" -body {
    set fit [model_fit::stage {*}[known_stage]]
    list [near [dict get $fit gain] 2.03] [near [dict get $fit cubic] -0.4] \
        [near [dict get $fit offset] 0.0012] [near [dict get $fit step_high] 0.611] \
        [near [dict get $fit step_low] 0.624]
} -result {1 1 1 1 1}

test stage-error-zero "a known stage lies on its own fit" -body {
    lassign [known_stage] inputs outputs codes
    near [model_fit::stage_error $inputs $outputs $codes [model_fit::stage $inputs $outputs $codes]] 0.0
} -result 1

test stage-swapped-codes "swapped decisions move the steps' sign" -body {
    lassign [known_stage] inputs outputs codes
    set swapped [lmap code $codes {expr {-$code}}]
    set fit [model_fit::stage $inputs $outputs $swapped]
    list [expr {[dict get $fit step_high] < 0}] [expr {[dict get $fit step_low] < 0}]
} -result {1 1}

test stage-double "twice the output gives twice the gain and steps" -body {
    lassign [known_stage] inputs outputs codes
    set fit [model_fit::stage $inputs [lmap y $outputs {expr {2 * $y}}] $codes]
    list [near [dict get $fit gain] 4.06] [near [dict get $fit step_high] 1.222]
} -result {1 1}

test stage-inverted "an inverting stage gives a negative gain" -body {
    lassign [known_stage] inputs outputs codes
    set fit [model_fit::stage $inputs [lmap y $outputs {expr {-$y}}] $codes]
    near [dict get $fit gain] -2.03
} -result 1

test stage-missing-code "a code with one point fails" -body {
    model_fit::stage {-0.5 -0.1 0.0 0.1 0.2 0.3 0.4} {0 0 0 0 0 0 0} {-1 0 0 0 1 1 1}
} -returnCodes error -match glob -result {code -1 holds fewer than two points*}

test stage-garbled "a garbled output fails" -body {
    lassign [known_stage] inputs outputs codes
    model_fit::stage $inputs [lreplace $outputs 3 3 0.1x] $codes
} -returnCodes error -match glob -result {*not a finite number}

test stage-unequal "unequal list lengths fail" -body {
    lassign [known_stage] inputs outputs codes
    model_fit::stage $inputs [lrange $outputs 1 end] $codes
} -returnCodes error -match glob -result {*inputs*outputs*codes}

test stage-bad-code "a code outside -1, 0 and +1 fails" -body {
    lassign [known_stage] inputs outputs codes
    model_fit::stage $inputs $outputs [lreplace $codes 1 1 2]
} -returnCodes error -match glob -result {*not a stage code}

test stage-error-worst "the worst point is found in either order" -body {
    lassign [known_stage] inputs outputs codes
    set fit [model_fit::stage $inputs $outputs $codes]
    set first [lreplace [lreplace $outputs 0 0 [expr {[lindex $outputs 0] + 0.003}]] end end \
                   [expr {[lindex $outputs end] - 0.001}]]
    set second [lreplace [lreplace $outputs 0 0 [expr {[lindex $outputs 0] + 0.001}]] end end \
                    [expr {[lindex $outputs end] - 0.003}]]
    list [near [model_fit::stage_error $inputs $first $codes $fit] 0.003] \
        [near [model_fit::stage_error $inputs $second $codes $fit] 0.003]
} -result {1 1}

# --------------------------------------------------------------------------
# Decisions
# --------------------------------------------------------------------------

test decision-codes "logic levels give the three codes" -body {
    list [model_fit::decision 1.2 1.2] [model_fit::decision 0.0 1.2] [model_fit::decision 0.0 0.0]
} -result {1 0 -1}

test decision-garbled "a garbled level fails" -body {
    model_fit::decision nan 1.2
} -returnCodes error -match glob -result {*not a finite number}

# --------------------------------------------------------------------------
# SAR
# --------------------------------------------------------------------------

# Codes of an ideal quantiser with a 4.5 mV LSB and a 2 mV offset, at
# inputs spread so that the bins are hit at many phases.
proc known_sar {lsb offset} {
    set inputs {}
    set codes {}
    for {set k 0} {$k < 41} {incr k} {
        set x [expr {-0.27 + 0.0137 * $k}]
        lappend inputs $x
        lappend codes [expr {int(floor(($x - $offset) / $lsb)) + 128}]
    }
    return [list $inputs $codes]
}

test sar-known "LSB and offset of an ideal quantiser" -body {
    set fit [model_fit::sar {*}[known_sar 0.0045 0.002]]
    list [near [dict get $fit lsb] 0.0045 0.00005] [near [dict get $fit offset] 0.002 0.0008]
} -result {1 1}

test sar-negative-offset "a negative offset keeps its sign" -body {
    set fit [model_fit::sar {*}[known_sar 0.0045 -0.002]]
    near [dict get $fit offset] -0.002 0.0008
} -result 1

test sar-half-lsb "half the LSB is found as half" -body {
    set fit [model_fit::sar {*}[known_sar 0.00225 0.0]]
    near [dict get $fit lsb] 0.00225 0.00003
} -result 1

test sar-falling "codes that fall with the input fail" -body {
    lassign [known_sar 0.0045 0.0] inputs codes
    model_fit::sar $inputs [lmap code $codes {expr {255 - $code}}]
} -returnCodes error -match glob -result {*fall as its input rises*}

test sar-short "three points fail" -body {
    model_fit::sar {0.1 0.2 0.3} {150 172 194}
} -returnCodes error -match glob -result {*at least 4 points*}

test sar-garbled "a garbled code fails" -body {
    model_fit::sar {0.1 0.2 0.3 0.4} {150 172 ? 216}
} -returnCodes error -match glob -result {*not a finite number}

# An ideal SAR with a 4.4 mV LSB, a 1.5 mV offset and top plates at 0.97 of
# the input less the array's trial code, at uneven inputs over many bins, so
# that the trial code is not a straight line in the input.
proc known_plates {lsb offset gain} {
    set inputs {}; set trials {}; set tops {}; set codes {}
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {-0.25 + 0.0437 * $k + 0.0013 * (($k * $k) % 7)}]
        set code [expr {int(floor(($x - $offset) / $lsb)) + 128}]
        set trial [expr {($code / 2) * 2 + 1}]
        lappend inputs $x
        lappend trials $trial
        lappend codes $code
        lappend tops [expr {$gain * ($x - ($trial - 128) * $lsb - $offset) + 0.003}]
    }
    return [list $inputs $trials $tops $codes]
}

test plates-known "LSB, offset and gain of an ideal SAR from its top plates" -body {
    set fit [model_fit::sar_plates {*}[known_plates 0.0044 0.0015 0.97]]
    list [near [dict get $fit lsb] 0.0044 1e-9] [near [dict get $fit gain] 0.97 1e-9] \
        [near [dict get $fit offset] 0.0015 0.0008]
} -result {1 1 1}

test plates-double-lsb "twice the LSB is found as twice" -body {
    set fit [model_fit::sar_plates {*}[known_plates 0.0088 0.0 0.97]]
    near [dict get $fit lsb] 0.0088 1e-9
} -result 1

test plates-negative-offset "a negative offset keeps its sign" -body {
    set fit [model_fit::sar_plates {*}[known_plates 0.0044 -0.0015 0.97]]
    near [dict get $fit offset] -0.0015 0.0008
} -result 1

test plates-swapped "top plates of swapped sign fail" -body {
    lassign [known_plates 0.0044 0.0 0.97] inputs trials tops codes
    model_fit::sar_plates $inputs $trials [lmap top $tops {expr {-$top}}] $codes
} -returnCodes error -match glob -result {*fall as the input rises*}

test plates-mismatch "a code that its trial code cannot give fails" -body {
    lassign [known_plates 0.0044 0.0 0.97] inputs trials tops codes
    model_fit::sar_plates $inputs $trials $tops [lreplace $codes 3 3 [expr {[lindex $codes 3] + 2}]]
} -returnCodes error -match glob -result {*does not follow from trial code*}

test plates-short "three points fail" -body {
    model_fit::sar_plates {0.1 0.2 0.3} {151 173 195} {0.001 0.002 0.001} {150 172 194}
} -returnCodes error -match glob -result {*at least 4 points*}

test plates-garbled "a garbled top-plate voltage fails" -body {
    model_fit::sar_plates {0.1 0.2 0.3 0.4} {151 173 195 217} {0.001 nan 0.001 0.002} {150 172 194 216}
} -returnCodes error -match glob -result {*not a finite number}

test plates-missing "a missing top-plate voltage fails" -body {
    model_fit::sar_plates {0.1 0.2 0.3 0.4} {151 173 195 217} {0.001 0.002 0.001} {150 172 194 216}
} -returnCodes error -match glob -result {*3 top-plate*}

cleanupTests
