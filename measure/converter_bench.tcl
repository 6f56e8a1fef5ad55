# ==========================================================================
# converter_bench.tcl  The converter on transistors beside its model
# ==========================================================================

# One corner: the whole converter on transistors (benches/converter.sp,
# with the corner's header and cell netlists) runs in one ngspice process,
# and meanwhile the model's own decks run one after the other in a second,
# then the controller calibrates the model in Icarus. Each ngspice run has
# a folder of its own under $SIGNOFF_DIR, since a co-simulated controller
# writes its activity dump into the working folder. The bench prints the
# converter's figures and raw record, the model's weights, and each weight
# of the model less the transistors' weight, in LSB.

set here [file dirname [file normalize [info script]]]
source [file join $here model_run.tcl]

set root [pwd]
set dir  [file normalize $env(SIGNOFF_DIR)]
set transistors [file join $dir transistors]
set model [file join $dir model]

set started [model_run::start_deck $root converter $transistors]

if {[catch {
    set times [model_run::decks $root $model]
    model_run::parameters $model
    set model_weights [model_run::controller $root $model 1]
} message]} {
    catch {exec kill {*}[pid [lindex $started 0]]}
    puts stderr "converter: the model's side failed: $message"
    exit 1
}

if {[catch {model_run::finish_deck converter $started} seconds]} {
    puts stderr "converter: $seconds"
    exit 1
}

if {[catch {exec tclsh [file join $here converter_post.tcl] $transistors converter.log 2>@1} post]} {
    puts stderr "converter: the transistor run's figures failed: $post"
    exit 1
}
puts $post
set post_log [file join $transistors post.log]
model_run::write_file $post_log $post\n

# --------------------------------------------------------------------------
# Weights, model against transistors
# --------------------------------------------------------------------------

set names {w1_hi w1_lo w2_hi w2_lo}
set transistor_weights [figures::read_log $post_log [lmap name $names {string cat $name _lsb}]]
foreach name $names {
    set mine [dict get $model_weights ${name}_lsb]
    set theirs [dict get $transistor_weights ${name}_lsb]
    puts [format "model_%s_lsb = %.2f" $name $mine]
    puts [format "%s_diff_lsb = %.2f" $name [expr {$mine - $theirs}]]
}

# wall time of each process and deck, the two sides running side by side
puts [format "transistor_deck_s = %.1f" $seconds]
dict for {deck time} $times {
    puts [format "model_%s_deck_s = %.1f" $deck $time]
}
