# ==========================================================================
# crossings.test  Table of the corner-crossing runs
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches crossings.tcl]

# --------------------------------------------------------------------------
# Fixtures
# --------------------------------------------------------------------------

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc run_folder {bench corner} {
    return [file join $::out $bench.$corner spec $bench $corner]
}

proc stamp {bench corner seconds} {
    write_file [file join $::out logs $bench.$corner.status] "ran $seconds\n"
}

# Runs the table alone and returns its exit code and lines.
proc table {args} {
    set code [catch {exec tclsh $::script $::out table {*}$args 2>@1} message]
    set handle [open [file join $::out crossings.csv] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [list $code $lines]
}

# The runs' folders go to the system's temporary directory.
set out [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings_test_[pid]]

proc fresh {} {
    file delete -force $::out
    file mkdir $::out
}

# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

test post-and-run-log "figures come from post.log and run.log, each in its own column" -setup {
    fresh
    write_file [file join [run_folder residue ss_hot] post.log] "deviation_mv = 0.1280\nworst_segment = 0\n"
    write_file [file join [run_folder residue ss_hot] run.log] "memory_mv = 2.3e-01\n"
    write_file [file join [run_folder residue ff_hot_low] post.log] "deviation_mv = 0.0262\n"
    write_file [file join [run_folder residue ff_hot_low] run.log] "memory_mv = -9.48e-03\n"
    stamp residue ss_hot 1376
    stamp residue ff_hot_low 1350
} -body {
    table residue ss_hot ff_hot_low
} -result {0 {bench,figure,ss_hot,ff_hot_low residue,deviation_mv,0.128,0.0262 residue,memory_mv,0.23,-0.00948 residue,run_s,1376,1350}}

test crossing-order "crossings keep the table's order whatever the order of the names" -setup {
    fresh
    write_file [file join [run_folder residue ss_hot] post.log] "deviation_mv = 0.5\n"
    write_file [file join [run_folder residue ss_hot] run.log] "memory_mv = 1\n"
    write_file [file join [run_folder residue ff_hot_low] post.log] "deviation_mv = 0.25\n"
    write_file [file join [run_folder residue ff_hot_low] run.log] "memory_mv = -1\n"
    stamp residue ss_hot 20
    stamp residue ff_hot_low 10
} -body {
    table ff_hot_low residue ss_hot
} -result {0 {bench,figure,ss_hot,ff_hot_low residue,deviation_mv,0.5,0.25 residue,memory_mv,1,-1 residue,run_s,20,10}}

# --------------------------------------------------------------------------
# Failures
# --------------------------------------------------------------------------

test missing-figure "a figure in neither log is missing" -setup {
    fresh
    write_file [file join [run_folder residue ss_hot] run.log] "memory_mv = 0.1\n"
    stamp residue ss_hot 30
} -body {
    table residue ss_hot
} -result {0 {bench,figure,ss_hot residue,deviation_mv,missing residue,memory_mv,0.1 residue,run_s,30}}

test garbled-figure "a failed measure is missing, not a number" -setup {
    fresh
    write_file [file join [run_folder residue ss_hot] post.log] "deviation_mv = nan\n"
    write_file [file join [run_folder residue ss_hot] run.log] "memory_mv = failed\n"
    stamp residue ss_hot 30
} -body {
    table residue ss_hot
} -result {0 {bench,figure,ss_hot residue,deviation_mv,missing residue,memory_mv,missing residue,run_s,30}}

test run-not-stamped "a run without its status fails the table" -setup {
    fresh
    write_file [file join [run_folder noise ff_cold] run.log] "input_uv = 113.6\n"
} -body {
    lassign [table noise ff_cold] code lines
    list $code [lindex $lines 1] [lindex $lines end]
} -result {1 noise,input_uv,113.6 noise,run_s,failed}

test unknown-name "a name that is neither bench nor crossing stops the run" -setup {
    fresh
} -body {
    catch {exec tclsh $script $out table residue ss_warm 2>@1} message options
    list [lindex [dict get $options -errorcode] end] [lindex [split $message \n] 0]
} -result {2 {no bench or crossing named ss_warm}}

file delete -force $out
cleanupTests
