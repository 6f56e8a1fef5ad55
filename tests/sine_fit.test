# ==========================================================================
# sine_fit.test  Four-parameter sine fit and its SNDR
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval sine_fit_test {
    namespace import ::tcltest::*

    variable test_dir [file dirname [file normalize [info script]]]
    variable command  [file join $test_dir .. measure sine_fit.tcl]
    source $command

    variable pi [expr {acos(-1.0)}]
    expr {srand(1241)}

    # ----------------------------------------------------------------------
    # Helpers
    # ----------------------------------------------------------------------

    proc near {a b tolerance} {
        expr {abs($a - $b) <= $tolerance}
    }

    # Gaussian sample of unit variance (Box-Muller)
    proc gauss {} {
        variable pi
        set u [expr {1.0 - rand()}]
        return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * $pi * rand())}]
    }

    # A sine of the given cycles per record, optionally with a third
    # harmonic, Gaussian noise and rounding to codes. Returns the samples
    # and the SNDR against the sine that made them, the sine's power being
    # taken as amplitude^2/2.
    proc record {cycles amplitude {harmonic 0.0} {sigma 0.0} {round 0}
            {count 2048} {offset 511.5} {phase 0.3}} {
        variable pi
        set samples {}
        set squares 0.0
        for {set n 0} {$n < $count} {incr n} {
            set angle [expr {2.0 * $pi * $cycles * $n / $count}]
            set sine [expr {$offset + $amplitude * sin($angle + $phase)}]
            set value [expr {$sine + $harmonic * cos(3.0 * $angle)}]
            if {$sigma > 0.0} {
                set value [expr {$value + $sigma * [gauss]}]
            }
            if {$round} {
                set value [expr {round($value)}]
            }
            set squares [expr {$squares + ($value - $sine) ** 2}]
            lappend samples $value
        }
        if {$squares == 0.0} {
            return [list $samples Inf]
        }
        set sndr [expr {10.0 * log10($amplitude ** 2 / 2.0 / ($squares / $count))}]
        return [list $samples $sndr]
    }

    proc write_record {lines} {
        set channel [file tempfile path sine_fit.txt]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }

    proc run_command {arguments} {
        variable command
        set status [catch {exec [info nameofexecutable] $command {*}$arguments} output options]
        set code 0
        if {$status} {
            set code [lindex [dict get $options -errorcode] end]
        }
        return [list $code $output]
    }

    proc value {output name} {
        foreach line [split $output \n] {
            if {[regexp "^$name = (\\S+)\$" $line -> value]} {
                return $value
            }
        }
        error "no $name in output"
    }

    # -1 dBFS for 10 bits
    variable full [expr {512.0 * 10 ** (-1.0 / 20.0)}]

    # ----------------------------------------------------------------------
    # Known SNDR
    # ----------------------------------------------------------------------

    test sndr-harmonic {a harmonic 60 dB down gives exactly 60 dB} -body {
        lassign [record 1021 $full [expr {$full / 1000.0}]] samples
        set fit [sine_fit::figures $samples 1021]
        list [near [dict get $fit sndr] 60.0 0.01] \
            [near [dict get $fit enob] [expr {(60.0 - 1.76) / 6.02}] 0.002]
    } -result {1 1}

    test sndr-quantised-harmonic {a rounded sine with a harmonic, near Nyquist} -body {
        lassign [record 1021 $full 0.3 0.0 1] samples expected
        set fit [sine_fit::figures $samples 1021]
        list [near [dict get $fit sndr] $expected 0.1] [near $expected 59.0 0.5]
    } -result {1 1}

    test sndr-quantised-noise {a rounded sine with added Gaussian noise} -body {
        lassign [record 1021 $full 0.0 0.6 1] samples expected
        set fit [sine_fit::figures $samples 1021]
        list [near [dict get $fit sndr] $expected 0.1] [near $expected 53.7 0.5]
    } -result {1 1}

    test sndr-noncoherent {a rounded sine between bins, noise from the record} -body {
        lassign [record 1021.37 $full 0.5 0.0 1] samples expected
        set fit [sine_fit::figures $samples]
        near [dict get $fit sndr] $expected 0.1
    } -result 1

    # ----------------------------------------------------------------------
    # Amplitude, frequency, offset and sign
    # ----------------------------------------------------------------------

    test fit-amplitude-frequency {amplitude, frequency and offset between bins} -body {
        lassign [record 1021.37 300.0 0.0 0.0 0 2048 500.25] samples
        set fit [sine_fit::fit $samples 1021]
        list [near [dict get $fit amplitude] 300.0 1e-6] \
            [near [dict get $fit frequency] [expr {1021.37 / 2048}] 1e-10] \
            [near [dict get $fit offset] 500.25 1e-6]
    } -result {1 1 1}

    test fit-double {twice the amplitude is fitted as twice} -body {
        lassign [record 1021.37 150.0 0.0 0.0 0 2048 500.25] low
        lassign [record 1021.37 300.0 0.0 0.0 0 2048 500.25] high
        near [expr {[dict get [sine_fit::fit $high 1021] amplitude] / \
            [dict get [sine_fit::fit $low 1021] amplitude]}] 2.0 1e-8
    } -result 1

    test fit-sign {an inverted sine and a negative offset keep their signs} -body {
        lassign [record 1021.37 200.0 0.0 0.0 0 2048 3.0 0.0] upright
        lassign [record 1021.37 -200.0 0.0 0.0 0 2048 -3.0 0.0] inverted
        set up [sine_fit::fit $upright 1021]
        set down [sine_fit::fit $inverted 1021]
        list [near [dict get $up b] 200.0 1e-6] [near [dict get $down b] -200.0 1e-6] \
            [near [dict get $up offset] 3.0 1e-6] [near [dict get $down offset] -3.0 1e-6] \
            [near [dict get $down amplitude] 200.0 1e-6]
    } -result {1 1 1 1 1}

    test fit-long-record {a record longer than a power of two} -body {
        lassign [record 1400.4 400.0 0.0 0.0 0 3000] samples
        set fit [sine_fit::fit $samples]
        list [near [dict get $fit cycles] 1400.4 1e-6] [near [dict get $fit amplitude] 400.0 1e-6]
    } -result {1 1}

    # ----------------------------------------------------------------------
    # Initial guess
    # ----------------------------------------------------------------------

    test guess-nyquist {the spectrum finds a tone near Nyquist} -body {
        lassign [record 1021.37 $full] samples
        list [near [sine_fit::fft_guess $samples] 1021.37 0.1] \
            [near [dict get [sine_fit::fit $samples] cycles] 1021.37 1e-6]
    } -result {1 1}

    test guess-low {the spectrum finds a low tone} -body {
        lassign [record 37.8 400.0] samples
        list [near [sine_fit::fft_guess $samples] 37.8 0.1] \
            [near [dict get [sine_fit::fit $samples] cycles] 37.8 1e-6]
    } -result {1 1}

    # Two tones, the larger one taken in either order
    proc two_tones {first second} {
        variable pi
        set samples {}
        for {set n 0} {$n < 2048} {incr n} {
            lappend samples [expr {512.0 + $first * sin(2.0 * $pi * 200 * $n / 2048)
                + $second * sin(2.0 * $pi * 700 * $n / 2048)}]
        }
        return $samples
    }

    test guess-larger-first {the larger tone comes first} -body {
        near [sine_fit::fft_guess [two_tones 300.0 100.0]] 200.0 1e-9
    } -result 1

    test guess-larger-second {the larger tone comes second} -body {
        near [sine_fit::fft_guess [two_tones 100.0 300.0]] 700.0 1e-9
    } -result 1

    # ----------------------------------------------------------------------
    # Failures
    # ----------------------------------------------------------------------

    test fail-converge {too few iterations fail} -body {
        lassign [record 1021.37 300.0] samples
        sine_fit::fit $samples 1021.4 1
    } -returnCodes error -match glob -result "*did not converge in 1 iterations*"

    test fail-flat {a flat record fails} -body {
        sine_fit::fit [lrepeat 2048 512] 1021
    } -returnCodes error -match glob -result "*flat*"

    test fail-short-list {2047 samples are too few} -body {
        lassign [record 1021 300.0 0.0 0.0 0 2047] samples
        sine_fit::fit $samples 1021
    } -returnCodes error -match glob -result "*at least 2048*"

    test fail-guess {a guess above Nyquist fails} -body {
        lassign [record 1021 300.0] samples
        sine_fit::fit $samples 1500
    } -returnCodes error -match glob -result "*outside*"

    test fail-missing {a missing record file fails} -body {
        sine_fit::read_record [file join [temporaryDirectory] no_such_record.txt]
    } -returnCodes error -match glob -result "no record at *"

    test fail-empty {an empty record fails} -body {
        set path [write_record {}]
        set status [catch {sine_fit::read_record $path} message]
        file delete $path
        list $status [string match "*holds 0 codes*" $message]
    } -result {1 1}

    test fail-short {a record of 2047 codes fails} -body {
        set path [write_record [lrepeat 2047 500]]
        set status [catch {sine_fit::read_record $path} message]
        file delete $path
        list $status [string match "*holds 2047 codes*" $message]
    } -result {1 1}

    foreach {name line pattern} {
        word     5x2   "*line 1002 holds '5x2', which is not a code"
        fraction 3.5   "*line 1002 holds '3.5', which is not a code"
        high     1024  "*line 1002 holds 1024, outside codes 0 to 1023"
        negative -1    "*line 1002 holds -1, outside codes 0 to 1023"
    } {
        test fail-line-$name "a record with a line '$line' fails" -body {
            set path [write_record [concat [lrepeat 1001 500] [list $line] [lrepeat 2000 500]]]
            set status [catch {sine_fit::read_record $path} message]
            file delete $path
            list $status [string match $pattern $message]
        } -result {1 1}
    }

    test read-comments {comments and blank lines are skipped} -body {
        set path [write_record [concat {{# record of codes}} [lrepeat 1024 0] {{} {# half}} [lrepeat 1024 1023]]]
        set codes [sine_fit::read_record $path]
        file delete $path
        list [llength $codes] [lindex $codes 0] [lindex $codes end]
    } -result {2048 0 1023}

    # ----------------------------------------------------------------------
    # Command line
    # ----------------------------------------------------------------------

    test command-fit {the command prints the figures of a record} -body {
        lassign [record 1021 $full 0.3 0.0 1] samples expected
        set path [write_record $samples]
        lassign [run_command [list $path 1021]] status output
        lassign [run_command [list $path]] status_guess output_guess
        file delete $path
        list $status [near [value $output sndr_db] $expected 0.1] \
            [near [value $output amplitude_lsb] $full 0.05] \
            [near [value $output frequency_cycles_per_sample] [expr {1021.0 / 2048}] 1e-8] \
            [near [value $output enob] [expr {($expected - 1.76) / 6.02}] 0.02] \
            $status_guess [near [value $output_guess sndr_db] $expected 0.1]
    } -result {0 1 1 1 1 0 1}

    test command-missing {a missing file exits with status 2} -body {
        run_command [list [file join [temporaryDirectory] no_such_record.txt]]
    } -match glob -result {2 {error: no record at *}}

    test command-garbled {a garbled record exits with status 2} -body {
        set path [write_record [concat [lrepeat 2048 500] {five}]]
        set result [run_command [list $path]]
        file delete $path
        set result
    } -match glob -result {2 {error: *line 2049 holds 'five'*}}

    test command-usage {no arguments exit with status 2} -body {
        run_command {}
    } -match glob -result {2 {usage:*}}
}

::tcltest::cleanupTests
