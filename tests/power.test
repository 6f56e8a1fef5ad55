# ==========================================================================
# power.test  Reading the total of an OpenSTA power report
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. measure power.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test total-known "the total column of the Total row, not internal power" -body {
    power::total_watts [read_case sta_power.rpt]
} -result 0.000903

test total-missing "a report with no Total row fails" -body {
    power::total_watts "Group Internal Switching Leakage Total\nSequential 1e-4 1e-5 1e-8 1.1e-4 90%"
} -returnCodes error -match glob -result "*0 Total rows*"

test total-garbled "a Total row with a word for its total fails" -body {
    power::total_watts "Total 8.6e-04 3.9e-05 1.6e-07 lots 100%"
} -returnCodes error -match glob -result "*gives 'lots'*"

test total-twice "two Total rows fail" -body {
    power::total_watts "Total 1e-4 1e-5 1e-8 1.1e-4 100%\nTotal 1e-4 1e-5 1e-8 2.1e-4 100%"
} -returnCodes error -match glob -result "*2 Total rows*"

cleanupTests
