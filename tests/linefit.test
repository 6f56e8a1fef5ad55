# ==========================================================================
# linefit.test  Line fits of the converter and residue benches
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure linefit.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# --------------------------------------------------------------------------
# Known lines
# --------------------------------------------------------------------------

test fit-falling "slope and intercept of an exact falling line" -body {
    lassign [linefit::fit {-2 -1 0 1 2 3} {11 8 5 2 -1 -4}] slope intercept
    list [near $slope -3.0] [near $intercept 5.0]
} -result {1 1}

test fit-rising "a rising line keeps its sign" -body {
    lassign [linefit::fit {0.1 0.2 0.3 0.4} {0.7 1.4 2.1 2.8}] slope intercept
    list [near $slope 7.0] [near $intercept 0.0]
} -result {1 1}

test input-rising "the input at which a rising line reaches a value" -body {
    # code = 853.33 x + 512 reaches -0.5 at -0.6006 V and 1022.5 at +0.5982 V
    set xs {-0.5 -0.25 0.0 0.25 0.5}
    set ys {85.335 298.6675 512.0 725.3325 938.665}
    list [near [linefit::input_at $xs $ys -0.5] -0.6005883 1e-6] \
        [near [linefit::input_at $xs $ys 1022.5] 0.5982445 1e-6]
} -result {1 1}

test input-falling "a falling line gives the ends the other way round" -body {
    near [linefit::input_at {-1 0 1 2} {7 5 3 1} 0.0] 2.5
} -result 1

test input-flat "a flat line reaches no other value" -body {
    linefit::input_at {1 2 3} {4 4 4} 5
} -returnCodes error -match glob -result {*flat*}

test input-garbled "a garbled target fails" -body {
    linefit::input_at {1 2 3} {1 2 3} abc
} -returnCodes error -match glob -result {*not a number*}

test deviation-exact "an exact line has no deviation" -body {
    near [linefit::max_deviation {1 2 3 4 5} {3 5 7 9 11}] 0.0
} -result 1

# A bump d at the middle of five symmetric points leaves 0.8 d there
# (leverage 1/5) and -0.2 d at each other point.
test deviation-bump "a bump at the centre is 0.8 of its height" -body {
    set deviations [linefit::deviations {-2 -1 0 1 2} {-4 -2 1 2 4}]
    list [near [lindex $deviations 2] 0.8] [near [lindex $deviations 0] -0.2] \
        [near [linefit::max_deviation {-2 -1 0 1 2} {-4 -2 1 2 4}] 0.8]
} -result {1 1 1}

test deviation-dip "a dip counts by its magnitude" -body {
    near [linefit::max_deviation {-2 -1 0 1 2} {-4 -2 -1 2 4}] 0.8
} -result 1

# --------------------------------------------------------------------------
# Segments
# --------------------------------------------------------------------------

set xs     {-3 -2 -1 0 1 2 3 4}
set labels {a a a a b b b b}

test segments-worst-second "the worse segment is found when it comes second" -body {
    # segment a on an exact line, segment b with a bump of 2 at leverage 0.3
    set ys {1 2 3 4 10 14 14 16}
    lassign [linefit::segment_deviation $xs $ys $labels] worst where
    list [near $worst 1.4] $where
} -result {1 b}

test segments-worst-first "the worse segment is found when it comes first" -body {
    set ys {1 4 3 4 10 12 14 16}
    lassign [linefit::segment_deviation $xs $ys $labels] worst where
    list [near $worst 1.4] $where
} -result {1 a}

test segments-own-lines "each segment gets its own offset" -body {
    # two parallel lines 0.6 apart: no deviation within either segment
    set ys {0.0 1.0 2.0 3.0 4.6 5.6 6.6 7.6}
    near [lindex [linefit::segment_deviation $xs $ys $labels] 0] 0.0
} -result 1

# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

test bad-text "a word among the values fails" -body {
    linefit::fit {1 2 3} {1 two 3}
} -returnCodes error -match glob -result "*not a number*"

test bad-nan "a NaN among the values fails" -body {
    linefit::fit {1 2 3} {1 NaN 3}
} -returnCodes error -match glob -result "*not a finite number*"

test bad-lengths "unequal lists fail" -body {
    linefit::fit {1 2 3 4} {1 2 3}
} -returnCodes error -match glob -result "*against*"

test bad-short "two points are too few" -body {
    linefit::fit {1 2} {1 2}
} -returnCodes error -match glob -result "*at least 3*"

test bad-flat "equal x values fail" -body {
    linefit::fit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result "*all x values are equal*"

test bad-segment "a segment of two points fails" -body {
    linefit::segment_deviation {1 2 3 4 5} {1 2 3 4 5} {a a a b b}
} -returnCodes error -match glob -result "*segment b*"

cleanupTests
