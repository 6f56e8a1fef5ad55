# ==========================================================================
# record.tcl  Raw conversion record from the controller's activity dump
# ==========================================================================

namespace eval record {
    namespace export read_vcd conversions code_name format_line

    # Signals of millrace_ctrl that make up one conversion's record. Each is
    # read at the end of the cycle in which correct is high, which is when
    # the controller turns them into dout or a weight.
    variable fields {correct cal_done sample_cal sample_step d1_sample d2_sample sar_result}
}

# --------------------------------------------------------------------------
# Activity dump
# --------------------------------------------------------------------------

# Returns a list of {time_ps values} pairs, one for every timestamp at which
# the wanted signals of scope ctrl change, values being a dict of name to
# integer (or x where a bit is unknown). Every wanted signal must be
# declared, or the read fails.
proc record::read_vcd {path wanted} {
    if {![file readable $path]} {
        error "no activity dump at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set scopes {}
    set codes [dict create]
    set in_definitions 1
    set changes {}
    set values [dict create]
    set time ""
    set pending [dict create]
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$in_definitions} {
            if {[regexp {^\$scope\s+\S+\s+(\S+)} $line -> scope]} {
                lappend scopes $scope
            } elseif {[string match {$upscope*} $line]} {
                set scopes [lrange $scopes 0 end-1]
            } elseif {[regexp {^\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)} $line -> width code name]} {
                if {[lindex $scopes end] eq "ctrl" && $name in $wanted} {
                    dict lappend codes $code $name
                }
            } elseif {[string match {$enddefinitions*} $line]} {
                set in_definitions 0
                foreach name $wanted {
                    set declared 0
                    dict for {code names} $codes {
                        if {$name in $names} {
                            set declared 1
                        }
                    }
                    if {!$declared} {
                        error "$path declares no signal ctrl.$name"
                    }
                }
            }
            continue
        }

        if {[regexp {^#(\d+)$} $line -> stamp]} {
            if {$time ne "" && [dict size $pending] > 0} {
                lappend changes [list $time $pending]
            }
            set time $stamp
            set pending [dict create]
            continue
        }
        if {[string match {$*} $line]} {
            continue
        }
        if {[regexp {^([01xXzZ])(\S+)$} $line -> bit code]} {
            set value [Integer $bit]
        } elseif {[regexp {^[bB]([01xXzZ]+)\s+(\S+)$} $line -> bits code]} {
            set value [Integer $bits]
        } elseif {[regexp {^[rR]\S+\s+\S+$} $line]} {
            continue
        } else {
            error "$path line $number is not a value change: '$line'"
        }
        # Icarus lists parameter values before the first timestamp
        if {$time eq ""} {
            set time 0
        }
        if {[dict exists $codes $code]} {
            foreach name [dict get $codes $code] {
                dict set pending $name $value
            }
        }
    }
    if {$in_definitions} {
        error "$path ends before its definitions do"
    }
    if {$time ne "" && [dict size $pending] > 0} {
        lappend changes [list $time $pending]
    }
    return $changes
}

proc record::Integer {bits} {
    if {[regexp {[xXzZ]} $bits]} {
        return x
    }
    set value 0
    foreach bit [split $bits ""] {
        set value [expr {2 * $value + $bit}]
    }
    return $value
}

# --------------------------------------------------------------------------
# Conversions
# --------------------------------------------------------------------------

# One dict per conversion with time_ns (the edge that ends the cycle), done
# (cal_done), cal, step, d1, d2 (codes +1, 0, -1) and sar (SAR result in
# LSB, with its half and quarter units), in order.
proc record::conversions {path} {
    variable fields
    set state [dict create]
    set result {}
    foreach change [read_vcd $path $fields] {
        lassign $change time updates
        set before $state
        set state [dict merge $state $updates]
        if {[dict exists $before correct] && [dict get $before correct] eq "1"
                && [dict get $state correct] eq "0"} {
            foreach name [lrange $fields 1 end] {
                if {![dict exists $before $name]} {
                    error "$path has no value of $name at [expr {$time / 1000.0}] ns"
                }
            }
            set sar [dict get $before sar_result]
            lappend result [dict create \
                time_ns [expr {$time / 1000.0}] \
                done    [dict get $before cal_done] \
                cal     [dict get $before sample_cal] \
                step    [dict get $before sample_step] \
                d1      [code_name [dict get $before d1_sample]] \
                d2      [code_name [dict get $before d2_sample]] \
                sar     [expr {$sar eq "x" ? "x" : $sar / 4.0}]]
        }
    }
    return $result
}

# A captured decision as (hi, lo): +1 = 11, 0 = 01, -1 = 00, and 10 is no
# code the comparators can give.
proc record::code_name {value} {
    switch -- $value {
        3       {return +1}
        1       {return 0}
        0       {return -1}
        default {return ?}
    }
}

# One line of the bench's log; it holds no equals sign, so that no figure
# is read from it. Frames before calibration give no output and are marked
# wait.
proc record::format_line {conversion} {
    dict with conversion {
        if {$cal eq "1" && $step != 8} {
            set kind cal$step
        } elseif {$done eq "1"} {
            set kind live
        } else {
            set kind wait
        }
        return [format "record %9.1f ns  %-5s  D1 %2s  D2 %2s  SAR %s" \
            $time_ns $kind $d1 $d2 $sar]
    }
}
