# ==========================================================================
# run.tcl  Stock OpenROAD flow and sign-off figures of millrace_ctrl
# ==========================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set build   [file join $root build flow]
set results [file join $build results]
set logs    [file join $build logs]
set reports [file join $build reports]

source [file join $root measure flow_figures.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
if {![info exists ::env(FLOW_HOME)]} {
    error "FLOW_HOME is not set"
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# --------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------

# Every run starts from an empty build, so no stale result is read.
foreach folder {logs objects reports results} {
    file delete -force [file join $build $folder]
}
file mkdir $build

set start [clock seconds]
if {[catch {
    exec make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] finish \
        >& [file join $build make.log]
} message]} {
    puts stderr [exec tail -n 30 [file join $build make.log]]
    error "the flow failed: see [file join $build make.log]"
}
set flow_seconds [expr {[clock seconds] - $start}]

# --------------------------------------------------------------------------
# Timing at each corner
# --------------------------------------------------------------------------

set ::env(FLOW_RESULTS) $results
set ::env(FLOW_SDC)     [file join $root flow constraint.sdc]
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
foreach {corner file} $corners {
    set ::env(FLOW_LIBERTY) [file join $liberty $file]
    set report [file join $reports sta_$corner.rpt]
    if {[catch {
        exec sta -no_init -no_splash -exit [file join $root flow sta.tcl] >& $report
    } message]} {
        error "OpenSTA failed at the $corner corner: see $report"
    }
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

set route_log [file join $logs 5_2_route.log]
set figures [list \
    drc_violations     [flow_figures::route_violations $route_log [file join $reports 5_route_drc.rpt]] \
    antenna_violations [flow_figures::antenna_violations $route_log] \
    slow_setup_ns      [flow_figures::worst_slack [file join $reports sta_slow.rpt] max] \
    slow_hold_ns       [flow_figures::worst_slack [file join $reports sta_slow.rpt] min] \
    fast_setup_ns      [flow_figures::worst_slack [file join $reports sta_fast.rpt] max] \
    fast_hold_ns       [flow_figures::worst_slack [file join $reports sta_fast.rpt] min]]

puts "flow run time [format %.1f [expr {$flow_seconds / 60.0}]] min"
foreach {name value} $figures {
    puts [format "%-18s = %s" $name $value]
}
