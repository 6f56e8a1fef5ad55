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

# Fits the SAR from its top plates instead of its codes alone. Before its
# eighth decision the array holds the trial code T (b7..b1 decided, b0 set),
# and its top plates sit at
#   top = gain * (input - (T - 128) * lsb) + constant,
# so a linear fit of top against input and T gives the LSB without the
# half-code quantisation of the codes. The offset, the input at which the
# transition from 127 to 128 falls, comes from the codes as the mean of
# each code's bin centre with that LSB, so that it holds the comparator's
# own offset. Returns lsb (V), offset (V) and gain (top plates per input).
proc model_fit::sar_plates {inputs trials tops codes} {
    Numbers inputs $inputs
    Numbers trials $trials
    Numbers tops $tops
    Numbers codes $codes
    set count [llength $inputs]
    if {[llength $trials] != $count || [llength $tops] != $count || [llength $codes] != $count} {
        error "$count inputs against [llength $trials] trial codes, [llength $tops] top-plate\
               voltages and [llength $codes] codes"
    }
    if {$count < 4} {
        error "a SAR fit needs at least 4 points, not $count"
    }
    foreach trial $trials code $codes {
        set trial [expr {round($trial)}]
        set code [expr {round($code)}]
        if {$trial % 2 != 1 || $trial / 2 != $code / 2 || $code < 0 || $code > 255} {
            error "code $code does not follow from trial code $trial"
        }
    }

    # The trial code follows the input to within one code, so the fit takes
    # the input in codes of the code fit's LSB and the trial code as its
    # distance from that, which keeps the columns apart and alike in size.
    set guess [dict get [sar $inputs $codes] lsb]
    set matrix {}
    foreach x $inputs trial $trials {
        set in_codes [expr {$x / $guess}]
        lappend matrix [list $in_codes [expr {round($trial) - 128.0 - $in_codes}] 1.0]
    }
    lassign [math::linearalgebra::leastSquaresSVD $matrix $tops] along per_code constant
    set gain [expr {($along - $per_code) / $guess}]
    if {$gain <= 0.0} {
        error "the top plates fall as the input rises (gain $gain)"
    }
    set lsb [expr {-$per_code / $gain}]
    if {$lsb <= 0.0} {
        error "the top plates rise with the trial code (lsb $lsb V)"
    }

    set sum 0.0
    foreach x $inputs code $codes {
        set sum [expr {$sum + $x - (round($code) + 0.5 - 128.0) * $lsb}]
    }
    return [dict create lsb $lsb offset [expr {$sum / $count}] gain $gain]
}
