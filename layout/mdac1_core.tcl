# ==========================================================================
# mdac1_core.tcl  Magic layout of the drawn stage-1 core
# ==========================================================================

# Devices come from the kit's generators and sit in rows. Every terminal
# leaves its device on a vertical Metal2 stub (Metal4 under the capacitors)
# into the channel beside the row, where each net owns one Metal3 track, and
# every track ends on its net's Metal4 spine in a field left or right of the
# rows. Stubs, tracks and spines of different nets never share a layer where
# they cross, so the wiring follows the device lists below and nothing else.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set stdcell_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

drc off
crashbackups stop
snap internal
gds readonly true
gds read $stdcell_gds
load mdac1_core -silent
box 0 0 0 0

# --------------------------------------------------------------------------
# Geometry
# --------------------------------------------------------------------------

set track_pitch  0.7
set device_gap   1.0
set cap_gap      6.0
set margin       1.0
set shared_nets  {vdd vss vrefp vrefn vcm obias cmref cmc_out cmc_in trk trkb hld hldb rst}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Layers, then half-sizes of the cut and of the lower and upper pads
array set via_rule {
    1 {metal1 metal2 via1 0.10 0.15 0.15}
    2 {metal2 metal3 via2 0.10 0.15 0.15}
    3 {metal3 metal4 via3 0.10 0.15 0.20}
    4 {metal4 metal5 via4 0.10 0.20 0.15}
    5 {metal5 metal6 via5 0.31 0.50 0.90}
}

proc via {level x y} {
    lassign $::via_rule($level) lower upper cut half_cut half_lower half_upper
    square $lower $x $y $half_lower
    square $upper $x $y $half_upper
    square $cut $x $y $half_cut
}

# Via1 no wider than a Metal2 stub, for strips at the finest finger pitch,
# with the endcaps of both metals and nothing more. A gate pad is wide
# enough already.
proc narrow_via {x y {metal1 1}} {
    if {$metal1} {
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    square via1 $x $y 0.1
}

# A single finger narrower than 0.4 um leaves too little height between its
# gate contact rows for a Via1 pad, so each strip gets a low pad reaching
# further out than in, the gate pad is narrow, and the body via moves up the
# guard ring, clear of the pads' corners.
proc low_via {x y outward} {
    set outer [expr {$x + $outward * 0.25}]
    set inner [expr {$x - $outward * 0.2}]
    rect metal1 $inner [expr {$y - 0.11}] $outer [expr {$y + 0.11}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    square via1 $x $y 0.1
}

proc low_gate_via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    square via1 $x $y 0.1
}

# Metal1 over a gate contact, enough for the minimum area
proc gate_pad {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.105}] [expr {$x + 0.22}] [expr {$y + 0.105}]
}

proc vline {layer x y1 y2 {half 0.1}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {half 0.15}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# The generators place a new cell by its own corner, so it is moved to be
# centred on the intended point.
proc centre {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set llx [expr {$cx - ($x2 - $x1) / 2.0}]
    set lly [expr {$cy - ($y2 - $y1) / 2.0}]
    move to [grid $llx]um [grid $lly]um
    select clear
}

# --------------------------------------------------------------------------
# Device sizes and terminals
# --------------------------------------------------------------------------

# Sizes follow the generators' rules: finger pitch l + 0.38 um, a guard ring
# 0.97 um beyond the outer strips and 1.05 um beyond the finger ends.
proc mos_size {w l nf} {
    set pitch [expr {$l + 0.38}]
    return [list [expr {$nf * $pitch + 1.94}] [expr {$w + 2.1}]]
}

proc item_size {item} {
    lassign $item name model w l nf
    switch -glob $model {
        sg13_lv_* {return [mos_size $w $l $nf]}
        rppd      {return [list [expr {$w + 2.04}] [expr {$l + 2.9}]]}
        stdcell   {return [stdcell_size $w]}
    }
}

# Terminals as {net x y direction}: up for the channel above, down below.
proc place_item {item cx cy} {
    lassign $item name model w l nf
    box [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
    set terminals {}
    switch -glob $model {
        sg13_lv_* {
            lassign [lrange $item 5 8] drain gate source body
            magic::gencell sg13g2::$model $name w $w l $l nf $nf m 1 \
                guard 1 topc 1 botc 1 conn_gates 1 full_metal 1 \
                viasrc 0 viadrn 0 viagate 0
            centre $name $cx $cy
            # devices left of the centre line are wired as mirror images
            set side [expr {$cx < -0.01 ? -1 : 1}]
            set pitch [expr {$side * ($l + 0.38)}]
            set x0 [expr {$cx - $nf * $pitch / 2.0}]
            # strip vias move up on the narrowest devices, clear of the gate's
            set ys [expr {$cy + max(0.0, min(0.035, 0.3 - $w / 2.0))}]
            set low [expr {$w < 0.4 && $nf == 1}]
            if {$low} {set ys $cy}
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $source : $drain}]
                set xs [expr {$x0 + $k * $pitch}]
                if {$low} {
                    low_via $xs $ys [expr {$xs < $cx ? -1 : 1}]
                } else {
                    narrow_via $xs $ys
                }
                lappend terminals [list $net $xs $ys up]
            }
            set xg [expr {$x0 + $pitch / 2.0}]
            set yg [expr {$cy - $w / 2.0 - 0.22}]
            if {$low} {
                low_gate_via $xg $yg
            } else {
                gate_pad $xg $yg
                gate_pad $xg [expr {$cy + $w / 2.0 + 0.22}]
                narrow_via $xg $yg 0
            }
            lappend terminals [list $gate $xg $yg down]
            set xb [expr {$x0 - $side * 0.51}]
            set yb [expr {$low ? $cy + 0.45 : $ys}]
            via 1 $xb $yb
            if {$low} {
                # filled up to the ring's top side, which would leave a notch
                rect metal1 [expr {$xb - 0.15}] $yb [expr {$xb + 0.15}] [expr {$cy + $w / 2.0 + 0.6}]
            }
            lappend terminals [list $body $xb $yb down]
        }
        rppd {
            # no guard ring, which would sit closer to the implant block
            # than EXTB.c allows; the substrate is tied by the rows' rings
            lassign [lrange $item 5 6] top bottom
            magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
            centre $name $cx $cy
            set yr [expr {$l / 2.0 + 0.28}]
            lappend terminals [list $top $cx [expr {$cy + $yr}] up]
            lappend terminals [list $bottom $cx [expr {$cy - $yr}] down]
            lappend ::extblock [list [expr {$cx - $w / 2.0 - 0.2}] [expr {$cy - $yr - 0.4}] \
                                    [expr {$cx + $w / 2.0 + 0.2}] [expr {$cy + $yr + 0.4}]]
        }
        stdcell {
            set terminals [place_stdcell $item $cx $cy]
        }
    }
    return $terminals
}

# --------------------------------------------------------------------------
# Kit standard cells
# --------------------------------------------------------------------------

# Contact points on the pins of sg13g2_inv_1, from the cell's origin. The
# rails are reached at opposite ends, so that no two stubs share a column.
set stdcell_point(sg13g2_inv_1) {A {0.47 1.685} Y {0.97 2.6} VDD {0.2 3.78} VSS {1.24 0.0}}

proc stdcell_pins {cell} {
    if {[info exists ::stdcell_pin($cell)]} {return $::stdcell_pin($cell)}
    set top [cellname list self]
    load $cell
    select top cell
    set bbox [box values]
    load $top
    set ::stdcell_pin($cell) [list $bbox $::stdcell_point($cell)]
    return $::stdcell_pin($cell)
}

proc stdcell_size {cell} {
    lassign [stdcell_pins $cell] bbox
    lassign $bbox x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc place_stdcell {item cx cy} {
    lassign $item name model cell
    lassign [stdcell_pins $cell] bbox pins
    lassign $bbox x1 y1 x2 y2
    set llx [expr {$cx - ($x2 - $x1) / 2.0}]
    set lly [expr {$cy - ($y2 - $y1) / 2.0}]
    box [grid $llx]um [grid $lly]um [grid $llx]um [grid $lly]um
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] ix1 iy1
    select clear
    set ox [expr {$ix1 - $x1}]
    set oy [expr {$iy1 - $y1}]
    set nets [lrange $item 3 end]
    set terminals {}
    foreach pin {A Y VDD VSS} net $nets {
        lassign [dict get $pins $pin] px py
        set x [expr {$ox + $px}]
        set y [expr {$oy + $py}]
        via 1 $x $y
        lappend terminals [list $net $x $y [expr {$pin in {A VSS} ? "down" : "up"}]]
    }
    return $terminals
}

# --------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------

# Each unit brings its plates out on its outer side, away from the centre
# line: the bottom plate on a Metal5 tab and the top plate on a TopMetal1 tab
# down to a Metal5 island, each to a Metal4 stub that runs down the gap into
# the channel below. A unit in tier t of a stacked group uses its own two
# places in the gap, so stubs from higher tiers pass the lower units
# untouched. A dummy has its plates joined, and a dummy whose bottom names a
# net is tied to it.
proc place_cap {name w top bottom tier cx cy} {
    set side [expr {$cx < -0.01 ? -1 : 1}]
    set half [expr {$w / 2.0 + 0.6}]
    box [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    centre $name $cx $cy
    set edge [expr {$cx + $side * $half}]
    set xt [expr {$edge + $side * (1.2 + 2.4 * $tier)}]
    set xb [expr {$xt + $side * 1.2}]
    set yt [expr {$cy + $w / 4.0}]
    set yb [expr {$cy - $w / 4.0}]
    rect metal6 [expr {$cx + $side * ($w / 2.0 - 2.5)}] [expr {$yt - 0.9}] [expr {$xt + $side * 0.9}] [expr {$yt + 0.9}]
    square metal5 $xt $yt 0.5
    square via5 $xt $yt 0.31
    if {$top eq "dummy"} {
        rect metal5 [expr {$edge - $side * 0.5}] [expr {$yt - 0.5}] $xt [expr {$yt + 0.5}]
        if {$bottom eq "dummy"} {return {}}
        via 4 $xt $yt
        return [list [list $bottom $xt $yt down4]]
    }
    via 4 $xt $yt
    rect metal5 [expr {$edge - $side * 0.5}] [expr {$yb - 0.5}] [expr {$xb + $side * 0.5}] [expr {$yb + 0.5}]
    via 4 $xb $yb
    return [list [list $top $xt $yt down4] [list $bottom $xb $yb down4]]
}

# --------------------------------------------------------------------------
# Rows, channels and spines
# --------------------------------------------------------------------------

set rows {}
set extblock {}

# A device row: items placed left to right
proc device_row {items} {
    lappend ::rows [list devices $items]
}

# A capacitor group: rows of {name w top bottom}, bottom row first
proc cap_group {grid} {
    lappend ::rows [list caps $grid]
}

proc row_height {row} {
    lassign $row kind body
    set height 0
    if {$kind eq "devices"} {
        foreach item $body {
            set height [expr {max($height, [lindex [item_size $item] 1])}]
        }
    } else {
        foreach line $body {
            set tallest 0
            foreach unit $line {
                set tallest [expr {max($tallest, [lindex $unit 1] + 1.2)}]
            }
            set height [expr {$height + $tallest + $::cap_gap}]
        }
    }
    return $height
}

# Place one row with its lower edge at y and return its terminals. Rows are
# centred on x = 0, so a row drawn in mirror order is symmetric about it.
proc place_row {row y} {
    lassign $row kind body
    set terminals {}
    set height [row_height $row]
    if {$kind eq "devices"} {
        set width [expr {-$::device_gap}]
        foreach item $body {
            set width [expr {$width + [lindex [item_size $item] 0] + $::device_gap}]
        }
        set x [expr {-$width / 2.0}]
        set cy [expr {$y + $height / 2.0}]
        foreach item $body {
            lassign [item_size $item] size
            lappend terminals {*}[place_item $item [expr {$x + $size / 2.0}] $cy]
            set x [expr {$x + $size + $::device_gap}]
        }
        set ::half_width [expr {max($::half_width, $width / 2.0)}]
        return $terminals
    }
    set tier 0
    set yline [expr {$y + $::cap_gap / 2.0}]
    set previous {}
    foreach line $body {
        set tallest 0
        set width 0
        foreach unit $line {
            set tallest [expr {max($tallest, [lindex $unit 1] + 1.2)}]
            set width [expr {$width + [lindex $unit 1] + 1.2 + $::cap_gap}]
        }
        # the last unit's gap is not part of the line, which is centred
        set cy [expr {$yline + $tallest / 2.0}]
        set x [expr {-($width - $::cap_gap) / 2.0}]
        set live 0
        set centres {}
        foreach unit $line {
            lassign $unit name w top bottom
            set half [expr {$w / 2.0 + 0.6}]
            set cx [expr {$x + $half}]
            lappend terminals {*}[place_cap $name $w $top $bottom $tier $cx $cy]
            if {$top ne "dummy"} {set live 1}
            lappend centres [list $cx $cy $half [expr {$top eq "dummy"}]]
            set x [expr {$x + 2 * $half + $::cap_gap}]
        }
        join_dummies $previous $centres
        set previous $centres
        set ::half_width [expr {max($::half_width, ($width + $::cap_gap) / 2.0)}]
        incr tier $live
        set yline [expr {$yline + $tallest + $::cap_gap}]
    }
    return $terminals
}

# Neighbouring dummies are joined on Metal5 across the gaps, so the ring of
# dummies is one net and none of its plates floats.
proc join_dummies {below line} {
    foreach left [lrange $line 0 end-1] right [lrange $line 1 end] {
        lassign $left x1 y half1 dummy1
        lassign $right x2 - half2 dummy2
        if {$dummy1 && $dummy2} {
            rect metal5 [expr {$x1 + $half1 - 0.5}] [expr {$y - 1.0}] [expr {$x2 - $half2 + 0.5}] [expr {$y + 1.0}]
        }
    }
    foreach lower $below upper $line {
        lassign $lower x y1 half1 dummy1
        lassign $upper - y2 half2 dummy2
        if {$dummy1 ne "" && $dummy2 ne "" && $dummy1 && $dummy2} {
            rect metal5 [expr {$x - 1.0}] [expr {$y1 + $half1 - 0.5}] [expr {$x + 1.0}] [expr {$y2 - $half2 + 0.5}]
        }
    }
}

proc nets_of {terminals directions} {
    set nets {}
    foreach terminal $terminals {
        lassign $terminal net x y direction
        if {$direction in $directions && $net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Each net's spine stands in the field on the side where its stubs are, so
# the nets of the two halves of the differential path are mirrored. Supplies,
# phases and bias have a spine in each field, with their tracks across the
# whole core, so both fields are crossed alike.
proc spine_side {net} {
    if {$net in $::shared_nets} {return 0}
    return [expr {[dict get $::balance $net] < 0 ? -1 : 1}]
}

# Mirror partners sort next to each other, outermost first
proc mirror_order {nets} {
    set keyed {}
    foreach net $nets {
        set balance [dict get $::balance $net]
        lappend keyed [list $net [format %.1f [expr {-abs($balance)}]] [expr {$balance < 0}]]
    }
    return [lmap entry [lsort -real -index 1 [lsort -integer -index 2 $keyed]] {lindex $entry 0}]
}

proc allocate_spines {nets} {
    foreach net [mirror_order $nets] {
        if {[dict exists $::spine $net]} continue
        set side [spine_side $net]
        if {$side == 0} {
            set index [expr {max($::slots(-1), $::slots(1))}]
            set ::slots(-1) [expr {$index + 1}]
            set ::slots(1) [expr {$index + 1}]
            set sides {-1 1}
        } else {
            set index $::slots($side)
            incr ::slots($side)
            set sides [list $side]
        }
        dict set ::spine $net [lmap side $sides {
            expr {$side * ($::half_width + 2.0 + $index * $::track_pitch)}
        }]
    }
}

# Tracks for the row below (up stubs) first, then for the row above. A track
# runs from its outermost stub to its spine, or from spine to spine.
proc draw_channel {y below above} {
    set y [expr {$y + $::margin}]
    set stubs {}
    foreach terminal $below {
        if {[lindex $terminal 3] eq "up"} {lappend stubs $terminal}
    }
    foreach terminal $above {
        if {[lindex $terminal 3] in {down down4}} {lappend stubs $terminal}
    }
    set lower [mirror_order [nets_of $below up]]
    set upper [mirror_order [nets_of $above {down down4}]]
    allocate_spines [concat $lower $upper]
    set track {}
    foreach net $lower {
        dict set track up,$net $y
        set y [expr {$y + $::track_pitch}]
    }
    foreach net $upper {
        dict set track down,$net $y
        set y [expr {$y + $::track_pitch}]
    }
    set reach {}
    foreach terminal $stubs {
        lassign $terminal net x ys direction
        set key [expr {$direction eq "up" ? "up" : "down"}],$net
        set yt [dict get $track $key]
        if {$direction eq "down4"} {
            vline metal4 $x $ys $yt 0.15
            via 3 $x $yt
        } else {
            vline metal2 $x $ys $yt
            via 2 $x $yt
        }
        set xs [lindex [dict get $::spine $net] 0]
        if {![dict exists $reach $key] || abs($x - $xs) > abs([dict get $reach $key] - $xs)} {
            dict set reach $key $x
        }
    }
    dict for {key yt} $track {
        set net [lindex [split $key ,] 1]
        set spines [dict get $::spine $net]
        if {[llength $spines] == 2} {
            lassign $spines xe xs
        } else {
            set xs [lindex $spines 0]
            set xe [dict get $reach $key]
        }
        set sign [expr {$xs > $xe ? 1 : -1}]
        hline metal3 $yt [expr {$xe - $sign * 0.15}] [expr {$xs + $sign * 0.15}]
        foreach x $spines {via 3 $x $yt}
        dict lappend ::spine_y $net $yt
    }
    return [expr {$y - $::track_pitch + $::margin + 0.3}]
}

proc channel_height {below above} {
    set count [expr {[llength [nets_of $below up]] + [llength [nets_of $above {down down4}]]}]
    return [expr {2 * $::margin + max(0, $count - 1) * $::track_pitch + 0.3}]
}

# Rows are placed bottom up with a channel below each and one on top
proc build {ports} {
    set ::half_width 0
    set ::spine {}
    set ::spine_y {}
    array set ::slots {-1 0 1 0}
    set y 0
    set below {}
    set channels {}
    foreach row $::rows {
        # channel space is reserved from the nets of the row above, whose
        # terminals are known only once it is placed
        set above [row_nets $row]
        set y [expr {$y + [channel_height $below $above]}]
        set terminals [place_row $row $y]
        lappend channels [list [expr {$y - [channel_height $below $above]}] $below $terminals]
        set below $terminals
        set y [expr {$y + [row_height $row]}]
    }
    lappend channels [list $y $below {}]

    # sides of the spine fields from the mean position of each net's stubs
    set sum {}
    set count {}
    foreach channel $channels {
        lassign $channel yc below above
        foreach terminal [concat $below $above] {
            lassign $terminal net x
            dict incr count $net
            if {![dict exists $sum $net]} {dict set sum $net 0.0}
            dict set sum $net [expr {[dict get $sum $net] + $x}]
        }
    }
    set ::balance {}
    dict for {net total} $sum {dict set ::balance $net [expr {$total / [dict get $count $net]}]}

    set top 0
    foreach channel $channels {
        lassign $channel yc below above
        set top [expr {max($top, [draw_channel $yc $below $above])}]
    }
    set top [expr {max($top, $y) + 1.0}]
    dict for {net ys} $::spine_y {
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {set y2 $top}
        foreach x [dict get $::spine $net] {
            vline metal4 $x [expr {$y1 - 0.15}] $y2 0.15
        }
        if {$net in $ports} {
            set x [lindex [dict get $::spine $net] end]
            box [grid [expr {$x - 0.15}]]um [grid [expr {$top - 0.6}]]um \
                [grid [expr {$x + 0.15}]]um [grid $top]um
            label $net n metal4
            port make
        }
    }
}

# Nets that a row takes down into the channel below it, known before the
# row is placed
proc row_nets {row} {
    lassign $row kind body
    set nets {}
    if {$kind eq "devices"} {
        foreach item $body {
            lassign $item name model
            switch -glob $model {
                sg13_lv_* {lappend nets [list [lindex $item 6] 0 0 down] [list [lindex $item 8] 0 0 down]}
                rppd      {lappend nets [list [lindex $item 6] 0 0 down]}
                stdcell   {lappend nets [list [lindex $item 3] 0 0 down] [list [lindex $item 6] 0 0 down]}
            }
        }
    } else {
        foreach line $body {
            foreach unit $line {
                lassign $unit name w top bottom
                if {$top ne "dummy"} {lappend nets [list $top 0 0 down4] [list $bottom 0 0 down4]}
                if {$top eq "dummy" && $bottom ne "dummy"} {lappend nets [list $bottom 0 0 down4]}
            }
        }
    }
    return $nets
}

# --------------------------------------------------------------------------
# Expansion of schematic devices
# --------------------------------------------------------------------------

# {name model w l ng d g s b}: total width w split into ng fingers
proc mos {name model w l ng drain gate source body} {
    return [list $name $model [expr {double($w) / $ng}] $l $ng $drain $gate $source $body]
}

# Interleaved units of one device pair, as two rows of a checkerboard
proc pair_rows {name_a name_b model w l units fingers nets_a nets_b} {
    set finger [expr {double($w) / (2 * $units * $fingers)}]
    set lower {}
    set upper {}
    for {set k 0} {$k < 2 * $units} {incr k} {
        set a [list ${name_a}_$k $model $finger $l $fingers {*}$nets_a]
        set b [list ${name_b}_$k $model $finger $l $fingers {*}$nets_b]
        if {$k % 2} {
            lappend lower $b
            lappend upper $a
        } else {
            lappend lower $a
            lappend upper $b
        }
    }
    return [list $lower $upper]
}

# ==========================================================================
# Stage-1 core
# ==========================================================================

# --------------------------------------------------------------------------
# OTA1
# --------------------------------------------------------------------------

# The equaliser is drawn as three fingers, so that o1a and o1b each take two
# of its strips and load the first stage alike.
set ota_nmos [list \
    [mos xota_mda  sg13_lv_nmos 20  0.5 20 xota_da   xota_o1a vss      vss] \
    [mos xota_mka  sg13_lv_nmos 40  0.3 10 outp      xota_vc2 xota_da  vss] \
    [mos xota_mla  sg13_lv_nmos 12  1   2  xota_la   xota_w   vss      vss] \
    [mos xota_mlca sg13_lv_nmos 15  0.3 2  xota_o1a  xota_vc2 xota_la  vss] \
    [mos xota_mxa  sg13_lv_nmos 1.5 0.5 1  xota_dx   xota_o1a vss      vss] \
    [mos xota_mvc  sg13_lv_nmos 0.5 2   1  xota_vc2  xota_vc2 vss      vss] \
    [mos xota_mkx  sg13_lv_nmos 5   0.3 1  xota_y    xota_vc2 xota_dx  vss] \
    [mos xota_me   sg13_lv_nmos 12  0.5 3  xota_o1a  trk      xota_o1b vss] \
    [mos xota_mnwc sg13_lv_nmos 5   0.3 1  xota_w    xota_vc2 xota_lw  vss] \
    [mos xota_mnw  sg13_lv_nmos 4   1   1  xota_lw   xota_w   vss      vss] \
    [mos xota_mxb  sg13_lv_nmos 1.5 0.5 1  xota_dx   xota_o1b vss      vss] \
    [mos xota_mlcb sg13_lv_nmos 15  0.3 2  xota_o1b  xota_vc2 xota_lb  vss] \
    [mos xota_mlb  sg13_lv_nmos 12  1   2  xota_lb   xota_w   vss      vss] \
    [mos xota_mkb  sg13_lv_nmos 40  0.3 10 outn      xota_vc2 xota_db  vss] \
    [mos xota_mdb  sg13_lv_nmos 20  0.5 20 xota_db   xota_o1b vss      vss]]

set ota_pmos [list \
    [mos xota_mpa  sg13_lv_pmos 100 0.7 20 outp      cmc_in   vdd      vdd] \
    [list xota_ra  rppd 1 3 1 xota_o1a xota_za] \
    [mos xota_mpy  sg13_lv_pmos 8   1   1  xota_y    xota_y   vdd      vdd] \
    [mos xota_mb   sg13_lv_pmos 12  2   2  obias     obias    vdd      vdd] \
    [mos xota_mbc  sg13_lv_pmos 6   2   1  xota_vc2  obias    vdd      vdd] \
    [mos xota_mpw  sg13_lv_pmos 8   1   1  xota_w    xota_y   vdd      vdd] \
    [list xota_rb  rppd 1 3 1 xota_o1b xota_zb] \
    [mos xota_mpb  sg13_lv_pmos 100 0.7 20 outn      cmc_in   vdd      vdd]]

set ota_tail [list \
    [mos xota_mt   sg13_lv_pmos 144 2   24 xota_tail obias    vdd      vdd]]

# The input pair is drawn as 12 fingers of 12.5 um each (15 of 10 um in the
# schematic), so that it splits into a checkerboard of six two-finger units
# per device with one common centroid.
set ota_pair [pair_rows xota_m1 xota_m2 sg13_lv_pmos 150 0.3 3 2 \
    {xota_o1a gn xota_tail vdd} {xota_o1b gp xota_tail vdd}]

# Miller capacitors: 2.5 pF each as four 20.4 um units, interleaved
set miller {}
foreach {k side} {0 a 1 b 2 b 3 a 4 a 5 b 6 b 7 a} {
    set bottom [expr {$side eq "a" ? "outp" : "outn"}]
    lappend miller [list xota_c${side}$k 20.4 xota_z$side $bottom]
}

# --------------------------------------------------------------------------
# Sampling and feedback array
# --------------------------------------------------------------------------

# Unit of 20 um, a ring of dummies around four columns and two rows, tied to
# vss at its lower corners. Each Cf takes two diagonal corners, so both Cf
# share the array's centre, and the single Cs halves of one side sit
# point-symmetric to those of the other.
proc array_unit {name top bottom} {return [list $name 20 $top $bottom]}
proc dummy_row {row} {
    set line {}
    for {set column 0} {$column < 6} {incr column} {
        set tie [expr {$row == 0 && $column in {0 5} ? "vss" : "dummy"}]
        lappend line [array_unit dummy_${row}_$column dummy $tie]
    }
    return $line
}

set array [list \
    [dummy_row 0] \
    [list [array_unit dummy_1_0 dummy dummy] \
          [array_unit xcfn_0 gn bfn] [array_unit xcbn gn bbn] \
          [array_unit xcap gp bap]   [array_unit xcfp_0 gp bfp] \
          [array_unit dummy_1_5 dummy dummy]] \
    [list [array_unit dummy_2_0 dummy dummy] \
          [array_unit xcfp_1 gp bfp] [array_unit xcan gn ban] \
          [array_unit xcbp gp bbp]   [array_unit xcfn_1 gn bfn] \
          [array_unit dummy_2_5 dummy dummy]] \
    [dummy_row 3]]

# --------------------------------------------------------------------------
# Common-mode feedback
# --------------------------------------------------------------------------

# The replica sits in the middle, and the inverters that delay the
# output-side phases sit at the row's ends, one chain at each.
set cmfb_devices [list \
    [list xcm_i1 stdcell sg13g2_inv_1 trk      xcm_p1xb vdd vss] \
    [list xcm_i2 stdcell sg13g2_inv_1 xcm_p1xb xcm_p1x  vdd vss] \
    [list xcm_i3 stdcell sg13g2_inv_1 xcm_p1x  xcm_p1xc vdd vss] \
    [mos xcm_n1p sg13_lv_nmos 4  0.3 1 xcm_xp   xcm_p1x  sensep  vss] \
    [mos xcm_p1p sg13_lv_pmos 8  0.3 1 xcm_xp   xcm_p1xc sensep  vdd] \
    [mos xcm_n3p sg13_lv_nmos 4  0.3 1 xcm_xp   xcm_p2x  vcm     vss] \
    [mos xcm_p3p sg13_lv_pmos 8  0.3 1 xcm_xp   xcm_p2xc vcm     vdd] \
    [mos xcm_n2p sg13_lv_nmos 4  0.3 1 xcm_yp   trk      cmc_out vss] \
    [mos xcm_n4p sg13_lv_nmos 4  0.3 1 xcm_yp   hld      cmref   vss] \
    [mos xcm_mr  sg13_lv_pmos 15 0.7 3 cmref    cmref    vdd     vdd] \
    [mos xcm_n4n sg13_lv_nmos 4  0.3 1 xcm_yn   hld      cmref   vss] \
    [mos xcm_n2n sg13_lv_nmos 4  0.3 1 xcm_yn   trk      cmc_out vss] \
    [mos xcm_p3n sg13_lv_pmos 8  0.3 1 xcm_xn   xcm_p2xc vcm     vdd] \
    [mos xcm_n3n sg13_lv_nmos 4  0.3 1 xcm_xn   xcm_p2x  vcm     vss] \
    [mos xcm_p1n sg13_lv_pmos 8  0.3 1 xcm_xn   xcm_p1xc sensen  vdd] \
    [mos xcm_n1n sg13_lv_nmos 4  0.3 1 xcm_xn   xcm_p1x  sensen  vss] \
    [list xcm_i6 stdcell sg13g2_inv_1 xcm_p2x  xcm_p2xc vdd vss] \
    [list xcm_i5 stdcell sg13g2_inv_1 xcm_p2xb xcm_p2x  vdd vss] \
    [list xcm_i4 stdcell sg13g2_inv_1 hld      xcm_p2xb vdd vss]]

set cmfb_caps [list \
    [list xcm_csp 22.4 xcm_yp  xcm_xp] \
    [list xcm_ccp 12.9 cmc_out sensep] \
    [list xcm_cr  25   vdd     cmref] \
    [list xcm_ccn 12.9 cmc_out sensen] \
    [list xcm_csn 22.4 xcm_yn  xcm_xn]]

# --------------------------------------------------------------------------
# Bootstrapped switches
# --------------------------------------------------------------------------

# The switch is drawn from its own schematic, so a change there is drawn
# again without editing this file. Ports map onto the core's nets, inner
# nets take the instance name as a prefix, and wire loads are left out.
proc read_subckt {path name} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set inside 0
    set devices {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $name} {
            set ports [lrange $line 2 end]
            set inside 1
        } elseif {$inside && [lindex $line 0] eq ".ends"} {
            break
        } elseif {$inside} {
            set words {}
            set params {}
            foreach word $line {
                if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                    dict set params $key $value
                } else {
                    lappend words $word
                }
            }
            lappend devices [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $params]
        }
    }
    return [list $ports $devices]
}

proc microns {value} {
    return [expr {[string map {u ""} $value]}]
}

# Returns {transistor items} {capacitor units}
proc switch_items {instance nets} {
    lassign [read_subckt cells/bootstrap_switch.sp bootstrap_switch] ports devices
    set map {}
    foreach port $ports net $nets {dict set map $port $net}
    set items {}
    set caps {}
    foreach device $devices {
        lassign $device name nodes model params
        set mapped {}
        foreach node $nodes {
            lappend mapped [expr {[dict exists $map $node] ? [dict get $map $node] : "${instance}_$node"}]
        }
        if {$model ni {sg13_lv_nmos sg13_lv_pmos cap_cmim}} continue
        set w [microns [dict get $params w]]
        switch $model {
            sg13_lv_nmos - sg13_lv_pmos {
                set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
                lappend items [mos ${instance}_$name $model $w [microns [dict get $params l]] $ng {*}$mapped]
            }
            cap_cmim {
                lappend caps [list ${instance}_$name $w {*}$mapped]
            }
        }
    }
    return [list $items $caps]
}

set switches {
    xsap {inp    bap trk trkb vdd vss}
    xsan {inn    ban trk trkb vdd vss}
    xsbp {inp    bbp trk trkb vdd vss}
    xsbn {inn    bbn trk trkb vdd vss}
    xsfp {inp    bfp trk trkb vdd vss}
    xsfn {inn    bfn trk trkb vdd vss}
    xfbp {sensep bfp hld hldb vdd vss}
    xfbn {sensen bfn hld hldb vdd vss}
}
set short_switch {xsh {outp outn trk trkb vdd vss}}

# --------------------------------------------------------------------------
# Top-plate reset and sub-DAC switches
# --------------------------------------------------------------------------

# The reset switches sit next to the array, to keep the summing nodes short.
set reset [list \
    [mos xrtp sg13_lv_nmos 10 0.13 2 gp rst vrefn vss] \
    [mos xrtn sg13_lv_nmos 10 0.13 2 gn rst vrefn vss]]

set subdac [list \
    [mos xuap sg13_lv_pmos 4 0.13 1 bap gapu vrefp vrefp] \
    [mos xdap sg13_lv_nmos 2 0.13 1 bap gapd vrefn vss] \
    [mos xubp sg13_lv_pmos 4 0.13 1 bbp gbpu vrefp vrefp] \
    [mos xdbp sg13_lv_nmos 2 0.13 1 bbp gbpd vrefn vss] \
    [mos xdbn sg13_lv_nmos 2 0.13 1 bbn gbnd vrefn vss] \
    [mos xubn sg13_lv_pmos 4 0.13 1 bbn gbnu vrefp vrefp] \
    [mos xdan sg13_lv_nmos 2 0.13 1 ban gand vrefn vss] \
    [mos xuan sg13_lv_pmos 4 0.13 1 ban ganu vrefp vrefp]]

# ==========================================================================
# Floorplan
# ==========================================================================

# The p and n switch of a pair share a row in mirror order, and the boost
# capacitors form one group, p on the left and n mirrored on the right
set caps_p {}
set caps_n {}
set pair {}
foreach {instance nets} $switches {
    lassign [switch_items $instance $nets] items caps
    if {$pair eq ""} {
        set pair $items
        lappend caps_p {*}$caps
    } else {
        device_row [concat $pair [lreverse $items]]
        set pair {}
        lappend caps_n {*}$caps
    }
}
cap_group [list [concat [lrange $caps_p 0 1] [lreverse [lrange $caps_n 0 1]]] \
                [concat [lrange $caps_p 2 3] [lreverse [lrange $caps_n 2 3]]]]
device_row $subdac
device_row $cmfb_devices
cap_group  [list $cmfb_caps]

# The output short sits on a row of its own under the Miller capacitors, so
# the output spines stay clear of the switch rows below. Its boost capacitor
# forms a group of its own, which no stub of another group crosses.
lassign [switch_items {*}$short_switch] short_items short_caps
cap_group  [list $short_caps]
device_row $short_items
cap_group  [list [lrange $miller 0 3] [lrange $miller 4 7]]
device_row $ota_nmos
device_row $ota_pmos
device_row $ota_tail
device_row [lindex $ota_pair 0]
device_row [lindex $ota_pair 1]
device_row $reset
cap_group  $array

build {inp inn trk trkb hld hldb rst gapu gapd gbpu gbpd ganu gand gbnu gbnd
       outp outn sensep sensen cmc_out cmc_in obias cmref vcm vrefp vrefn vdd vss}

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

# Magic leaves the implant block of rppd out of its GDS, so its areas are
# written out for layout/extblock.py to add.
select top cell
file mkdir $out
set handle [open $out/mdac1_core.extblock w]
foreach area $extblock {puts $handle [lmap value $area {grid $value}]}
close $handle
gds write $out/mdac1_core.gds
quit -noprompt
