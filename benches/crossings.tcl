# ==========================================================================
# crossings.tcl  Block benches at the corner crossings
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] .. measure figures.tcl]

set config  benches/crossings.toml
set out     [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/crossings"}]]
set jobs    2
set corners {ss_hot ff_hot_low ff_cold ss_bcs ff_wcs}

# figures kept for the table, bench by bench
set figures {
    switch     {ron_max_ohm ron_spread_pct max_oxide_v max_vds_v max_well_v
                substrate_v clock_peak_v power_uw gate_max_oxide_v
                gate_vcm_oxide_v gate_max_vds_v gate_max_well_v
                gate_substrate_v gate_clock_peak_v gate_boost_peak_v}
    comparator {decide_ns wrong_decisions noise_uv power_uw}
    ota        {ota1_a0_db ota2_a0_db ota1_settle_ns ota2_settle_ns
                ota1_power_uw ota2_power_uw ota1_cm_mv ota2_cm_mv}
    phases     {min_gap_ps dac_delay_ns order_errors latch_errors
                sar_clk_errors missing_edges}
    stability  {ota1_pm_deg ota2_pm_deg cm1_pm_deg cm2_pm_deg}
    startup    {cm1_settle_ns cm2_settle_ns cm1_end_mv cm2_end_mv}
    thresholds {high_error_mv low_error_mv ladder_uw}
    sar        {code1 code2 code3 code4 code5 code6 code7 code8 code9}
    noise      {input_uv ktc1_uv ota1_uv stage2_uv sar_uv ktc2_uv ota2_uv}
    residue    {deviation_mv memory_mv}
}

# After the folder, "table" rebuilds the table of an earlier run without
# simulating, and bench or crossing names narrow the run.
set table_only [expr {[lindex $argv 1] eq "table"}]
set only [lsearch -all -inline -not -exact [lrange $argv 1 end] table]
foreach name $only {
    if {![dict exists $figures $name] && $name ni $corners} {
        puts stderr "no bench or crossing named $name"
        exit 2
    }
}
set only_benches [lmap name $only {expr {[dict exists $figures $name] ? $name : [continue]}}]
set only_corners [lmap name $only {expr {$name in $corners ? $name : [continue]}}]
if {[llength $only_benches] > 0} {
    set figures [dict filter $figures script {bench names} {
        expr {$bench in $only_benches}
    }]
}
if {[llength $only_corners] > 0} {
    set corners [lmap corner $corners {expr {$corner in $only_corners ? $corner : [continue]}}]
}

# --------------------------------------------------------------------------
# Runs, two at a time
# --------------------------------------------------------------------------

file mkdir [file join $out logs]
set queue {}
dict for {bench names} $figures {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running 0
set status [dict create]

proc start_next {} {
    global queue running jobs config out
    while {$running < $jobs && [llength $queue] > 0} {
        lassign [lindex $queue 0] bench corner
        set queue [lrange $queue 1 end]
        set log [open [file join $out logs $bench.$corner.log] w]
        set pipe [open [list | signoff sim $config $bench --corner $corner \
            --out [file join $out $bench.$corner] 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $log $bench $corner [clock seconds]]
        incr running
        puts "started $bench at $corner"
    }
    if {$running == 0} {
        set ::done 1
    }
}

proc collect {pipe log bench corner started} {
    global running status
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set result [expr {[catch {close $pipe}] ? "failed" : "ran"}]
    close $log
    set seconds [expr {[clock seconds] - $started}]
    dict set status $bench.$corner [list $result $seconds]
    set stamp [open [file join $::out logs $bench.$corner.status] w]
    puts $stamp "$result $seconds"
    close $stamp
    puts "$bench at $corner: $result in $seconds s"
    incr running -1
    start_next
}

if {$table_only} {
    foreach job $queue {
        lassign $job bench corner
        set stamp [file join $out logs $bench.$corner.status]
        if {[file readable $stamp]} {
            set handle [open $stamp r]
            dict set status $bench.$corner [string trim [read $handle]]
            close $handle
        } else {
            dict set status $bench.$corner {failed 0}
        }
    }
} else {
    start_next
    vwait done
}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

# A figure that a run did not print stays in the table as "missing", so a
# block that stops working at a crossing shows there. A bench's post script
# prints into post.log beside the simulator's run.log.
set csv [open [file join $out crossings.csv] w]
puts $csv "bench,figure,[join $corners ,]"
dict for {bench names} $figures {
    foreach name $names {
        set row [list $bench $name]
        foreach corner $corners {
            set folder [file join $out $bench.$corner spec $bench $corner]
            set value missing
            foreach log {run.log post.log} {
                if {![catch {figures::read_log [file join $folder $log] [list $name]} found]} {
                    set value [format %.4g [dict get $found $name]]
                    break
                }
            }
            lappend row $value
        }
        puts $csv [join $row ,]
    }
    set row [list $bench run_s]
    foreach corner $corners {
        lassign [dict get $status $bench.$corner] result seconds
        lappend row [expr {$result eq "ran" ? $seconds : "failed"}]
    }
    puts $csv [join $row ,]
}
close $csv
puts "table in [file join $out crossings.csv]"

set failed [llength [lsearch -all -index 0 [dict values $status] failed]]
exit [expr {$failed > 0}]
