# ==========================================================================
# sine_fit.tcl  Four-parameter sine fit, SNDR and ENOB of a record
# ==========================================================================

package require math::linearalgebra
package require math::fourier
package require math::statistics

namespace eval sine_fit {
    namespace export read_record fft_guess three_parameter four_parameter \
        residual fit figures

    variable pi [expr {acos(-1.0)}]

    # Fewest samples a record may hold
    variable minimum 2048

    # Frequency step below which the iteration stops, in cycles per record
    variable tolerance 1e-7
    variable iterations 50
}

# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

# Returns the codes of a record file, one integer per line. Blank lines and
# lines starting with # are skipped; anything else that is not a code of
# the given width fails.
proc sine_fit::read_record {path {bits 10} {least ""}} {
    variable minimum
    if {$least eq ""} {
        set least $minimum
    }
    if {![file exists $path]} {
        error "no record at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set top [expr {(1 << $bits) - 1}]
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^-?[0-9]{1,9}$} $line]} {
            error "$path line $number holds '$line', which is not a code"
        }
        set code [scan $line %d]
        if {$code < 0 || $code > $top} {
            error "$path line $number holds $code, outside codes 0 to $top"
        }
        lappend codes $code
    }
    if {[llength $codes] < $least} {
        error "$path holds [llength $codes] codes; at least $least are needed"
    }
    return $codes
}

proc sine_fit::Samples {samples} {
    variable minimum
    if {[llength $samples] < $minimum} {
        error "[llength $samples] samples; a sine fit needs at least $minimum"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sample '$value' is not a number"
        }
    }
    if {[::math::statistics::pstdev $samples] == 0.0} {
        error "the record is flat, so it holds no sine"
    }
}

# --------------------------------------------------------------------------
# Initial frequency
# --------------------------------------------------------------------------

# Cycles per record of the largest spectral line, from an FFT of the first
# power-of-two samples. The bin is refined from its larger neighbour
# (rectangular window ratio), because the four-parameter iteration only
# converges from within a fraction of a bin.
proc sine_fit::fft_guess {samples} {
    set count [llength $samples]
    set length 1
    while {2 * $length <= $count} {
        set length [expr {2 * $length}]
    }
    set mean [::math::statistics::mean [lrange $samples 0 $length-1]]
    set centred {}
    foreach value [lrange $samples 0 $length-1] {
        lappend centred [expr {$value - $mean}]
    }
    set spectrum [::math::fourier::dft $centred]

    set magnitudes {}
    foreach bin [lrange $spectrum 0 [expr {$length / 2}]] {
        lassign $bin real imaginary
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }
    set peak 1
    set largest -1.0
    for {set bin 1} {$bin <= $length / 2} {incr bin} {
        if {[lindex $magnitudes $bin] > $largest} {
            set largest [lindex $magnitudes $bin]
            set peak $bin
        }
    }
    if {$largest <= 0.0} {
        error "the spectrum holds no line"
    }

    set below [lindex $magnitudes [expr {$peak - 1}]]
    set above [expr {$peak < $length / 2 ? [lindex $magnitudes [expr {$peak + 1}]] : 0.0}]
    if {$peak == 1} {
        set below 0.0
    }
    if {$above >= $below} {
        set offset [expr {$above / ($largest + $above)}]
    } else {
        set offset [expr {-$below / ($largest + $below)}]
    }
    return [expr {($peak + $offset) * double($count) / $length}]
}

# --------------------------------------------------------------------------
# Least-squares fits
# --------------------------------------------------------------------------

# Normal equations of the columns against the samples, solved by Gaussian
# elimination with pivoting
proc sine_fit::Solve {columns samples} {
    set size [llength $columns]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        set left [lindex $columns $i]
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach a $left b [lindex $columns $j] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach a $left y $samples {
            set sum [expr {$sum + $a * $y}]
        }
        lappend vector $sum
    }
    if {[catch {::math::linearalgebra::solvePGauss $matrix $vector} solution]} {
        error "the fit equations are singular ($solution)"
    }
    return $solution
}

# IEEE Std 1241-2001, section 4.1.4.1. Frequency in cycles per sample;
# returns {a b offset} of a*cos(w n) + b*sin(w n) + offset, n from 0.
proc sine_fit::three_parameter {samples frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set cosines {}
    set sines {}
    set ones {}
    set n 0
    foreach value $samples {
        lappend cosines [expr {cos($omega * $n)}]
        lappend sines [expr {sin($omega * $n)}]
        lappend ones 1.0
        incr n
    }
    return [Solve [list $cosines $sines $ones] $samples]
}

# Sum of squared residuals of a three-parameter model
proc sine_fit::Squares {samples frequency parameters} {
    variable pi
    lassign $parameters a b offset
    set omega [expr {2.0 * $pi * $frequency}]
    set sum 0.0
    set n 0
    foreach value $samples {
        set error [expr {$value - $a * cos($omega * $n) - $b * sin($omega * $n) - $offset}]
        set sum [expr {$sum + $error * $error}]
        incr n
    }
    return $sum
}

# IEEE Std 1241-2001, section 4.1.4.3. The guess is in cycles per record.
# A three-parameter scan of eleven frequencies over one bin picks the
# starting point, then each step linearises in the frequency correction.
# The time column is scaled by the record length to keep the normal
# equations well conditioned. Returns a dict of the fit.
proc sine_fit::four_parameter {samples guess {limit ""}} {
    variable pi
    variable tolerance
    variable iterations
    if {$limit eq ""} {
        set limit $iterations
    }
    Samples $samples
    set count [llength $samples]
    if {![string is double -strict $guess] || $guess <= 0.0 || $guess >= $count / 2.0} {
        error "a guess of '$guess' cycles is outside 0 to [expr {$count / 2}] cycles per record"
    }

    # starting frequency
    set best ""
    for {set step -5} {$step <= 5} {incr step} {
        set cycles [expr {$guess + 0.1 * $step}]
        if {$cycles <= 0.0 || $cycles >= $count / 2.0} {
            continue
        }
        set parameters [three_parameter $samples [expr {$cycles / $count}]]
        set squares [Squares $samples [expr {$cycles / $count}] $parameters]
        if {$best eq "" || $squares < $best} {
            set best $squares
            set start $cycles
            lassign $parameters a b offset
        }
    }
    set cycles $start

    # iteration
    set converged 0
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        set omega [expr {2.0 * $pi * $cycles / $count}]
        set cosines {}
        set sines {}
        set ones {}
        set slopes {}
        set n 0
        foreach value $samples {
            set c [expr {cos($omega * $n)}]
            set s [expr {sin($omega * $n)}]
            lappend cosines $c
            lappend sines $s
            lappend ones 1.0
            lappend slopes [expr {double($n) / $count * ($b * $c - $a * $s)}]
            incr n
        }
        lassign [Solve [list $cosines $sines $ones $slopes] $samples] a b offset correction

        # correction is in radians per record
        set step [expr {$correction / (2.0 * $pi)}]
        set cycles [expr {$cycles + $step}]
        if {$cycles <= 0.0 || $cycles >= $count / 2.0} {
            error "the sine fit left the band at $cycles cycles per record"
        }
        if {abs($step) < $tolerance} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "the sine fit did not converge in $limit iterations"
    }

    set frequency [expr {$cycles / $count}]
    lassign [three_parameter $samples $frequency] a b offset
    set amplitude [expr {hypot($a, $b)}]
    if {$amplitude == 0.0} {
        error "the fitted sine has no amplitude"
    }
    return [dict create amplitude $amplitude frequency $frequency \
        cycles $cycles offset $offset a $a b $b \
        phase [expr {atan2(-$b, $a)}] iterations $iteration]
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

proc sine_fit::residual {samples fit} {
    variable pi
    set omega [expr {2.0 * $pi * [dict get $fit frequency]}]
    set a [dict get $fit a]
    set b [dict get $fit b]
    set offset [dict get $fit offset]
    set result {}
    set n 0
    foreach value $samples {
        lappend result [expr {$value - $a * cos($omega * $n) - $b * sin($omega * $n) - $offset}]
        incr n
    }
    return $result
}

# Fit with a guess in cycles per record, or from the spectrum when empty
proc sine_fit::fit {samples {guess ""} {limit ""}} {
    Samples $samples
    if {$guess eq ""} {
        set guess [fft_guess $samples]
    }
    return [four_parameter $samples $guess $limit]
}

# SNDR is the fitted sine's rms over the residual's rms. ENOB uses the
# plain 6.02 dB per bit and 1.76 dB, with no correction to full scale.
proc sine_fit::figures {samples {guess ""} {limit ""}} {
    set fit [fit $samples $guess $limit]
    set squares 0.0
    foreach value [residual $samples $fit] {
        set squares [expr {$squares + $value * $value}]
    }
    set noise [expr {sqrt($squares / [llength $samples])}]
    set signal [expr {[dict get $fit amplitude] / sqrt(2.0)}]
    if {$noise == 0.0} {
        error "the record is an exact sine, so its SNDR is unbounded"
    }
    set sndr [expr {20.0 * log10($signal / $noise)}]
    dict set fit sndr $sndr
    dict set fit enob [expr {($sndr - 1.76) / 6.02}]
    dict set fit noise $noise
    return $fit
}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

# tclsh measure/sine_fit.tcl RECORD_FILE ?CYCLES?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh sine_fit.tcl RECORD_FILE ?CYCLES?"
        exit 2
    }
    lassign $argv path guess
    if {[catch {
        set fit [sine_fit::figures [sine_fit::read_record $path] $guess]
    } message]} {
        puts stderr "error: $message"
        exit 2
    }
    puts [format "sndr_db = %.3f" [dict get $fit sndr]]
    puts [format "enob = %.3f" [dict get $fit enob]]
    puts [format "amplitude_lsb = %.4f" [dict get $fit amplitude]]
    puts [format "frequency_cycles_per_sample = %.9f" [dict get $fit frequency]]
    puts [format "cycles_per_record = %.5f" [dict get $fit cycles]]
    puts [format "offset_lsb = %.4f" [dict get $fit offset]]
}
