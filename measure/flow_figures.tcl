# ==========================================================================
# flow_figures.tcl  Violations and slack from the flow's reports
# ==========================================================================

namespace eval flow_figures {
    namespace export route_violations antenna_violations worst_slack
}

proc flow_figures::Text {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow_figures::Count {path value} {
    if {![string is digit -strict $value]} {
        error "$path gives a count of '$value'"
    }
    return [scan $value %d]
}

# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------

# The router prints its count after every iteration, so the last one is the
# result. The report must list exactly as many violations as that count.
proc flow_figures::route_violations {log report} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} [Text $log]]
    if {[llength $counts] == 0} {
        error "$log has no count of routing violations"
    }
    set count [Count $log [lindex $counts end]]

    set listed [regexp -all -line {^\s*violation type:} [Text $report]]
    if {$listed != $count} {
        error "$log counts $count routing violations but $report lists $listed"
    }
    return $count
}

# The check after detailed routing is the last one in the log, and it prints
# a net count and a pin count.
proc flow_figures::antenna_violations {log} {
    set text [Text $log]
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\S+) pin violations\.$} $text]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "$log has no antenna check"
    }
    set nets [Count $log [lindex $nets end]]
    set pins [Count $log [lindex $pins end]]
    if {($nets == 0) != ($pins == 0)} {
        error "$log gives $nets nets but $pins pins with antenna violations"
    }
    return $nets
}

# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------

# Every driver must carry parasitics, else the slack is that of an unrouted
# netlist. The tree builder's dummy loads (clkload) are the exception
# because their outputs are left open and so have no net to extract.
proc flow_figures::Annotated {report text} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^Found \d+ unannotated drivers\.$}]
    set last  [lsearch -regexp $lines {^Found \d+ partially unannotated drivers\.$}]
    if {$first < 0 || $last < $first} {
        error "$report has no parasitic annotation summary"
    }
    regexp {(\d+)} [lindex $lines $first] -> count
    regexp {(\d+)} [lindex $lines $last] -> partial
    if {$partial > 0} {
        error "$report has $partial drivers with part of their parasitics"
    }

    set listed [lmap line [lrange $lines $first+1 $last-1] {string trim $line}]
    if {[llength $listed] != $count} {
        error "$report counts $count unannotated drivers but lists [llength $listed]"
    }
    foreach pin $listed {
        if {![regexp {^clkload\d+/Y$} $pin]} {
            error "$report has no parasitics for $pin"
        }
    }
}

# The smallest slack of one path type (max for setup, min for hold) over the
# reported paths and the summary line, which must be there.
proc flow_figures::worst_slack {report type} {
    if {$type ni {max min}} {
        error "path type '$type' is neither max nor min"
    }
    set text [Text $report]
    Annotated $report $text

    set slacks {}
    set summary 0
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)} $line -> current]} {
            continue
        }
        if {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value]} {
            if {$current eq ""} {
                error "$report gives a slack outside a path"
            }
            if {$current eq $type} {
                lappend slacks $value
            }
            set current ""
            continue
        }
        if {[regexp {^worst slack (\S+)\s+(.*?)\s*$} $line -> side value]} {
            if {$side eq $type} {
                lappend slacks $value
                incr summary
            }
        }
    }
    if {$summary != 1} {
        error "$report has $summary summary lines of $type slack"
    }

    foreach value $slacks {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$report gives a $type slack of '$value'"
        }
    }
    return [tcl::mathfunc::min {*}[lmap value $slacks {expr {double($value)}}]]
}
