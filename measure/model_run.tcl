# ==========================================================================
# model_run.tcl  The model's block runs, its parameters and its controller
# ==========================================================================

# Used by the model bench and by the converter bench, each of which runs
# its own copy in its own folder: no bench reads another's results.

set model_run_here [file dirname [file normalize [info script]]]
source [file join $model_run_here figures.tcl]
source [file join $model_run_here model_fit.tcl]

namespace eval model_run {
    # the decks, in the order they run: the chain gives both stages and the
    # SAR, the others the trip points and the noise
    variable decks {model_chain thresholds comparator noise}
    variable levels 10
}

proc model_run::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc model_run::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc model_run::subckt_names {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Kit standard cells that a deck instantiates itself (a clock buffer, a
# logic load) come from the kit's own netlist, unless the cells' netlist
# already holds them.
proc model_run::kit_cells_for {text defined} {
    global env
    set kit_cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice \
                       sg13g2_stdcell.spice]
    set wanted {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*x\S*\s.*\s(sg13g2_\w+)\s*$} $text] {
        set name [string tolower $name]
        if {$name ni $defined && $name ni $wanted} {
            lappend wanted $name
        }
    }
    set result ""
    set library [read_file $kit_cells]
    foreach name $wanted {
        if {![regexp -nocase "\n(\\.subckt\\s+$name\\s.*?\n\\.ends)" $library -> body]} {
            error "the kit's cell netlist has no $name"
        }
        append result $body\n
    }
    return $result
}

# A bench deck as signoff would run it: the corner's header and the cells'
# netlist replace the deck's own copies of the leaf cells, and the levels
# above them are read from the project. Each run keeps one thread.
proc model_run::make_deck {root deck folder} {
    global env
    set text [read_file [file join $root benches $deck.sp]]
    set netlist [read_file $env(SIGNOFF_NETLIST)]
    set leaves [subckt_names $netlist]

    set lines [split $text \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+\.\./cells/(\w+)\.sp\s*$} $line -> cell]} {
            if {[string tolower $cell] in $leaves} {
                continue
            }
            set line ".include [file join $root cells $cell.sp]"
        } elseif {[regexp {^\s*\.include\s+(\w+\.inc)\s*$} $line -> name]} {
            set line ".include [file join $root benches $name]"
        }
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            set line ".control\nset num_threads=1"
        }
        # ngspice lowercases a d_cosim model's sim_args, so a project under
        # a path with capitals would co-simulate nothing: the co-simulated
        # file is copied into the run's folder, the working folder of its
        # ngspice, and named there without a path.
        if {[regexp {sim_args=\["\$ROOT/([^"]+)"\]} $line -> relative]} {
            set name [file tail $relative]
            if {$name ne [string tolower $name]} {
                error "the co-simulated file $relative has capitals in its name"
            }
            file copy -force [file join $root $relative] [file join $folder $name]
            set line [string map [list "\$ROOT/$relative" $name] $line]
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }
    set body [join $body \n]

    set levels ""
    foreach {-> path} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $body] {
        append levels [read_file $path] \n
    }
    set text "$netlist\n$body\n$levels"
    set extra [kit_cells_for $text [subckt_names $text]]

    set result "[lindex $lines 0] ($deck, [file tail $folder])\n"
    append result ".include [file normalize $env(SIGNOFF_HEADER)]\n"
    append result ".include [file normalize $env(SIGNOFF_NETLIST)]\n$extra$body\n"
    set path [file join $folder $deck.sp]
    write_file $path $result
    return $path
}

# Starts ngspice on a deck in a folder of its own, because a co-simulated
# controller writes its activity dump into the working folder. Returns the
# channel (open for writing, as its output goes to the log), which close
# waits on; close raises an error when ngspice fails.
proc model_run::start_deck {root deck folder} {
    file mkdir $folder
    set path [make_deck $root $deck $folder]
    set log [file join $folder $deck.log]
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $path >& $log] w]
    cd $here
    return [list $channel $log [clock milliseconds]]
}

# Waits for a started deck, checks its log and returns the wall time in s.
proc model_run::finish_deck {deck started} {
    lassign $started channel log begun
    if {[catch {close $channel} message]} {
        error "the $deck deck failed ($message), see $log"
    }
    set seconds [expr {([clock milliseconds] - $begun) / 1000.0}]
    set text [read_file $log]
    if {[regexp -line -nocase {^\s*error\y.*$|^.*timestep too small.*$} $text line]} {
        error "the $deck deck reports '$line', see $log"
    }
    return $seconds
}

# Runs the model's decks one after the other in folder/DECK and returns a
# dict of deck to wall seconds.
proc model_run::decks {root folder} {
    variable decks
    set times [dict create]
    foreach deck $decks {
        set started [start_deck $root $deck [file join $folder $deck]]
        dict set times $deck [finish_deck $deck $started]
    }
    return $times
}

proc model_run::log_of {folder deck} {
    return [file join $folder $deck $deck.log]
}

# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

# Fits every parameter from the decks' logs in folder and writes them to
# folder/model.params. Returns a dict of the parameters and the fits'
# largest errors.
proc model_run::parameters {folder} {
    variable levels

    # Stage 1 from its input to its residue at stage 2's sampling instant,
    # stage 2 from that residue to its output at the SAR's sampling instant,
    # and the SAR from that output to its code.
    set names {level_p75 level_p150}
    for {set k 1} {$k <= $levels} {incr k} {
        lappend names vin$k res$k hi$k lo$k out$k hitwo$k lotwo$k top$k trial$k code$k
    }
    set found [figures::read_log [log_of $folder model_chain] $names]

    set inputs1 {}; set outputs1 {}; set codes1 {}
    set outputs2 {}; set codes2 {}
    set trials {}; set tops {}; set sar_codes {}
    for {set k 1} {$k <= $levels} {incr k} {
        lappend inputs1  [dict get $found vin$k]
        lappend outputs1 [dict get $found res$k]
        lappend codes1   [model_fit::decision [dict get $found hi$k] [dict get $found lo$k]]
        lappend outputs2 [dict get $found out$k]
        lappend codes2   [model_fit::decision [dict get $found hitwo$k] [dict get $found lotwo$k]]
        lappend trials   [dict get $found trial$k]
        lappend tops     [dict get $found top$k]
        lappend sar_codes [dict get $found code$k]
    }
    set stage1 [model_fit::stage $inputs1 $outputs1 $codes1]
    set stage2 [model_fit::stage $outputs1 $outputs2 $codes2]
    # The SAR's LSB comes from its codes. Its top plates before the eighth
    # decision give the LSB that this decision sees, which came out 0.2 to
    # 0.8 % larger and put the model's weights up to 2.25 LSB below the
    # transistors' (note "The model's weights lay below the transistors'");
    # it is returned for the record only.
    set sar [model_fit::sar $outputs2 [lmap code $sar_codes {expr {round($code)}}]]
    set plates [model_fit::sar_plates $outputs2 $trials $tops $sar_codes]

    # One sub-ADC cell serves both stages, so stage 2 takes stage 1's trip
    # points, which the deck finds without mismatch.
    set trips [figures::read_log [log_of $folder thresholds] {high_error_mv low_error_mv}]
    set threshold_high [expr {0.150 + 1e-3 * [dict get $trips high_error_mv]}]
    set threshold_low  [expr {-0.150 + 1e-3 * [dict get $trips low_error_mv]}]

    set comparator [figures::read_log [log_of $folder comparator] {noise_uv}]
    set sar_noise [expr {1e-6 * [dict get $comparator noise_uv]}]

    # Noise is referred to each stage's own input, stage 2 through stage 1's
    # gain of 2 and the SAR's sampling through both.
    set noise [figures::read_log [log_of $folder noise] {ktc1_uv ota1_uv stage2_uv sar_uv}]
    dict with noise {
        set noise1 [expr {1e-6 * hypot($ktc1_uv, $ota1_uv)}]
        set noise2 [expr {2e-6 * $stage2_uv}]
        set sar_sampling [expr {4e-6 * $sar_uv}]
    }
    set sar_noise [expr {hypot($sar_noise, $sar_sampling)}]

    # The sub-DAC levels follow the model's residue = gain x + cubic x^3 +
    # offset - dac(code), with the level of code 0 in the offset. The model's
    # SAR LSB is the weight of q[0], a quarter of the SAR's own LSB.
    set parameters [dict create \
        stage1.gain     [dict get $stage1 gain] \
        stage1.cubic    [dict get $stage1 cubic] \
        stage1.offset   [dict get $stage1 offset] \
        stage1.dac_pos  [dict get $stage1 step_high] \
        stage1.dac_zero 0.0 \
        stage1.dac_neg  [expr {-[dict get $stage1 step_low]}] \
        stage1.th_hi    $threshold_high \
        stage1.th_lo    $threshold_low \
        stage1.noise    $noise1 \
        stage2.gain     [dict get $stage2 gain] \
        stage2.cubic    [dict get $stage2 cubic] \
        stage2.offset   [dict get $stage2 offset] \
        stage2.dac_pos  [dict get $stage2 step_high] \
        stage2.dac_zero 0.0 \
        stage2.dac_neg  [expr {-[dict get $stage2 step_low]}] \
        stage2.th_hi    $threshold_high \
        stage2.th_lo    $threshold_low \
        stage2.noise    $noise2 \
        sar.lsb         [expr {[dict get $sar lsb] / 4.0}] \
        sar.offset      [dict get $sar offset] \
        sar.noise       $sar_noise \
        level.p75       [dict get $found level_p75] \
        level.n75       [expr {-[dict get $found level_p75]}] \
        level.p150      [dict get $found level_p150] \
        level.n150      [expr {-[dict get $found level_p150]}]]

    set text "# written by measure/model_run.tcl from the block runs beside it\n"
    dict for {name value} $parameters {
        append text [format "%-16s %.9g\n" $name $value]
    }
    write_file [file join $folder model.params] $text

    return [dict create parameters $parameters \
        stage1_fit_error [model_fit::stage_error $inputs1 $outputs1 $codes1 $stage1] \
        stage2_fit_error [model_fit::stage_error $outputs1 $outputs2 $codes2 $stage2] \
        sar_plate_lsb [dict get $plates lsb] sar_plate_gain [dict get $plates gain]]
}

# --------------------------------------------------------------------------
# Controller with the model
# --------------------------------------------------------------------------

# Runs the controller with the model in Icarus from folder/model.params.
# With weights_only it stops after calibration; otherwise it also writes
# the sine and code-density records. Returns the weights in LSB.
proc model_run::controller {root folder weights_only} {
    set vvp [file join $folder model_tb.vvp]
    exec iverilog -g2012 -s model_tb -o $vvp [file join $root rtl millrace_ctrl.sv] \
        [file join $root model millrace_model.sv] [file join $root benches model_tb.sv] 2>@1
    set command [list vvp -n $vvp +params=[file join $folder model.params]]
    if {$weights_only} {
        lappend command +weights_only
        set done "model_tb: weights written"
    } else {
        lappend command +sine=[file join $folder sine.txt] +density=[file join $folder density.txt]
        set done "model_tb: records written"
    }
    set output [exec {*}$command 2>@1]
    set log [file join $folder model_tb.log]
    write_file $log $output
    if {![string match "*$done*" $output]} {
        error "the controller with the model did not end with '$done', see $log"
    }
    return [figures::read_log $log {w1_hi_lsb w1_lo_lsb w2_hi_lsb w2_lo_lsb}]
}
