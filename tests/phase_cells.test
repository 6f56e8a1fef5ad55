# ==========================================================================
# phase_cells.test  Gap generator views hold the same cells and nets
# ==========================================================================

package require tcltest 2
source [file join [file dirname [file dirname [file normalize [info script]]]] \
    measure netlist_compare.tcl]

# Names stay in their own namespace because all.tcl sources every test file
# into one interpreter.
namespace eval phase_cells {
    namespace import ::tcltest::*

    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases]
    variable library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    variable rtl     [file join $root rtl phase_gap.sv]
    variable cell    [file join $root cells phase_gen.sp]
    variable command [file join $root measure netlist_compare.tcl]

    # --------------------------------------------------------------------------
    # Helpers
    # --------------------------------------------------------------------------

    # Copy of a file with one exact text replaced; the copy is deleted by the caller
    proc edited_copy {path old new extension} {
        set text [netlist_compare::read_text $path]
        if {[string first $old $text] < 0} {
            error "$path does not contain: $old"
        }
        set index [string first $old $text]
        set text [string replace $text $index [expr {$index + [string length $old] - 1}] $new]
        set channel [file tempfile copy phase_cells$extension]
        puts -nonewline $channel $text
        close $channel
        return $copy
    }

    proc compare_pair {verilog spice} {
        variable library
        netlist_compare::compare_files $verilog phase_gap $spice phase_gen $library
    }

    proc compare_fixture {verilog spice} {
        variable cases
        variable library
        netlist_compare::compare_files \
            [file join $cases $verilog] gap_pair [file join $cases $spice] gap_pair $library
    }

    # --------------------------------------------------------------------------
    # Known answers
    # --------------------------------------------------------------------------

    test design-match {the two views of the gap generator match} -body {
        compare_pair $rtl $cell
    } -result {}

    test design-size {both views hold every cell of the gap generator} -body {
        set left [netlist_compare::read_verilog $rtl phase_gap]
        set right [netlist_compare::read_spice $cell phase_gen [netlist_compare::library_pins $library]]
        list [dict size [dict get $left instances]] [dict size [dict get $right instances]] \
            [llength [dict get $left ports]]
    } -result {37 37 31}

    test fixture-match {matching fixture pair} -body {
        compare_fixture gap_pair.sv gap_pair.sp
    } -result {}

    test fixture-swap {two nets swapped on one gate are both reported} -body {
        compare_fixture gap_pair.sv gap_pair_swapped.sp
    } -match glob -result [list \
        "instance trk0 pin a: tap1 in *gap_pair.sv, tap2 in *gap_pair_swapped.sp" \
        "instance trk0 pin b: tap2 in *gap_pair.sv, tap1 in *gap_pair_swapped.sp"]

    test fixture-swap-reversed {the swap is reported with the views exchanged} -body {
        set left [netlist_compare::read_spice [file join $cases gap_pair_swapped.sp] gap_pair \
            [netlist_compare::library_pins $library]]
        set right [netlist_compare::read_verilog [file join $cases gap_pair.sv] gap_pair]
        netlist_compare::differences $left $right swapped reference
    } -result [list \
        "instance trk0 pin a: tap2 in swapped, tap1 in reference" \
        "instance trk0 pin b: tap1 in swapped, tap2 in reference"]

    # --------------------------------------------------------------------------
    # Single slips in the real design
    # --------------------------------------------------------------------------

    test design-net-swap-spice {one net moved in the SPICE view} -body {
        set copy [edited_copy $cell "xtrk1  s1_trk  s1_d1 s1_d3" "xtrk1  s1_trk  s1_d2 s1_d3" .sp]
        set found [compare_pair $rtl $copy]
        file delete $copy
        set found
    } -match glob -result {{instance trk1 pin a: s1_d1 in *, s1_d2 in *}}

    test design-net-swap-verilog {one net moved in the SystemVerilog view} -body {
        set copy [edited_copy $rtl "trk2  (.X(s2_trk), .A(s2_d1), .B(s2_d2))" \
            "trk2  (.X(s2_trk), .A(s2_d2), .B(s2_d1))" .sv]
        set found [compare_pair $copy $cell]
        file delete $copy
        llength $found
    } -result 2

    test design-cell-type {a delay cell of another length} -body {
        set copy [edited_copy $cell "xdly2_1b s2_d1  s2_d1a vdd vss sg13g2_dlygate4sd1_1" \
            "xdly2_1b s2_d1  s2_d1a vdd vss sg13g2_dlygate4sd2_1" .sp]
        set found [compare_pair $rtl $copy]
        file delete $copy
        set found
    } -match glob -result {{instance dly2_1b: cell sg13g2_dlygate4sd1_1 in *, sg13g2_dlygate4sd2_1 in *}}

    test design-missing-instance {an instance left out of the SPICE view} -body {
        set copy [edited_copy $cell "xcmp2  s2_cmp  s2_rst      vdd vss sg13g2_inv_1\n" "" .sp]
        set found [compare_pair $rtl $copy]
        file delete $copy
        set found
    } -match glob -result {{instance cmp2 only in *phase_gap.sv}}

    test design-port-order {two ports exchanged in the SPICE view} -body {
        set copy [edited_copy $cell "+ sar_trk sar_clk vdd vss" "+ sar_clk sar_trk vdd vss" .sp]
        set found [compare_pair $rtl $copy]
        file delete $copy
        llength $found
    } -result 1

    test design-power-pin {a cell supplied from a signal net} -body {
        set copy [edited_copy $cell "xcmp1  s1_cmp  s1_rst      vdd vss" "xcmp1  s1_cmp  s1_rst      seq1 vss" .sp]
        set status [catch {compare_pair $rtl $copy} message]
        file delete $copy
        list $status [string match "*xcmp1 has its vdd pin on seq1*" $message]
    } -result {1 1}

    # --------------------------------------------------------------------------
    # Bad input must fail
    # --------------------------------------------------------------------------

    test missing-verilog {a missing SystemVerilog file} -body {
        compare_fixture no_such_file.sv gap_pair.sp
    } -returnCodes error -match glob -result {no such file: *no_such_file.sv}

    test missing-spice {a missing SPICE file} -body {
        compare_fixture gap_pair.sv no_such_file.sp
    } -returnCodes error -match glob -result {no such file: *no_such_file.sp}

    test missing-library {a missing cell library} -body {
        netlist_compare::compare_files [file join $cases gap_pair.sv] gap_pair \
            [file join $cases gap_pair.sp] gap_pair [file join $cases no_such_library.spice]
    } -returnCodes error -match glob -result {no such file: *no_such_library.spice}

    test garbled-spice {an instance with a node missing} -body {
        compare_fixture gap_pair.sv gap_pair_garbled.sp
    } -returnCodes error -match glob -result {*sg13g2_and2_1 takes 5 nodes, xrst0 has 4}

    test garbled-verilog {a behavioural assignment in the structural view} -body {
        compare_fixture gap_pair_garbled.sv gap_pair.sp
    } -returnCodes error -match glob -result {*not a cell instance: assign decision = code}

    test wrong-module {a module name that is not in the file} -body {
        netlist_compare::compare_files [file join $cases gap_pair.sv] phase_gap \
            [file join $cases gap_pair.sp] gap_pair $library
    } -returnCodes error -match glob -result {*no module phase_gap}

    test unterminated-subckt {a subcircuit without .ends} -body {
        set copy [edited_copy [file join $cases gap_pair.sp] ".ends gap_pair" "" .sp]
        set status [catch {compare_fixture gap_pair.sv $copy} message]
        file delete $copy
        list $status [string match "*has no .ends" $message]
    } -result {1 1}

    test unknown-cell {a cell that the library does not hold} -body {
        set copy [edited_copy [file join $cases gap_pair.sp] "sg13g2_nor2_1" "sg13g2_nor2_9" .sp]
        set status [catch {compare_fixture gap_pair.sv $copy} message]
        file delete $copy
        list $status [string match "*unknown cell sg13g2_nor2_9*" $message]
    } -result {1 1}

    test empty-file {an empty SPICE file} -body {
        set channel [file tempfile copy phase_cells.sp]
        close $channel
        set status [catch {compare_fixture gap_pair.sv $copy} message]
        file delete $copy
        list $status [string match "*no subcircuit gap_pair" $message]
    } -result {1 1}

    # --------------------------------------------------------------------------
    # Command line
    # --------------------------------------------------------------------------

    test command-match {exit status 0 and a zero figure on a match} -body {
        set output [exec [info nameofexecutable] $command \
            $rtl phase_gap $cell phase_gen $library]
        set output
    } -result {netlist_differences = 0}

    test command-swap {exit status 1 on a difference} -body {
        set status [catch {exec [info nameofexecutable] $command \
            [file join $cases gap_pair.sv] gap_pair [file join $cases gap_pair_swapped.sp] gap_pair \
            $library} output options]
        list $status [lindex [dict get $options -errorcode] end] \
            [lsearch -inline [split $output \n] "netlist_differences = *"]
    } -result {1 1 {netlist_differences = 2}}

    test command-garbled {exit status 2 on bad input} -body {
        set status [catch {exec [info nameofexecutable] $command \
            [file join $cases gap_pair.sv] gap_pair [file join $cases gap_pair_garbled.sp] gap_pair \
            $library} output options]
        list $status [lindex [dict get $options -errorcode] end]
    } -result {1 2}

}

set phase_cells::failures $::tcltest::numTests(Failed)
::tcltest::cleanupTests

# Standalone runs report failures through the exit status
if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {$phase_cells::failures > 0}]
}
