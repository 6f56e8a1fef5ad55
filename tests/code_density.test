# ==========================================================================
# code_density.test  INL and DNL from sine histograms
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval code_density_test {
    namespace import ::tcltest::*

    variable test_dir [file dirname [file normalize [info script]]]
    variable command  [file join $test_dir .. measure code_density.tcl]
    source $command

    variable pi [expr {acos(-1.0)}]
    expr {srand(4163)}

    # ----------------------------------------------------------------------
    # Helpers
    # ----------------------------------------------------------------------

    proc near {a b tolerance} {
        expr {abs($a - $b) <= $tolerance}
    }

    # Ideal transitions of 10 bits, at 1 to 1023 LSB, with some moved by
    # the given amounts ({transition shift ...})
    proc levels {{shifts {}}} {
        set result {}
        for {set k 1} {$k <= 1023} {incr k} {
            lappend result [expr {double($k)}]
        }
        foreach {transition shift} $shifts {
            lset result $transition-1 [expr {$transition + $shift}]
        }
        return $result
    }

    # Record of a sine's exact histogram: the counts follow the arcsine
    # distribution, rounded on the cumulative count so that no error builds
    # up. The codes come sorted, which a histogram does not see.
    proc exact_record {levels {total 200000} {offset 512.0} {amplitude 515.0}} {
        variable pi
        set codes {}
        set below 0
        set code 0
        foreach level $levels {
            set x [expr {max(-1.0, min(1.0, ($level - $offset) / $amplitude))}]
            set cumulative [expr {round($total * (0.5 + asin($x) / $pi))}]
            lappend codes {*}[lrepeat [expr {$cumulative - $below}] $code]
            set below $cumulative
            incr code
        }
        lappend codes {*}[lrepeat [expr {$total - $below}] $code]
        return $codes
    }

    # Record of a sampled sine at phases spread by the golden ratio,
    # quantised by the given transitions
    proc sampled_record {levels {total 200000} {offset 512.0} {amplitude 515.0}} {
        variable pi
        set step [expr {(sqrt(5.0) - 1.0) / 2.0}]
        set phase 0.0
        set codes {}
        for {set n 0} {$n < $total} {incr n} {
            set phase [expr {$phase + $step}]
            set phase [expr {$phase - floor($phase)}]
            set value [expr {$offset + $amplitude * sin(2.0 * $pi * $phase)}]
            lappend codes [expr {[lsearch -sorted -real -bisect $levels $value] + 1}]
        }
        return $codes
    }

    # Signed worst INL, lowest and highest DNL with their codes, and the
    # missing codes. The figures are compared within 0.02 LSB, because whole
    # counts leave them off by up to about 0.01 LSB.
    proc figures {codes expected} {
        set result [code_density::measure $codes]
        set found [list [dict get $result inl_signed] [dict get $result inl_code] \
            [dict get $result dnl_min] [dict get $result dnl_min_code] \
            [dict get $result dnl_max] [dict get $result dnl_max_code] \
            [dict get $result missing]]
        foreach value $found wanted $expected index {0 1 2 3 4 5 6} {
            if {$index in {0 2 4}} {
                if {![near $value $wanted 0.02]} {
                    return $found
                }
            } elseif {$value ne $wanted} {
                return $found
            }
        }
        return $expected
    }

    proc write_record {lines} {
        set channel [file tempfile path code_density.txt]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }

    proc run_command {arguments} {
        variable command
        set status [catch {exec [info nameofexecutable] $command {*}$arguments} output options]
        set code 0
        if {$status} {
            set code [lindex [dict get $options -errorcode] end]
        }
        return [list $code $output]
    }

    # ----------------------------------------------------------------------
    # Ideal converter
    # ----------------------------------------------------------------------

    test ideal-exact {an ideal converter has no INL or DNL} -body {
        set result [code_density::measure [exact_record [levels]]]
        list [expr {abs([dict get $result inl_max]) < 0.01}] \
            [expr {abs([dict get $result dnl_min]) < 0.01}] \
            [expr {abs([dict get $result dnl_max]) < 0.01}] \
            [dict get $result missing] [dict get $result hits] \
            [llength [dict get $result dnl]] [llength [dict get $result inl]]
    } -result {1 1 1 {} 200000 1022 1023}

    test ideal-sampled {an ideal converter under a sampled sine} -body {
        set result [code_density::measure [sampled_record [levels]]]
        list [expr {[dict get $result inl_max] < 0.05}] \
            [expr {[dict get $result dnl_min] > -0.1}] \
            [expr {[dict get $result dnl_max] < 0.1}] [dict get $result missing]
    } -result {1 1 1 {}}

    test ideal-offset {an off-centre sine of another amplitude changes nothing} -body {
        set result [code_density::measure [exact_record [levels] 200000 505.3 530.0]]
        list [expr {[dict get $result inl_max] < 0.01}] \
            [expr {[dict get $result dnl_min] > -0.01}] \
            [expr {[dict get $result dnl_max] < 0.01}]
    } -result {1 1 1}

    # ----------------------------------------------------------------------
    # Known DNL
    # ----------------------------------------------------------------------

    # Transition 501 moved up by one LSB: code 500 is twice as wide and code
    # 501 is missing
    test wide-missing {a double-width code and its missing neighbour} -body {
        figures [exact_record [levels {501 1.0}]] {1.00 501 -1.00 501 1.00 500 501}
    } -result {1.00 501 -1.00 501 1.00 500 501}

    test wide-missing-exact {a missing code has a DNL of exactly -1} -body {
        dict get [code_density::measure [exact_record [levels {501 1.0}]]] dnl_min
    } -result -1.0

    test half-wide {half an LSB wider, then half narrower} -body {
        figures [exact_record [levels {501 0.5}]] {0.50 501 -0.50 501 0.50 500 {}}
    } -result {0.50 501 -0.50 501 0.50 500 {}}

    test half-narrow {half an LSB narrower, then half wider} -body {
        figures [exact_record [levels {501 -0.5}]] {-0.50 501 -0.50 500 0.50 501 {}}
    } -result {-0.50 501 -0.50 500 0.50 501 {}}

    test sampled-missing {a missing code under a sampled sine} -body {
        set result [code_density::measure [sampled_record [levels {501 1.0}]]]
        list [near [dict get $result dnl_max] 1.0 0.1] [dict get $result dnl_max_code] \
            [dict get $result dnl_min] [dict get $result missing]
    } -result {1 500 -1.0 501}

    # ----------------------------------------------------------------------
    # Worst codes in either order
    # ----------------------------------------------------------------------

    test dnl-worst-first {the lowest and highest DNL come first} -body {
        figures [exact_record [levels {301 0.6 701 0.3}]] {0.60 301 -0.60 301 0.60 300 {}}
    } -result {0.60 301 -0.60 301 0.60 300 {}}

    test dnl-worst-second {the lowest and highest DNL come second} -body {
        figures [exact_record [levels {301 0.3 701 0.6}]] {0.60 701 -0.60 701 0.60 700 {}}
    } -result {0.60 701 -0.60 701 0.60 700 {}}

    test inl-worst-first {the largest INL, negative, comes first} -body {
        figures [exact_record [levels {301 -0.7 701 0.4}]] {-0.70 301 -0.70 300 0.70 301 {}}
    } -result {-0.70 301 -0.70 300 0.70 301 {}}

    test inl-worst-second {the largest INL, negative, comes second} -body {
        figures [exact_record [levels {301 0.4 701 -0.7}]] {-0.70 701 -0.70 700 0.70 701 {}}
    } -result {-0.70 701 -0.70 700 0.70 701 {}}

    test inl-worst-positive {the largest INL, positive, against a negative one} -body {
        set result [code_density::measure [exact_record [levels {301 0.7 701 -0.4}]]]
        list [format %.2f [dict get $result inl_max]] [dict get $result inl_code]
    } -result {0.70 301}

    # ----------------------------------------------------------------------
    # Failures
    # ----------------------------------------------------------------------

    test fail-low-end {a sine that stays above code 0} -body {
        code_density::measure [exact_record [levels] 200000 514.0 512.0]
    } -returnCodes error -result "the histogram does not reach code 0"

    test fail-high-end {a sine that stays below code 1023} -body {
        code_density::measure [exact_record [levels] 200000 508.0 510.0]
    } -returnCodes error -result "the histogram does not reach code 1023"

    test fail-ends-only {a square wave between the end codes} -body {
        code_density::measure [concat [lrepeat 2000 0] [lrepeat 2000 1023]]
    } -returnCodes error -result "the histogram holds no hits between the end codes"

    test fail-short-list {2047 samples are too few} -body {
        code_density::measure [lrange [exact_record [levels]] 0 2046]
    } -returnCodes error -match glob -result "2047 samples*"

    test fail-code {a code above 1023 fails} -body {
        code_density::measure [concat [exact_record [levels] 4000] 1024]
    } -returnCodes error -match glob -result "'1024' is not a code*"

    # ----------------------------------------------------------------------
    # Command line
    # ----------------------------------------------------------------------

    test command-figures {the command prints the figures of a record} -body {
        set path [write_record [exact_record [levels {501 1.0}]]]
        lassign [run_command [list $path]] status output
        file delete $path
        set values [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set values $name $value
            }
        }
        list $status [near [dict get $values inl_lsb] 1.0 0.02] \
            [near [dict get $values dnl_min_lsb] -1.0 0.02] \
            [near [dict get $values dnl_max_lsb] 1.0 0.02] \
            [dict get $values missing_codes] [dict get $values hits]
    } -result {0 1 1 1 1 200000}

    test command-missing {a missing file exits with status 2} -body {
        run_command [list [file join [temporaryDirectory] no_such_record.txt]]
    } -match glob -result {2 {error: no record at *}}

    test command-empty {an empty file exits with status 2} -body {
        set path [write_record {}]
        set result [run_command [list $path]]
        file delete $path
        set result
    } -match glob -result {2 {error: *holds 0 codes*}}

    test command-short {a record of 2047 codes exits with status 2} -body {
        set path [write_record [lrange [exact_record [levels]] 0 2046]]
        set result [run_command [list $path]]
        file delete $path
        set result
    } -match glob -result {2 {error: *holds 2047 codes*}}

    test command-garbled {a garbled line exits with status 2} -body {
        set path [write_record [linsert [exact_record [levels] 4000] 100 12,5]]
        set result [run_command [list $path]]
        file delete $path
        set result
    } -match glob -result {2 {error: *line 101 holds '12,5', which is not a code}}

    test command-range {a code of 1024 exits with status 2} -body {
        set path [write_record [linsert [exact_record [levels] 4000] 100 1024]]
        set result [run_command [list $path]]
        file delete $path
        set result
    } -match glob -result {2 {error: *line 101 holds 1024, outside codes 0 to 1023}}

    test command-one-end {a record missing code 1023 exits with status 2} -body {
        set path [write_record [exact_record [levels] 200000 508.0 510.0]]
        set result [run_command [list $path]]
        file delete $path
        set result
    } -result {2 {error: the histogram does not reach code 1023}}
}

::tcltest::cleanupTests
