# ==========================================================================
# record.test  Conversion record from the controller's activity dump
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure record.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc write_case {name text} {
    return [makeFile $text $name]
}

# Activity dump of two cycles, written into the test's own folder. The
# definitions follow what Icarus writes for ctrl_cosim; the value changes
# are set by hand.
set dump_definitions {
    {$date}
    {	test input}
    {$end}
    {$timescale}
    {	1ps}
    {$end}
    {$scope module ctrl_cosim $end}
    {$scope module ctrl $end}
    {$var wire 1 ! clk $end}
    {$var wire 1 9 correct $end}
    {$var reg 1 E cal_done $end}
    {$var reg 2 K d1_sample [1:0] $end}
    {$var reg 2 L d2_sample [1:0] $end}
    {$var reg 1 ^ sample_cal $end}
    {$var reg 4 _ sample_step [3:0] $end}
    {$var reg 10 a sar_result [9:0] $end}
    {$upscope $end}
    {$var wire 1 9 correct_alias $end}
    {$upscope $end}
    {$enddefinitions $end}
}
set dump_changes {
    {$comment Show the parameter values. $end}
    {$dumpall}
    {b1000 _}
    {$end}
    {#0}
    {$dumpvars}
    {0!}
    {x9}
    {0E}
    {bx K}
    {bx L}
    {x^}
    {bxxxx _}
    {bxxxxxxxxxx a}
    {$end}
    {#5000}
    {1!}
    {09}
    {b01 K}
    {b01 L}
    {0^}
    {b0 _}
    {b1000000000 a}
    {#10000}
    {0!}
    {#15000}
    {1!}
    {19}
    {b11 K}
    {b00 L}
    {1^}
    {b11 _}
    {b1000000011 a}
    {#25000}
    {1!}
    {09}
    {1E}
    {b01 K}
    {b11 L}
    {0^}
    {b1000 _}
    {b0001000010 a}
    {#35000}
    {19}
    {#45000}
    {09}
    {b00 K}
}
set record_two [makeFile [join [concat $dump_definitions $dump_changes] \n] record_two.vcd]

# --------------------------------------------------------------------------
# Known record
# --------------------------------------------------------------------------

# Two cycles with correct high, ending at 25 ns and 45 ns. The first holds a
# calibration frame of step 3 with D1 = +1, D2 = -1 and SAR 128.75; the
# second a live frame (step 8, after cal_done) with D1 = 0, D2 = +1 and
# SAR 16.5.
test record-known "each conversion is read at the end of its correct cycle" -body {
    set result {}
    foreach conversion [record::conversions $record_two] {
        lappend result [dict get $conversion time_ns] [dict get $conversion done] \
            [dict get $conversion cal] \
            [dict get $conversion step] [dict get $conversion d1] \
            [dict get $conversion d2] [dict get $conversion sar]
    }
    set result
} -result {25.0 0 1 3 +1 -1 128.75 45.0 1 0 8 0 +1 16.5}

test record-wait "a frame before calibration ends is marked wait, not live" -body {
    set conversion [dict create time_ns 5.0 done 0 cal 0 step 0 d1 0 d2 0 sar 128.0]
    string match "*wait*" [record::format_line $conversion]
} -result 1

test record-sign "codes keep their signs: 11 is +1 and 00 is -1" -body {
    list [record::code_name 3] [record::code_name 1] [record::code_name 0] [record::code_name 2]
} -result {+1 0 -1 ?}

test record-line "a line names calibration frames by step and has no equals sign" -body {
    set lines {}
    foreach conversion [record::conversions $record_two] {
        lappend lines [record::format_line $conversion]
    }
    list [string match "*cal3*D1 +1*D2 -1*SAR 128.75" [lindex $lines 0]] \
        [string match "*live*D1  0*D2 +1*SAR 16.5" [lindex $lines 1]] \
        [string first = [join $lines]]
} -result {1 1 -1}

# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

test record-missing-file "a missing dump fails" -body {
    record::conversions [file join $cases no_such.vcd]
} -returnCodes error -match glob -result "no activity dump at *"

test record-missing-signal "a dump without sar_result fails" -body {
    set text [read [set handle [open $record_two]]]
    close $handle
    set path [write_case no_sar.vcd [regsub {\$var reg 10 a sar_result \[9:0\] \$end\n} $text ""]]
    record::conversions $path
} -returnCodes error -result "[file join [tcltest::temporaryDirectory] no_sar.vcd] declares no signal ctrl.sar_result"

test record-garbled "a garbled value change fails" -body {
    set text [read [set handle [open $record_two]]]
    close $handle
    set path [write_case garbled.vcd [string map {"b11 K" "b11K garbage"} $text]]
    record::conversions $path
} -returnCodes error -match glob -result "*is not a value change*"

test record-truncated "a dump cut inside its definitions fails" -body {
    set text [read [set handle [open $record_two]]]
    close $handle
    set path [write_case cut.vcd [string range $text 0 [string first {$upscope} $text]]]
    record::conversions $path
} -returnCodes error -match glob -result "*ends before its definitions do"

cleanupTests
