# ==========================================================================
# model_fit.tcl  Model parameters from block simulations
# ==========================================================================

package require math::linearalgebra

namespace eval model_fit {
    namespace export stage sar decision
}

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

proc model_fit::Numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$name holds '$value', which is not a finite number"
        }
    }
}

# Decisions are logic levels read against the lowest corner's half supply.
proc model_fit::decision {high low {threshold 0.54}} {
    Numbers decisions [list $high $low]
    return [expr {($high > $threshold) + ($low > $threshold) - 1}]
}

# --------------------------------------------------------------------------
# 1.5-bit stage
# --------------------------------------------------------------------------

# Fits y = gain * x + cubic * x^3 + level(code) by least squares, where
# level(code) is free for each code -1, 0 and +1, so that the two sub-DAC
# steps come out apart. Returns gain, cubic, offset (the level of code 0),
# step_high (level(0) - level(+1)) and step_low (level(-1) - level(0)).
proc model_fit::stage {inputs outputs codes} {
    Numbers inputs $inputs
    Numbers outputs $outputs
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] != [llength $codes]} {
        error "[llength $inputs] inputs, [llength $outputs] outputs and [llength $codes] codes"
    }
    foreach code {-1 0 1} {
        if {[llength [lsearch -all -exact $codes $code]] < 2} {
            error "code $code holds fewer than two points, so its level is not fitted"
        }
    }
    foreach code $codes {
        if {$code ni {-1 0 1}} {
            error "'$code' is not a stage code"
        }
    }
    if {[llength $inputs] < 7} {
        error "five parameters need at least 7 points, not [llength $inputs]"
    }

    set matrix {}
    foreach x $inputs code $codes {
        lappend matrix [list $x [expr {$x ** 3}] [expr {$code == 1}] [expr {$code == 0}] \
                            [expr {$code == -1}]]
    }
    lassign [math::linearalgebra::leastSquaresSVD $matrix $outputs] gain cubic plus zero minus

    return [dict create gain $gain cubic $cubic offset $zero \
                step_high [expr {$zero - $plus}] step_low [expr {$minus - $zero}]]
}

# Largest distance of the points from the fitted stage, in the unit of y.
proc model_fit::stage_error {inputs outputs codes parameters} {
    set worst 0.0
    dict with parameters {}
    foreach x $inputs y $outputs code $codes {
        set level [expr {$code == 1 ? $offset - $step_high : ($code == -1 ? $offset + $step_low : $offset)}]
        set error [expr {abs($y - ($gain * $x + $cubic * $x ** 3 + $level))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# --------------------------------------------------------------------------
# SAR back end
# --------------------------------------------------------------------------

# Fits code = input / lsb + 128 - offset / lsb to the SAR's codes, whose
# ideal transition from 127 to 128 sits at zero input. Returns lsb (V) and
# offset (V, the input at which that transition falls).
proc model_fit::sar {inputs codes} {
    Numbers inputs $inputs
    Numbers codes $codes
    if {[llength $inputs] != [llength $codes]} {
        error "[llength $inputs] inputs against [llength $codes] codes"
    }
    if {[llength $inputs] < 4} {
        error "a SAR fit needs at least 4 points, not [llength $inputs]"
    }

    # each code stands for the middle of its bin
    set matrix {}
    set centres {}
    foreach x $inputs code $codes {
        lappend matrix [list $x 1.0]
        lappend centres [expr {$code + 0.5}]
    }
    lassign [math::linearalgebra::leastSquaresSVD $matrix $centres] slope intercept
    if {$slope <= 0.0} {
        error "the SAR's codes fall as its input rises (slope $slope per V)"
    }
    set lsb [expr {1.0 / $slope}]
    return [dict create lsb $lsb offset [expr {(128.0 - $intercept) * $lsb}]]
}
