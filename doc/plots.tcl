# ==========================================================================
# plots.tcl  Datasheet plots from a model bench run
# ==========================================================================

# tclsh doc/plots.tcl RUN_FOLDER
# RUN_FOLDER is the folder of one model bench run (sine.txt, density.txt
# and model_chain/model_chain.log). The plots are written into doc/ with
# gnuplot.

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure sine_fit.tcl]
source [file join $here .. measure code_density.tcl]
source [file join $here .. measure figures.tcl]
source [file join $here .. measure model_fit.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set work [file join [pwd] build plots]
file mkdir $work

proc write_data {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc plot {script} {
    global work
    set path [file join $work plot.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $handle $script
    close $handle
    exec gnuplot $path
}

# --------------------------------------------------------------------------
# Output spectrum
# --------------------------------------------------------------------------

# dBFS against a full-scale sine of 512 codes
set samples [sine_fit::read_record [file join $run sine.txt]]
set count [llength $samples]
set mean [::math::statistics::mean $samples]
set centred [lmap value $samples {expr {$value - $mean}}]
set spectrum [::math::fourier::dft $centred]
set rows {}
for {set bin 1} {$bin <= $count / 2} {incr bin} {
    lassign [lindex $spectrum $bin] real imaginary
    set magnitude [expr {2.0 * hypot($real, $imaginary) / $count}]
    lappend rows [list [expr {double($bin) / $count}] \
                      [expr {20.0 * log10(max($magnitude, 1e-9) / 512.0)}]]
}
set data [write_data spectrum.dat $rows]
set fit [sine_fit::figures $samples 1021]
plot [format {
set output '%s'
set xlabel 'frequency (fraction of fs)'
set ylabel 'dBFS'
set yrange [-130:0]
set grid
set title 'Model output spectrum, 2048 samples, SNDR %.2f dB'
plot '%s' using 1:2 with lines lc rgb '#1f4e79' notitle
} [file join $here model_spectrum.png] [dict get $fit sndr] $data]

# --------------------------------------------------------------------------
# INL and DNL
# --------------------------------------------------------------------------

set result [code_density::measure [sine_fit::read_record [file join $run density.txt]]]
set rows {}
set code 1
foreach dnl [dict get $result dnl] inl [lrange [dict get $result inl] 1 end] {
    lappend rows [list $code $dnl $inl]
    incr code
}
set data [write_data linearity.dat $rows]
plot [format {
set output '%s'
set multiplot layout 2,1
set grid
set xrange [0:1023]
set ylabel 'DNL (LSB)'
set yrange [-1:1]
set title 'Model code density, %d samples'
plot '%s' using 1:2 with lines lc rgb '#1f4e79' notitle
set title ''
set xlabel 'code'
set ylabel 'INL (LSB)'
plot '%s' using 1:3 with lines lc rgb '#7f1f1f' notitle
unset multiplot
} [file join $here model_linearity.png] [dict get $result hits] $data $data]

# --------------------------------------------------------------------------
# Stage-1 residue
# --------------------------------------------------------------------------

set levels 10
set names {}
for {set k 1} {$k <= $levels} {incr k} {
    lappend names vin$k res$k hi$k lo$k
}
set found [figures::read_log [file join $run model_chain model_chain.log] $names]
set rows {}
for {set k 1} {$k <= $levels} {incr k} {
    set code [model_fit::decision [dict get $found hi$k] [dict get $found lo$k]]
    lappend rows [list [dict get $found vin$k] [dict get $found res$k] $code]
}
set data [write_data residue.dat [lsort -real -index 0 $rows]]
plot [format {
set output '%s'
set grid
set xlabel 'differential input (V)'
set ylabel 'stage-1 residue (V)'
set key top left
set title 'Stage-1 residue at the end of hold, extracted core'
plot '%s' using 1:($3 == -1 ? $2 : 1/0) with linespoints pt 7 title 'code -1', \
     '' using 1:($3 == 0 ? $2 : 1/0) with linespoints pt 7 title 'code 0', \
     '' using 1:($3 == 1 ? $2 : 1/0) with linespoints pt 7 title 'code +1'
} [file join $here stage1_residue.png] $data]
