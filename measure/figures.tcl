# ==========================================================================
# figures.tcl  Named figures from an ngspice log
# ==========================================================================

namespace eval figures {
    namespace export read_log smallest largest
}

# --------------------------------------------------------------------------
# Log reading
# --------------------------------------------------------------------------

# ngspice prints a measure as "name = value" with the value first after the
# equals sign; anything after it (at=, targ=) is ignored. Every name asked
# for must be there and hold a finite number, else the read fails.
proc figures::read_log {path names} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name in $names} {
            dict set found $name $value
        }
    }

    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path has no figure $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path gives $name as '$value', which is not a finite number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# --------------------------------------------------------------------------
# Worst of a list
# --------------------------------------------------------------------------

proc figures::Checked {values} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "'$value' is not a number"
        }
    }
}

proc figures::smallest {values} {
    Checked $values
    return [tcl::mathfunc::min {*}$values]
}

proc figures::largest {values} {
    Checked $values
    return [tcl::mathfunc::max {*}$values]
}
