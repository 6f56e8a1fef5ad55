# ==========================================================================
# model_bench.tcl  Model parameters from block runs, then the model
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]
source [file join $here model_fit.tcl]

set root [pwd]
set dir  [file normalize $env(SIGNOFF_DIR)]
set kit_cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc subckt_names {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Kit standard cells that a deck instantiates itself (a clock buffer, a
# logic load) come from the kit's own netlist, unless the cells' netlist
# already holds them.
proc kit_cells_for {text defined} {
    global kit_cells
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
# above them are read from the project.
proc make_deck {bench} {
    global root dir env
    set text [read_file [file join $root benches $bench.sp]]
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
        }
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            set line ".control\nset num_threads=1"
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

    set deck "[lindex $lines 0] (model bench)\n"
    append deck ".include [file normalize $env(SIGNOFF_HEADER)]\n.include [file normalize $env(SIGNOFF_NETLIST)]\n$extra$body\n"
    set path [file join $dir model_$bench.sp]
    write_file $path $deck
    return $path
}

# Each deck runs in a folder of its own, because the co-simulated
# controller writes its activity dump into the working folder.
proc run_deck {bench} {
    global dir root
    set deck [make_deck $bench]
    set log [file join $dir model_$bench.log]
    set folder [file join $dir run_$bench]
    file mkdir $folder
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $root
    if {$failed} {
        puts stderr "model: the $bench deck failed ($message), see [file tail $log]"
        exit 1
    }
    if {[regexp -line -nocase {^\s*error\y.*$|^.*timestep too small.*$} [read_file $log] line]} {
        puts stderr "model: the $bench deck reports '$line'"
        exit 1
    }
}

# --------------------------------------------------------------------------
# Block runs
# --------------------------------------------------------------------------

# One deck at a time, so that the bench holds one core like the others
foreach bench {residue sar thresholds comparator noise} {
    run_deck $bench
}

# --------------------------------------------------------------------------
# Stage fits
# --------------------------------------------------------------------------

set levels 16
set names {}
for {set k 1} {$k <= $levels} {incr k} {
    lappend names vin$k res$k hi$k lo$k out$k hitwo$k lotwo$k
}
set found [figures::read_log [file join $dir model_residue.log] $names]

set inputs1 {}; set outputs1 {}; set codes1 {}
set codes2 {}; set outputs2 {}
for {set k 1} {$k <= $levels} {incr k} {
    lappend inputs1  [dict get $found vin$k]
    lappend outputs1 [dict get $found res$k]
    lappend codes1   [model_fit::decision [dict get $found hi$k] [dict get $found lo$k]]
    lappend outputs2 [dict get $found out$k]
    lappend codes2   [model_fit::decision [dict get $found hitwo$k] [dict get $found lotwo$k]]
}
set stage1 [model_fit::stage $inputs1 $outputs1 $codes1]
set stage2 [model_fit::stage $outputs1 $outputs2 $codes2]

# --------------------------------------------------------------------------
# SAR, thresholds and noise
# --------------------------------------------------------------------------

set names {}
for {set k 1} {$k <= 9} {incr k} {
    lappend names vin$k code$k
}
set found [figures::read_log [file join $dir model_sar.log] $names]
set sar_inputs {}; set sar_codes {}
for {set k 1} {$k <= 9} {incr k} {
    lappend sar_inputs [dict get $found vin$k]
    lappend sar_codes  [expr {round([dict get $found code$k])}]
}
set sar [model_fit::sar $sar_inputs $sar_codes]

# One sub-ADC cell serves both stages, so stage 2 takes stage 1's trip
# points, which the deck finds without mismatch.
set found [figures::read_log [file join $dir model_thresholds.log] {high_error_mv low_error_mv}]
set threshold_high [expr {0.150 + 1e-3 * [dict get $found high_error_mv]}]
set threshold_low  [expr {-0.150 + 1e-3 * [dict get $found low_error_mv]}]

set found [figures::read_log [file join $dir model_comparator.log] {noise_uv}]
set sar_noise [expr {1e-6 * [dict get $found noise_uv]}]

# Noise is referred to each stage's own input, stage 2 through stage 1's
# gain of 2 and the SAR's sampling through both.
set found [figures::read_log [file join $dir model_noise.log] {ktc1_uv ota1_uv stage2_uv sar_uv}]
dict with found {
    set noise1 [expr {1e-6 * hypot($ktc1_uv, $ota1_uv)}]
    set noise2 [expr {2e-6 * $stage2_uv}]
    set sar_sampling [expr {4e-6 * $sar_uv}]
}
set sar_noise [expr {hypot($sar_noise, $sar_sampling)}]

# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

# The sub-DAC levels follow the model's residue = gain x + cubic x^3 +
# offset - dac(code), with the level of code 0 in the offset. The model's
# SAR LSB is the weight of q[0], a quarter of the SAR's own LSB.
set found [figures::read_log [file join $dir model_residue.log] {level_p75 level_p150}]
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

set text "# written by measure/model_bench.tcl from the block runs beside it\n"
dict for {name value} $parameters {
    append text [format "%-16s %.9g\n" $name $value]
    puts [format "%s = %.6g" [string map {. _} $name] $value]
}
set params [file join $dir model.params]
write_file $params $text
puts [format "stage1_fit_error_mv = %.4f" [expr {1e3 * [model_fit::stage_error $inputs1 $outputs1 $codes1 $stage1]}]]
puts [format "stage2_fit_error_mv = %.4f" [expr {1e3 * [model_fit::stage_error $outputs1 $outputs2 $codes2 $stage2]}]]

# --------------------------------------------------------------------------
# Controller with the model
# --------------------------------------------------------------------------

set vvp [file join $dir model_tb.vvp]
set sine [file join $dir sine.txt]
set density [file join $dir density.txt]
exec iverilog -g2012 -s model_tb -o $vvp [file join $root rtl millrace_ctrl.sv] \
    [file join $root model millrace_model.sv] [file join $root benches model_tb.sv] 2>@1
set output [exec vvp -n $vvp +params=$params +sine=$sine +density=$density 2>@1]
write_file [file join $dir model_tb.log] $output
if {![string match "*model_tb: records written*" $output]} {
    puts stderr "model: the controller with the model wrote no records"
    exit 1
}
set found [figures::read_log [file join $dir model_tb.log] {w1_hi_lsb w1_lo_lsb w2_hi_lsb w2_lo_lsb}]
dict for {name value} $found {
    puts [format "%s = %.2f" $name $value]
}

# --------------------------------------------------------------------------
# Sine and code density
# --------------------------------------------------------------------------

write_file [file join $dir sine_fit.log] [exec tclsh [file join $here sine_fit.tcl] $sine 1021]
write_file [file join $dir code_density.log] [exec tclsh [file join $here code_density.tcl] $density]
set found [dict merge \
    [figures::read_log [file join $dir sine_fit.log] {sndr_db enob amplitude_lsb}] \
    [figures::read_log [file join $dir code_density.log] {inl_lsb dnl_min_lsb dnl_max_lsb missing_codes}]]
dict for {name value} $found {
    puts [format [expr {$name eq "missing_codes" ? "%s = %.0f" : "%s = %.3f"}] $name $value]
}
