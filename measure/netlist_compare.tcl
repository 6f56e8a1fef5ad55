# ==========================================================================
# netlist_compare.tcl  Cell and net equality of two gate netlists
# ==========================================================================

# A netlist is a dict with keys ports (list) and instances (dict of
# instance name to a dict with keys cell and pins, pins mapping pin to net).
# Names are compared in lower case, because SPICE ignores case.

namespace eval netlist_compare {
    variable power_pins {vdd vss}
    variable wire_loads {cparasitic}
}

# --------------------------------------------------------------------------
# Input
# --------------------------------------------------------------------------

proc netlist_compare::read_text {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines with continuations joined and comments removed
proc netlist_compare::spice_lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        set cut [string first " \$ " " $line "]
        if {$cut >= 0} {
            set line [string trim [string range $line 0 [expr {$cut - 1}]]]
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Pin order of every subcircuit in a cell library
proc netlist_compare::library_pins {path} {
    set pins [dict create]
    foreach line [spice_lines [read_text $path]] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt"} {
            set names {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend names $word
            }
            dict set pins [lindex $words 1] $names
        }
    }
    if {[dict size $pins] == 0} {
        error "no subcircuit in library $path"
    }
    return $pins
}

proc netlist_compare::read_spice {path subckt library} {
    variable power_pins
    variable wire_loads
    set subckt [string tolower $subckt]
    set ports {}
    set instances [dict create]
    set inside 0
    set found 0
    foreach line [spice_lines [read_text $path]] {
        set words [string tolower $line]
        set keyword [lindex $words 0]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $subckt} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $keyword 0] ne "x"} {
            error "$path: only subcircuit instances are allowed in $subckt: $line"
        }
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        set cell [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {$cell in $wire_loads} {
            continue
        }
        if {![dict exists $library $cell]} {
            error "$path: unknown cell $cell in $line"
        }
        set order [dict get $library $cell]
        if {[llength $order] != [llength $nodes]} {
            error "$path: $cell takes [llength $order] nodes, $keyword has [llength $nodes]"
        }
        set name [string range $keyword 1 end]
        if {[dict exists $instances $name]} {
            error "$path: instance $keyword appears twice"
        }
        set pins [dict create]
        foreach pin $order node $nodes {
            if {$pin in $power_pins} {
                if {$node ne $pin} {
                    error "$path: $keyword has its $pin pin on $node"
                }
                continue
            }
            dict set pins $pin $node
        }
        dict set instances $name [dict create cell $cell pins $pins]
    }
    if {!$found} {
        error "$path: no subcircuit $subckt"
    }
    if {$inside} {
        error "$path: subcircuit $subckt has no .ends"
    }
    set ports [lsearch -all -inline -not -exact $ports vdd]
    set ports [lsearch -all -inline -not -exact $ports vss]
    return [dict create ports $ports instances $instances]
}

# Structural SystemVerilog: declarations and named-port cell instances only
proc netlist_compare::read_verilog {path module} {
    set text [read_text $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {`[a-z_]+[^\n]*} $text " " text
    set text [string tolower $text]
    set module [string tolower $module]

    # Tcl takes a whole expression's greediness from its first quantifier,
    # so the header is matched as [^)]* and the body is cut by hand.
    set pattern "module\\s+$module\\s*\\((\[^)\]*)\\)\\s*;"
    if {![regexp -indices $pattern $text whole header_range]} {
        error "$path: no module $module"
    }
    set header [string range $text {*}$header_range]
    set body_start [expr {[lindex $whole 1] + 1}]
    set body_end [string first endmodule $text $body_start]
    if {$body_end < 0} {
        error "$path: module $module has no endmodule"
    }
    set body [string range $text $body_start [expr {$body_end - 1}]]
    set ports {}
    foreach item [split $header ,] {
        set words [regexp -all -inline {[a-z_][a-z0-9_$]*} $item]
        if {[llength $words] == 0} {
            error "$path: empty port in module $module"
        }
        lappend ports [lindex $words end]
    }

    set instances [dict create]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(wire|logic)\s} $statement]} {
            continue
        }
        if {![regexp {^([a-z_][a-z0-9_]*)\s+([a-z_][a-z0-9_]*)\s*\((.*)\)$} $statement -> cell name connections]} {
            error "$path: not a cell instance: $statement"
        }
        if {[dict exists $instances $name]} {
            error "$path: instance $name appears twice"
        }
        set pins [dict create]
        set rest [string trim $connections]
        while {$rest ne ""} {
            if {![regexp {^\.\s*([a-z_][a-z0-9_]*)\s*\(\s*([a-z_][a-z0-9_]*)\s*\)\s*,?\s*(.*)$} $rest -> pin net rest]} {
                error "$path: $name: connections must be .PIN(net): $connections"
            }
            if {[dict exists $pins $pin]} {
                error "$path: $name connects $pin twice"
            }
            dict set pins $pin $net
        }
        dict set instances $name [dict create cell $cell pins $pins]
    }
    return [dict create ports $ports instances $instances]
}

# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

# Differences as readable lines; an empty list means the netlists match
proc netlist_compare::differences {left right {left_name left} {right_name right}} {
    set found {}
    if {[dict get $left ports] ne [dict get $right ports]} {
        lappend found "ports differ: $left_name ([dict get $left ports]), $right_name ([dict get $right ports])"
    }
    set left_instances [dict get $left instances]
    set right_instances [dict get $right instances]
    foreach name [lsort [dict keys $left_instances]] {
        if {![dict exists $right_instances $name]} {
            lappend found "instance $name only in $left_name"
        }
    }
    foreach name [lsort [dict keys $right_instances]] {
        if {![dict exists $left_instances $name]} {
            lappend found "instance $name only in $right_name"
            continue
        }
        set a [dict get $left_instances $name]
        set b [dict get $right_instances $name]
        if {[dict get $a cell] ne [dict get $b cell]} {
            lappend found "instance $name: cell [dict get $a cell] in $left_name, [dict get $b cell] in $right_name"
            continue
        }
        set a_pins [dict get $a pins]
        set b_pins [dict get $b pins]
        foreach pin [lsort -unique [concat [dict keys $a_pins] [dict keys $b_pins]]] {
            set a_net [expr {[dict exists $a_pins $pin] ? [dict get $a_pins $pin] : "(open)"}]
            set b_net [expr {[dict exists $b_pins $pin] ? [dict get $b_pins $pin] : "(open)"}]
            if {$a_net ne $b_net} {
                lappend found "instance $name pin $pin: $a_net in $left_name, $b_net in $right_name"
            }
        }
    }
    return $found
}

proc netlist_compare::compare_files {verilog module spice subckt library} {
    set left [read_verilog $verilog $module]
    set right [read_spice $spice $subckt [library_pins $library]]
    if {[dict size [dict get $left instances]] == 0} {
        error "$verilog: module $module holds no cell"
    }
    return [differences $left $right $verilog $spice]
}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

# tclsh measure/netlist_compare.tcl SV MODULE SPICE SUBCKT [LIBRARY]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "usage: tclsh netlist_compare.tcl SV MODULE SPICE SUBCKT \[LIBRARY\]"
        exit 2
    }
    lassign $argv verilog module spice subckt library
    if {$library eq ""} {
        if {![info exists env(PDK_ROOT)]} {
            puts stderr "PDK_ROOT is not set"
            exit 2
        }
        set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    }
    if {[catch {netlist_compare::compare_files $verilog $module $spice $subckt $library} found]} {
        puts stderr "error: $found"
        exit 2
    }
    foreach line $found {
        puts $line
    }
    puts "netlist_differences = [llength $found]"
    exit [expr {[llength $found] > 0}]
}
