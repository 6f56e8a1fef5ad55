# ==========================================================================
# residue_post.tcl  Per-segment line fit of the stage-1 residue
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here figures.tcl]

set levels 16
set log [file join $env(SIGNOFF_DIR) run.log]

set names {}
for {set k 1} {$k <= $levels} {incr k} {
    lappend names vin$k res$k hi$k lo$k
}
set found [figures::read_log $log $names]

# Decisions are read as logic levels at half of the 1.08 V lowest supply.
set inputs {}
set residues {}
set segments {}
for {set k 1} {$k <= $levels} {incr k} {
    lappend inputs [dict get $found vin$k]
    lappend residues [dict get $found res$k]
    set code [expr {([dict get $found hi$k] > 0.54) + ([dict get $found lo$k] > 0.54) - 1}]
    lappend segments $code
}

lassign [linefit::segment_deviation $inputs $residues $segments] worst where
puts [format "deviation_mv = %.4f" [expr {1e3 * $worst}]]
puts "worst_segment = $where"
foreach code {-1 0 1} {
    puts [format "points_d%s = %d" [string map {- m} $code] [llength [lsearch -all $segments $code]]]
}
