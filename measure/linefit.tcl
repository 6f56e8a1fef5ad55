# ==========================================================================
# linefit.tcl  Least-squares lines and deviations from them
# ==========================================================================

namespace eval linefit {
    namespace export fit deviations max_deviation segment_deviation input_at
}

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

proc linefit::Numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name holds '$value', which is not a number"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name holds '$value', which is not a finite number"
        }
    }
}

proc linefit::Pairs {xs ys} {
    Numbers x $xs
    Numbers y $ys
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < 3} {
        error "a line fit needs at least 3 points, not [llength $xs]"
    }
}

# --------------------------------------------------------------------------
# Line fit
# --------------------------------------------------------------------------

# Returns {slope intercept} of the least-squares line y = slope * x + intercept.
proc linefit::fit {xs ys} {
    Pairs $xs $ys
    set count [llength $xs]
    set sumx 0.0
    set sumy 0.0
    foreach x $xs y $ys {
        set sumx [expr {$sumx + $x}]
        set sumy [expr {$sumy + $y}]
    }
    set meanx [expr {$sumx / $count}]
    set meany [expr {$sumy / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanx) ** 2}]
        set sxy [expr {$sxy + ($x - $meanx) * ($y - $meany)}]
    }
    if {$sxx == 0.0} {
        error "all x values are equal, so no line can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$meany - $slope * $meanx}]]
}

# The x at which the fitted line reaches y.
proc linefit::input_at {xs ys y} {
    Numbers target $y
    lassign [fit $xs $ys] slope intercept
    if {$slope == 0.0} {
        error "the fitted line is flat, so it reaches no other value"
    }
    return [expr {($y - $intercept) / $slope}]
}

# Signed distances of each point from the fitted line, in the unit of y.
proc linefit::deviations {xs ys} {
    lassign [fit $xs $ys] slope intercept
    set result {}
    foreach x $xs y $ys {
        lappend result [expr {$y - ($slope * $x + $intercept)}]
    }
    return $result
}

proc linefit::max_deviation {xs ys} {
    set worst 0.0
    foreach deviation [deviations $xs $ys] {
        if {abs($deviation) > $worst} {
            set worst [expr {abs($deviation)}]
        }
    }
    return $worst
}

# --------------------------------------------------------------------------
# Segments
# --------------------------------------------------------------------------

# Each point carries a segment label (the sub-DAC code). Every segment gets
# a line of its own; returns {worst_deviation segment}.
proc linefit::segment_deviation {xs ys labels} {
    Pairs $xs $ys
    if {[llength $labels] != [llength $xs]} {
        error "[llength $labels] segment labels against [llength $xs] points"
    }
    set groups [dict create]
    foreach x $xs y $ys label $labels {
        dict lappend groups $label [list $x $y]
    }

    set worst -1.0
    set where ""
    foreach label [lsort [dict keys $groups]] {
        set points [dict get $groups $label]
        if {[llength $points] < 3} {
            error "segment $label has [llength $points] points; a fit needs 3"
        }
        set gx {}
        set gy {}
        foreach point $points {
            lappend gx [lindex $point 0]
            lappend gy [lindex $point 1]
        }
        set deviation [max_deviation $gx $gy]
        if {$deviation > $worst} {
            set worst $deviation
            set where $label
        }
    }
    return [list $worst $where]
}
