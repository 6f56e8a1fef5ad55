# ==========================================================================
# figures.test  Reading figures from ngspice logs
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. measure figures.tcl]

# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

test read-values "values are read with their sign and exponent" -body {
    set found [figures::read_log [file join $here cases figures_ok.log] {code1 vin1 gap_b}]
    list [dict get $found code1] [dict get $found vin1] [dict get $found gap_b]
} -result {517.0 -0.55 3.2e-10}

test read-missing-name "a figure that is not in the log fails" -body {
    figures::read_log [file join $here cases figures_ok.log] {code2}
} -returnCodes error -match glob -result "*no figure code2*"

test read-missing-file "a log that is not there fails" -body {
    figures::read_log [file join $here cases no_such.log] {code1}
} -returnCodes error -match glob -result "*no log*"

test read-garbled "a failed measure fails the read" -body {
    figures::read_log [file join $here cases figures_garbled.log] {code1}
} -returnCodes error -match glob -result "*not a finite number*"

# --------------------------------------------------------------------------
# Worst of a list
# --------------------------------------------------------------------------

test smallest-first "the smallest value first" -body {
    figures::smallest {3.1e-10 4.5e-10 9e-10}
} -result 3.1e-10

test smallest-last "the smallest value last" -body {
    figures::smallest {9e-10 4.5e-10 3.1e-10}
} -result 3.1e-10

test smallest-negative "a negative gap is the smallest" -body {
    figures::smallest {2e-10 -1e-10}
} -result -1e-10

test largest-both-orders "the largest in either order" -body {
    list [figures::largest {1.5 -2.5 0.5}] [figures::largest {0.5 -2.5 1.5}]
} -result {1.5 1.5}

test smallest-empty "an empty list fails" -body {
    figures::smallest {}
} -returnCodes error -match glob -result "*no values*"

test smallest-garbled "a word fails" -body {
    figures::smallest {1e-10 gap}
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
