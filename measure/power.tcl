# ==========================================================================
# power.tcl  Total power from an OpenSTA power report
# ==========================================================================

namespace eval power {
    namespace export total_watts
}

# The Total row of report_power: internal, switching, leakage, total.
proc power::total_watts {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage total]} {
            lappend found $total
        }
    }
    if {[llength $found] != 1} {
        error "the power report holds [llength $found] Total rows, not one"
    }
    set total [lindex $found 0]
    if {![string is double -strict $total] || $total < 0 || [string match -nocase *nan* $total]} {
        error "the power report gives '$total' as its total"
    }
    return [expr {double($total)}]
}
