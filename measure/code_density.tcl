# ==========================================================================
# code_density.tcl  INL and DNL from a sine histogram
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] sine_fit.tcl]

namespace eval code_density {
    namespace export histogram transitions linearity measure

    variable pi [expr {acos(-1.0)}]

    # Fewest samples a record may hold
    variable minimum 2048
}

# --------------------------------------------------------------------------
# Histogram
# --------------------------------------------------------------------------

# Hits of every code from 0 to 2^bits - 1
proc code_density::histogram {codes {bits 10}} {
    variable minimum
    set size [expr {1 << $bits}]
    if {[llength $codes] < $minimum} {
        error "[llength $codes] samples; a histogram needs at least $minimum"
    }
    set counts [lrepeat $size 0]
    foreach code $codes {
        if {![string is entier -strict $code] || $code < 0 || $code >= $size} {
            error "'$code' is not a code from 0 to [expr {$size - 1}]"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    if {[lindex $counts 0] == 0} {
        error "the histogram does not reach code 0"
    }
    if {[lindex $counts end] == 0} {
        error "the histogram does not reach code [expr {$size - 1}]"
    }
    return $counts
}

# --------------------------------------------------------------------------
# Transition levels
# --------------------------------------------------------------------------

# IEEE Std 1241-2001, section 4.1.6.3. Transition k (between codes k-1 and
# k, for k = 1 to size-1) of a sine input lies at -cos(pi Hc/S), where Hc is
# the cumulative count below code k and S the total. The level is in units
# of the sine's amplitude around its offset.
proc code_density::transitions {counts} {
    variable pi
    set total 0
    foreach count $counts {
        incr total $count
    }
    set levels {}
    set cumulative 0
    foreach count [lrange $counts 0 end-1] {
        incr cumulative $count
        lappend levels [expr {-cos($pi * $cumulative / double($total))}]
    }
    return $levels
}

# --------------------------------------------------------------------------
# Linearity
# --------------------------------------------------------------------------

# The end codes are excluded, and the first and last transitions are placed
# at their ideal levels (terminal-based gain and offset), which is the same
# as taking the sine's amplitude and offset from the end-code counts.
# DNL is given for codes 1 to size-2 and INL for transitions 1 to size-1.
proc code_density::linearity {counts} {
    set size [llength $counts]
    if {$size < 4} {
        error "a histogram of $size codes is too small"
    }
    if {[lindex $counts 0] == 0 || [lindex $counts end] == 0} {
        error "the histogram does not reach both end codes"
    }
    set inner 0
    foreach count [lrange $counts 1 end-1] {
        incr inner $count
    }
    if {$inner == 0} {
        error "the histogram holds no hits between the end codes"
    }

    set levels [transitions $counts]
    set first [lindex $levels 0]
    set width [expr {([lindex $levels end] - $first) / ($size - 2)}]

    # DNL
    set dnl {}
    set missing {}
    set low ""
    set high ""
    for {set code 1} {$code <= $size - 2} {incr code} {
        set value [expr {([lindex $levels $code] - [lindex $levels $code-1]) / $width - 1.0}]
        lappend dnl $value
        if {[lindex $counts $code] == 0} {
            lappend missing $code
        }
        if {$low eq "" || $value < $low} {
            set low $value
            set low_code $code
        }
        if {$high eq "" || $value > $high} {
            set high $value
            set high_code $code
        }
    }

    # INL
    set inl {}
    set worst -1.0
    for {set index 0} {$index < $size - 1} {incr index} {
        set value [expr {([lindex $levels $index] - $first) / $width - $index}]
        lappend inl $value
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set worst_code [expr {$index + 1}]
            set worst_signed $value
        }
    }

    set hits 0
    foreach count $counts {
        incr hits $count
    }
    return [dict create dnl $dnl inl $inl \
        dnl_min $low dnl_min_code $low_code dnl_max $high dnl_max_code $high_code \
        inl_max $worst inl_signed $worst_signed inl_code $worst_code \
        missing $missing hits $hits]
}

proc code_density::measure {codes {bits 10}} {
    return [linearity [histogram $codes $bits]]
}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

# tclsh measure/code_density.tcl RECORD_FILE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh code_density.tcl RECORD_FILE"
        exit 2
    }
    if {[catch {
        set result [code_density::measure [sine_fit::read_record [lindex $argv 0]]]
    } message]} {
        puts stderr "error: $message"
        exit 2
    }
    puts [format "inl_lsb = %.3f" [dict get $result inl_max]]
    puts [format "inl_code = %d" [dict get $result inl_code]]
    puts [format "dnl_min_lsb = %.3f" [dict get $result dnl_min]]
    puts [format "dnl_min_code = %d" [dict get $result dnl_min_code]]
    puts [format "dnl_max_lsb = %.3f" [dict get $result dnl_max]]
    puts [format "dnl_max_code = %d" [dict get $result dnl_max_code]]
    puts "missing_codes = [llength [dict get $result missing]]"
    puts "hits = [dict get $result hits]"
}
