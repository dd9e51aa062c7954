# Livtri comparator core, drawn with Magic's IHP device generators.
#
# Every device sits in a row, bottom-aligned. Gates and resistor tops leave upwards on Metal2,
# drains, sources, resistor bottoms, taps and capacitors downwards. Each channel between two
# rows holds Metal3 tracks, the lower half for the row below and the upper half for the row
# above, so Metal2 stubs never meet. Local Metal4 spines join an internal net's tracks, spines
# right of each comparator carry the ports, and a Metal3 bus below the core the shared nets.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set top [expr {[info exists env(LAYOUT_TOP)] ? $env(LAYOUT_TOP) : "comparators"}]

set pitch 0.6
set gap 0.4
set margin 0.7
set tap_every 14.0

proc um {value} { return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# device cells and their geometry

array set geo {}
set count 0

proc measure {def pins} {
    load $def
    select top cell
    set ::geo($def,box) [box values]
    set found {}
    foreach {pin dir} $pins {
        findlabel $pin
        lassign [box values] x1 y1 x2 y2
        lappend found $pin $x1 $y1 $dir
    }
    set ::geo($def,pins) $found
}

proc generate {device params pins} {
    set key "$device $params"
    if {[info exists ::geo(key,$key)]} { return $::geo(key,$key) }
    load scratch
    box 0 0 0 0
    set name g[incr ::count]
    magic::gencell sg13g2::$device $name {*}$params
    set def [instance list celldef $name]
    measure $def $pins
    set ::geo(key,$key) $def
    return $def
}

proc mos {type w l} {
    generate sg13_lv_$type "w $w l $l nf 1 guard 0 botc 0 viagate 0" {D down G up S down}
}

proc rppd {w l} {
    generate rppd "w $w l $l guard 0 bar 0" {R1 up R2 down}
}

# substrate and well ties, one Metal2 pad each
proc tap {kind} {
    set def ${kind}tap_unit
    if {[info exists ::geo($def,box)]} { return $def }
    load $def
    if {$kind eq "p"} {
        rect psubdiff -0.3 -0.3 0.3 0.3
        rect metal1 -0.2 -0.2 0.2 0.8
        rect psubdiffcont -0.08 -0.08 0.08 0.08
        set ::geo($def,box) {-0.3 -0.3 0.3 0.8}
    } else {
        rect nwell -0.8 -0.6 0.8 1.1
        rect nsubdiff -0.5 -0.3 0.5 0.3
        rect metal1 -0.2 -0.2 0.2 0.8
        rect nsubdiffcont -0.08 -0.08 0.08 0.08
        set ::geo($def,box) {-0.8 -0.6 0.8 1.1}
    }
    rect metal2 -0.15 0.4 0.15 0.8
    rect via1 -0.1 0.5 0.1 0.7
    set ::geo($def,pins) {T 0 0.6 down}
    return $def
}

# MIM capacitor with both plates brought down to Metal2 pads below it
proc mim {w l} {
    set def mim_[string map {. p} $w]x[string map {. p} $l]
    if {[info exists ::geo($def,box)]} { return $def }
    load $def
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim mim w $w l $l
    select cell mim
    lassign [box values] x1 y1 x2 y2
    set bx [expr {$x1 + 0.7}]
    set by [expr {$y1 - 1.2}]
    rect metal5 [expr {$bx - 0.5}] [expr {$by - 0.4}] [expr {$bx + 0.5}] [expr {$y1 + 0.2}]
    via_stack $bx $by 5
    set tx [expr {$x2 - 1.62}]
    set ty [expr {$y1 - 1.4}]
    rect metal6 [expr {$tx - 0.82}] [expr {$ty - 0.73}] [expr {$tx + 0.82}] [expr {($y1 + $y2) / 2}]
    rect metal5 [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
    rect via5 [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
    via_stack $tx $ty 5
    set ::geo($def,box) [list $x1 [expr {$ty - 0.8}] $x2 $y2]
    set ::geo($def,pins) [list B $bx $by down T $tx $ty down]
    return $def
}

# vias from Metal2 up to the given metal, stacked on one spot
proc via_stack {x y upto} {
    for {set level 2} {$level <= $upto} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level 2} {$level < $upto} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# rows

# item: {def {pin net ...}}
proc n {w l d g s} { list [mos nmos $w $l] [list D $d G $g S $s] }
proc p {w l d g s} { list [mos pmos $w $l] [list D $d G $g S $s] }
proc r {w l a b} { list [rppd $w $l] [list R1 $a R2 $b] }
proc c {w l t b} { list [mim $w $l] [list T $t B $b] }

# A resistor split into segments in series, from a to b, one item a segment. Segments are whole
# microns long, because Magic's extraction drops the fraction of a micron from each one.
proc chain {w l segments a b name} {
    set items {}
    set base [expr {int($l) / $segments}]
    set longer [expr {int($l) - $base * $segments}]
    for {set k 0} {$k < $segments} {incr k} {
        set from [expr {$k == 0 ? $a : "${name}_$k"}]
        set to [expr {$k == $segments - 1 ? $b : "${name}_[expr {$k + 1}]"}]
        set length [expr {$base + ($k < $longer ? 1 : 0)}]
        if {$k % 2 == 0} {
            lappend items [r $w $length $from $to]
        } else {
            lappend items [r $w $length $to $from]
        }
    }
    return $items
}

proc interleave {first second} {
    set items {}
    foreach a $first b $second {
        if {$a ne ""} { lappend items $a }
        if {$b ne ""} { lappend items $b }
    }
    return $items
}

# Places a row's items from x = 0 with ties every tap_every um and at both ends. An item
# {anchor NAME} marks the middle of the gap before the next item and moves it, and everything
# placed before it, on to the furthest place any row reached on the first pass. {tap} puts a tie there. Returns
# {width height placed reached}, placed holding {def x pins} with x of the origin.
proc place_row {kind items anchors} {
    set x 0.0
    set last_gap 0.0
    set placed {}
    set reached {}
    set height 0.0
    set tie [expr {$kind eq "nmos" ? [tap p] : $kind eq "pmos" ? [tap n] : ""}]
    set tie_net [expr {$kind eq "pmos" ? "vdda" : "vssa"}]
    set last -100.0
    set all $items
    if {$tie ne ""} { set all [list [list $tie [list T $tie_net]] {*}$items [list $tie [list T $tie_net]]] }
    foreach item $all {
        lassign $item def nets
        if {$def eq "anchor"} {
            set middle [expr {$x - $last_gap / 2}]
            if {[dict exists $anchors $nets]} {
                set shift [expr {round(max(0.0, [dict get $anchors $nets] - $middle) / 0.01) * 0.01}]
                set placed [lmap entry $placed { shift_entry $entry $shift }]
                set middle [expr {$middle + $shift}]
                set last [expr {$last + $shift}]
            }
            set x [expr {$middle + $last_gap / 2}]
            dict set reached $nets $middle
            continue
        }
        if {$def eq "tap"} {
            lassign [place_one [list $tie [list T $tie_net]] $x] x h entry
            lappend placed $entry
            set last $x
            continue
        }
        if {$tie ne "" && $def ne $tie && $x - $last > $::tap_every} {
            lassign [place_one [list $tie [list T $tie_net]] $x] x h entry
            lappend placed $entry
            set last $x
        }
        lassign [place_one $item $x] next h entry
        if {$def eq $tie} { set last $next }
        set last_gap [expr {[string match rppd* $def] ? 1.0 : $::gap}]
        lappend placed $entry
        set x $next
        set height [expr {max($height, $h)}]
    }
    return [list [expr {$x - $::gap}] $height $placed $reached]
}

proc shift_entry {entry shift} {
    lassign $entry def ox oy pins
    set moved {}
    foreach {net px py dir pin} $pins { lappend moved $net [expr {$px + $shift}] $py $dir $pin }
    list $def [expr {$ox + $shift}] $oy $moved
}

proc place_one {item x} {
    lassign $item def nets
    lassign $::geo($def,box) x1 y1 x2 y2
    set ox [expr {round(($x - $x1) / 0.01) * 0.01}]
    set pins {}
    foreach {pin px py dir} $::geo($def,pins) {
        lappend pins [dict get $nets $pin] [expr {$ox + $px}] [expr {$py - $y1}] $dir $pin
    }
    set gap [expr {[string match rppd* $def] ? 1.0 : $::gap}]
    return [list [expr {$x + $x2 - $x1 + $gap}] [expr {$y2 - $y1}] [list $def $ox [expr {-$y1}] $pins]]
}

# tracks by the left-edge rule: nets whose spans do not overlap share a track
proc pack {spans} {
    set ends {}
    set assigned {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set slot -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.4 < $low} { set slot $k; break }
        }
        if {$slot < 0} { set slot [llength $ends]; lappend ends $high } else { lset ends $slot $high }
        lappend assigned $net $slot
    }
    return [list [llength $ends] $assigned]
}

proc channel_range {channels net} {
    set used [dict get $channels $net]
    list [tcl::mathfunc::min {*}$used] [tcl::mathfunc::max {*}$used]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    expr {([lindex $sorted [expr {($count - 1) / 2}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}
}

proc column_free {x low high columns obstacles {clearance 1}} {
    foreach used $columns {
        lassign $used other_low other_high other_x
        if {$other_low <= $high && $low <= $other_high && abs($other_x - $x) < $clearance * $::pitch - 0.01} { return 0 }
    }
    foreach obstacle $obstacles {
        lassign $obstacle row ox
        if {$low <= $row && $row < $high && abs($ox - $x) < 0.65} { return 0 }
    }
    return 1
}

# Draws one block of rows at x0, y0. rows: list of {kind items}. spined: nets that get a spine
# right of the block (ports and shared nets). Every other net that lands on more than one track
# is strapped by a local Metal4 spine near the median of its terminals. The nets in bundle get
# their spines first, and in every channel half they take adjacent tracks in the order given,
# between a vssa and a vdda shield, so that both sides of a pair see the same neighbours.
# When the rows mark an axis anchor, the spines of the centered nets sit on it and those of each
# mirror pair either side of it, and no other spine comes near them.
# The shielded pair (a top-plate pair) takes adjacent tracks of the same span between two vssa
# shield tracks, and adjacent spines of the same extent between two shield spines, shield_low and
# shield_high, which the caller ties to vssa. Every other spine keeps at least one shield away.
# Returns {width spines height}, spines a dict net -> {x ylow yhigh} of the spines right of the block.
proc draw_block {x0 y0 rows spined {bundle {}} {mirror {}} {centered {}} {shielded {}}} {
    set anchors {}
    foreach pass {1 2} {
        set placed_rows {}
        set width 0.0
        set found {}
        foreach row $rows {
            lassign $row kind items
            lassign [place_row $kind $items $anchors] w h placed reached
            lappend placed_rows [list $kind $h $placed]
            set width [expr {max($width, $w)}]
            dict for {name x} $reached {
                if {![dict exists $found $name] || [dict get $found $name] < $x} { dict set found $name $x }
            }
        }
        set anchors $found
    }
    set count [llength $placed_rows]
    load $::top
    set track {}

    # terminals by channel: channel k lies below row k
    set spans {}
    for {set k 0} {$k <= $count} {incr k} {
        foreach half {0 1} { dict set spans $k $half {} }
    }
    set obstacles {}
    for {set k 0} {$k < $count} {incr k} {
        foreach entry [lindex $placed_rows $k 2] {
            foreach {net px py dir pin} [lindex $entry 3] {
                set channel [expr {$dir eq "up" ? $k + 1 : $k}]
                set half [expr {$dir eq "up" ? 0 : 1}]
                set terms [dict get $spans $channel $half]
                dict lappend terms $net $px
                dict set spans $channel $half $terms
                # the via stacks of a capacitor carry Metal4
                if {[string match mim_* [lindex $entry 0]]} { lappend obstacles [list $k [expr {$x0 + $px}]] }
            }
        }
    }

    # channels and terminal places of every net
    set segments {}
    set channels {}
    set places {}
    dict for {channel halves} $spans {
        dict for {half terms} $halves {
            dict for {net xs} $terms {
                dict incr segments $net
                dict lappend channels $net $channel
                dict lappend places $net {*}$xs
            }
        }
    }

    # spines right of the block
    set spine_nets $spined
    # nbias is a slow diode-connected node, so its spine sits between the supplies, away from clocks
    set quiet [lmap net {vdda nbias vssa} { expr {$net in $spine_nets ? $net : [continue]} }]
    set shields [expr {[llength $shielded] > 0 ? [list shield_low {*}$shielded shield_high] : {}}]
    set spine_nets [list {*}$quiet {*}$shields {*}[lmap net $spine_nets { expr {$net in $quiet || $net in $shielded ? [continue] : $net} }]]
    set spine_x {}
    set k 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {$x0 + $width + 1.0 + $k * $::pitch}]
        incr k
    }

    # local spines, on a column grid inside the block
    set local {}
    foreach net [list {*}$bundle {*}[lsort [dict keys $segments]]] {
        if {$net in $spined || $net in $local || ![dict exists $segments $net] || [dict get $segments $net] < 2} { continue }
        lappend local $net
    }
    set axis [expr {[dict exists $anchors axis] ? $x0 + [dict get $anchors axis] : ""}]
    set columns {}
    set window -1.0
    set group {}
    if {$axis ne ""} {
        foreach net $centered {
            if {$net ni $local} { continue }
            lassign [channel_range $channels $net] low high
            lappend columns [list $low $high $axis]
            lappend group $low $high
            dict set spine_x $net $axis
            set window [expr {max($window, 0.0)}]
        }
        foreach {left right} $mirror {
            if {$left ni $local || $right ni $local} { continue }
            lassign [channel_range $channels $left] low high
            lassign [channel_range $channels $right] other_low other_high
            set low [expr {min($low, $other_low)}]
            set high [expr {max($high, $other_high)}]
            set home [expr {max(1, round(abs([median [dict get $places $left]] + $x0 - $axis) / $::pitch))}]
            for {set step 0} {$step < 400} {incr step} {
                set k [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
                if {$k < 2} { continue }
                set offset [expr {$k * $::pitch}]
                if {[column_free [expr {$axis - $offset}] $low $high $columns $obstacles 2] &&
                    [column_free [expr {$axis + $offset}] $low $high $columns $obstacles 2]} { break }
            }
            if {[median [dict get $places $left]] + $x0 > $axis} { lassign [list $left $right] right left }
            lappend columns [list $low $high [expr {$axis - $offset}]] [list $low $high [expr {$axis + $offset}]]
            lappend group $low $high
            dict set spine_x $left [expr {$axis - $offset}]
            dict set spine_x $right [expr {$axis + $offset}]
            set window [expr {max($window, $offset)}]
        }
    }
    foreach net $local {
        if {[dict exists $spine_x $net]} { continue }
        lassign [channel_range $channels $net] low high
        set home [expr {round([median [dict get $places $net]] / $::pitch)}]
        for {set step 0} {$step < 400} {incr step} {
            set column [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            set x [expr {$x0 + $column * $::pitch}]
            if {$x < $x0 || $x > $x0 + $width} { continue }
            if {$window >= 0 && abs($x - $axis) < $window + 1.5 * $::pitch &&
                [tcl::mathfunc::min {*}$group] <= $high && $low <= [tcl::mathfunc::max {*}$group]} { continue }
            if {[column_free $x $low $high $columns $obstacles]} { break }
        }
        lappend columns [list $low $high $x]
        dict set spine_x $net $x
    }

    # tracks and row heights
    set y $y0
    set track_y {}
    set bundle_y {}
    set row_y {}
    for {set k 0} {$k <= $count} {incr k} {
        set y [expr {$y + $::margin}]
        foreach half {0 1} {
            set list {}
            dict for {net xs} [dict get $spans $k $half] {
                set low [expr {$x0 + [tcl::mathfunc::min {*}$xs] - 0.15}]
                set high [expr {$x0 + [tcl::mathfunc::max {*}$xs] + 0.15}]
                if {[dict exists $spine_x $net]} {
                    set low [expr {min($low, [dict get $spine_x $net] - 0.15)}]
                    set high [expr {max($high, [dict get $spine_x $net] + 0.15)}]
                }
                if {$high - $low < 0.8} { set high [expr {$low + 0.8}] }
                if {$axis ne "" && $net in $centered} {
                    lassign [list [expr {min($low, 2 * $axis - $high)}] [expr {max($high, 2 * $axis - $low)}]] low high
                }
                lappend list [list $net $low $high]
            }
            # both sides of a mirror pair get the same span, reflected
            foreach {left right} [expr {$axis eq "" ? {} : $mirror}] {
                set at [lsearch -index 0 $list $left]
                set other [lsearch -index 0 $list $right]
                if {$at < 0 || $other < 0} { continue }
                lassign [lindex $list $at] _ low high
                lassign [lindex $list $other] _ other_low other_high
                set low [expr {min($low, 2 * $axis - $other_high)}]
                set high [expr {max($high, 2 * $axis - $other_low)}]
                lset list $at [list $left $low $high]
                lset list $other [list $right [expr {2 * $axis - $high}] [expr {2 * $axis - $low}]]
            }
            # the shielded pair on top of the channel half, both shields tied to vssa at their spines
            set order {}
            set plates [lmap span $list { expr {[lindex $span 0] in $shielded ? $span : [continue]} }]
            if {[llength $plates] == 2} {
                set low [tcl::mathfunc::min {*}[lmap span $plates { lindex $span 1 }]]
                set high [tcl::mathfunc::max {*}[lmap span $plates { lindex $span 2 }]]
                set list [lmap span $list { expr {[lindex $span 0] in $shielded ? [list [lindex $span 0] $low $high] : $span} }]
                set reach [expr {[dict get $spine_x shield_high] + 0.15}]
                lappend list [list shield_low $low $reach] [list shield_high $low $reach]
                set order [list shield_low {*}$shielded shield_high]
            }
            set bundled [lmap span $list { expr {[lindex $span 0] in $bundle ? $span : [continue]} }]
            if {[llength $bundled] > 0} {
                set low [tcl::mathfunc::min {*}[lmap span $bundled { lindex $span 1 }]]
                set high [tcl::mathfunc::max {*}[lmap span $bundled { lindex $span 2 }]]
                foreach shield {vssa vdda} {
                    set at [lsearch -index 0 $list $shield]
                    if {$at >= 0} {
                        lassign [lindex $list $at] _ other_low other_high
                        lset list $at [list $shield [expr {min($low, $other_low)}] [expr {max($high, $other_high)}]]
                    } else {
                        lappend list [list $shield $low [expr {max($high, [dict get $spine_x $shield] + 0.15)}]]
                    }
                }
                lappend order vssa {*}[lmap net $bundle { expr {[lsearch -index 0 $bundled $net] >= 0 ? $net : [continue]} }] vdda
            }
            lassign [pack [lmap span $list { expr {[lindex $span 0] in $order ? [continue] : $span} }]] tracks assigned
            foreach net $order {
                dict set assigned $net $tracks
                incr tracks
            }
            foreach span $list {
                lassign $span net low high
                set ty [expr {$y + [dict get $assigned $net] * $::pitch + 0.1}]
                dict lappend track_y $net $ty
                if {$net in $bundle || $net in $shielded} { dict lappend bundle_y "$k $half" $ty }
                rect metal3 $low [expr {$ty - 0.1}] $high [expr {$ty + 0.1}]
                if {[dict exists $spine_x $net]} {
                    set sx [dict get $spine_x $net]
                    rect via3 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
                }
                dict set track $k $half $net $ty
            }
            set y [expr {$y + $tracks * $::pitch}]
        }
        set y [expr {$y + $::margin - $::pitch + 0.2}]
        if {$k < $count} {
            lappend row_y $y
            set y [expr {$y + [lindex $placed_rows $k 1]}]
        }
    }

    # devices, wells and stubs
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $placed_rows $k] kind h placed
        set ry [lindex $row_y $k]
        load $::top
        if {$kind eq "pmos"} {
            rect nwell [expr {$x0 - 0.3}] [expr {$ry - 0.3}] [expr {$x0 + $width + 0.3}] [expr {$ry + $h + 0.3}]
        }
        foreach entry $placed {
            lassign $entry def ox oy pins
            box [um [expr {$x0 + $ox}]] [um [expr {$ry + $oy}]] [um [expr {$x0 + $ox}]] [um [expr {$ry + $oy}]]
            getcell $def child 0 0
            foreach {net px py dir pin} $pins {
                set channel [expr {$dir eq "up" ? $k + 1 : $k}]
                set half [expr {$dir eq "up" ? 0 : 1}]
                set ty [dict get $track $channel $half $net]
                set x [expr {$x0 + $px}]
                set y [expr {$ry + $py}]
                # the generator's Via1 on a gate sits too close to the contacts of a narrow device,
                # so the gate is lifted on Metal1 first, and narrow contacts get Metal1 for area
                if {$pin eq "G"} {
                    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.65}]
                    rect via1 [expr {$x - 0.1}] [expr {$y + 0.35}] [expr {$x + 0.1}] [expr {$y + 0.55}]
                    set y [expr {$y + 0.3}]
                } elseif {$pin in {D S}} {
                    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] $y
                }
                # A stub of the bundle or of the shielded pair runs across its whole group, so that the
                # nets of a pair cross the same tracks and carry the same stub length whatever their place.
                set reach $ty
                if {$net in $bundle || $net in $shielded} {
                    set reach [expr {$half == 0 ? [tcl::mathfunc::max {*}[dict get $bundle_y "$channel $half"]] : [tcl::mathfunc::min {*}[dict get $bundle_y "$channel $half"]]}]
                }
                rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty - 0.15, $reach - 0.15)}] [expr {$x + 0.1}] [expr {max($y, $ty + 0.15, $reach + 0.15)}]
                rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            }
        }
    }

    # spines
    set spines {}
    foreach net [list {*}$spine_nets {*}$local] {
        set sx [dict get $spine_x $net]
        set ys [expr {[dict exists $track_y $net] ? [dict get $track_y $net] : [list $y0]}]
        set at [lsearch $mirror $net]
        if {$at >= 0 && [dict exists $track_y [lindex $mirror [expr {$at ^ 1}]]]} {
            lappend ys {*}[dict get $track_y [lindex $mirror [expr {$at ^ 1}]]]
        }
        # the shielded pair and both shields end on the upper shield track
        if {$net in $shields} {
            set ys [concat {*}[lmap other $shields { dict get $track_y $other }]]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $local} {
            spine $sx $low $high
        } else {
            dict set spines $net [list $sx $low $high]
        }
    }
    return [list [expr {$width + 1.0 + [llength $spine_nets] * $::pitch}] $spines [expr {$y - $y0}]]
}

# leaf cells: each returns rows {kind items}, nets named as in the flattened schematic

# rows: the loads, the pair row (capacitors either side of the pair, then the tail) and the header
proc preamp {net} {
    set pair {}
    foreach side {a b b a b a a b} k {0 1 2 3 4 5 6 7} {
        set out [expr {$side eq "a" ? [$net pn] : [$net pp]}]
        set in [expr {$side eq "a" ? [$net inp] : [$net inn]}]
        # the right half is flipped, drain on the right
        lappend pair [expr {$k < 4 ? [n 5 0.5 $out $in [$net pre_tail]] : [n 5 0.5 [$net pre_tail] $in $out]}]
    }
    set dummy [n 5 0.5 vssa vssa vssa]
    set tail {}
    for {set k 0} {$k < 4} {incr k} { lappend tail [n 4 1 [$net pre_tail] [$net nbias] vssa] }
    # segments folded so that both outputs end in the middle of the row and pre_load at its ends
    set first [chain 1 138 6 [$net pre_load] [$net pn] [$net pre_r1]]
    set second [chain 1 138 6 [$net pre_load] [$net pp] [$net pre_r2]]
    set loads [interleave [lmap k {0 1 2 5 4 3} { lindex $first $k }] [lmap k {3 4 5 2 1 0} { lindex $second $k }]]
    return [list [list {*}[lrange $loads 0 5] {anchor axis} {*}[lrange $loads 6 end]] \
        [list [c 3.6 3.6 [$net pn] vssa] $dummy {*}[lrange $pair 0 3] {anchor axis} {*}[lrange $pair 4 end] $dummy [c 3.6 3.6 [$net pp] vssa]] \
        $tail \
        [p 4 0.2 [$net pre_load] [$net pd] vdda]]
}

# Rows: NMOS and PMOS, each a mirror image about the axis with the sides swapped (sb for rb, xp
# for xn, pp for pn), so every wire on one side has its twin on the other. The right half is
# flipped, and the tail device is split in two for the same reason.
proc strongarm {net} {
    set nmos [list \
        [n 1 0.13 [$net sb] [$net rb] [$net sa_xp]] \
        [n 1.5 0.15 [$net sa_xp] [$net pp] [$net sa_tl]] \
        [n 1.5 0.15 [$net sa_xn] [$net pn] [$net sa_tl]] \
        [n 1 0.13 [$net sa_tl] [$net lclk] vssa] \
        {anchor axis} \
        [n 1 0.13 vssa [$net lclk] [$net sa_tl]] \
        [n 1.5 0.15 [$net sa_tl] [$net pp] [$net sa_xp]] \
        [n 1.5 0.15 [$net sa_tl] [$net pn] [$net sa_xn]] \
        [n 1 0.13 [$net sa_xn] [$net sb] [$net rb]]]
    set pmos [list \
        [p 0.5 0.13 [$net sa_xp] [$net lclk] vdda] \
        [p 0.5 0.13 [$net sb] [$net lclk] vdda] \
        [p 1 0.13 [$net sb] [$net rb] vdda] \
        {anchor axis} \
        [p 1 0.13 vdda [$net sb] [$net rb]] \
        [p 0.5 0.13 vdda [$net lclk] [$net rb]] \
        [p 0.5 0.13 vdda [$net lclk] [$net sa_xn]]]
    return [list $nmos $pmos]
}

# The input inverters sit either side of the StrongARM, and the NOR latch is split so that the
# half driven by s sits beside the sb inverter and the half driven by r beside the rb one. Only q
# and qb cross the StrongARM, and they settle after the decision.
# Returns {left_n sb_n rb_n right_n left_p sb_p rb_p right_p}.
proc sr_latch {net} {
    set left_n [list \
        [n 0.5 0.13 [$net sr_dummy] [$net sr_q] vssa] \
        [n 0.4 0.13 [$net sr_qb] [$net sr_q] vssa] \
        [n 0.4 0.13 [$net sr_qb] [$net sr_s] vssa]]
    set right_n [list \
        [n 0.4 0.13 vssa [$net sr_r] [$net sr_q]] \
        [n 0.4 0.13 vssa [$net sr_qb] [$net sr_q]] \
        [n 0.4 0.13 [$net sr_q] [$net pd] vssa] \
        [n 0.5 0.13 [$net out] [$net sr_qb] vssa]]
    set left_p [list \
        [p 1 0.13 [$net sr_dummy] [$net sr_q] vdda] \
        [p 1 0.13 [$net sr_qb] [$net sr_q] [$net sr_m2]] \
        [p 1 0.13 [$net sr_m2] [$net sr_s] vdda]]
    set right_p [list \
        [p 1 0.13 [$net sr_m0] [$net sr_r] [$net sr_m1]] \
        [p 1 0.13 [$net sr_m1] [$net sr_qb] [$net sr_q]] \
        [p 1 0.13 [$net sr_m0] [$net pd] vdda] \
        [p 1 0.13 [$net out] [$net sr_qb] vdda]]
    return [list \
        $left_n [n 0.4 0.13 [$net sr_s] [$net sb] vssa] [n 0.4 0.13 vssa [$net rb] [$net sr_r]] $right_n \
        $left_p [p 0.8 0.13 [$net sr_s] [$net sb] vdda] [p 0.8 0.13 vdda [$net rb] [$net sr_r]] $right_p]
}

proc comp_clkbuf {net} {
    set nmos [list \
        [n 0.3 0.13 [$net clk_n1] [$net clk] vssa] \
        [n 0.3 0.13 [$net clk_n1] [$net pd] vssa] \
        [n 0.3 0.13 [$net clk_n2] [$net clk_n1] vssa] \
        [n 1 0.13 [$net lclk] [$net clk_n2] vssa]]
    set pmos [list \
        [p 1 0.13 [$net clk_n1] [$net clk] [$net clk_m1]] \
        [p 1 0.13 [$net clk_m1] [$net pd] vdda] \
        [p 0.6 0.13 [$net clk_n2] [$net clk_n1] vdda] \
        [p 2 0.13 [$net lclk] [$net clk_n2] vdda]]
    return [list $nmos $pmos]
}

# Trim DAC, drawn from cells/trim_dac.sch: a binary array of w=1 l=2 unit mirrors and w=1 l=0.5
# cascodes, each path with three 0.5/0.13 switches (to pp, to pn, to the dump node) driven by NOR
# gates, the replica stack at four units and a 0.5 um rppd reference (R1 947 um, R2 2706 um).
# Sizes live here only, so a change of the cell is a change of this procedure.
# Returns {reference_low reference_high bias mirrors cascodes logic_n logic_p bias_p switches}.
proc trim_dac {net} {
    set weights {0 1 1 2 2 4 3 8}
    set t [list [$net t0] [$net t1] [$net t2] [$net t3] [$net t4]]
    set t4 [lindex $t 4]
    set t4b [$net trim_t4b]

    # inverters, NOR gates and the power-down devices
    set logic_n [list [n 0.3 0.13 $t4b $t4 vssa] [n 0.3 0.13 [$net trim_pdb] [$net pd] vssa]]
    set logic_p [list [p 0.6 0.13 $t4b $t4 vdda] [p 0.6 0.13 [$net trim_pdb] [$net pd] vdda]]
    foreach bit {0 1 2 3} {
        set in [lindex $t $bit]
        set inb [$net trim_t${bit}b]
        lappend logic_n [n 0.3 0.13 $inb $in vssa]
        lappend logic_p [p 0.6 0.13 $inb $in vdda]
        foreach gate {p n d} first [list $t4b $t4 [$net trim_gp$bit]] second [list $inb $in [$net trim_gn$bit]] {
            set out [$net trim_g$gate$bit]
            set middle [$net trim_g$gate${bit}m]
            lappend logic_n [n 0.3 0.13 $out $first vssa] [n 0.3 0.13 $out $second vssa]
            lappend logic_p [p 0.3 0.3 $middle $first vdda] [p 0.3 0.3 $out $second $middle]
        }
    }
    lappend logic_n [n 1 0.13 [$net trim_x] [$net trim_pdb] [$net trim_r]] \
        [n 1 0.13 [$net trim_pb] [$net trim_pdb] [$net trim_ub]]
    lappend logic_p [p 0.3 0.3 [$net trim_pb] [$net trim_pdb] vdda]

    # replica PMOS and the dump header
    set dummy_p [p 1 2 vdda vdda vdda]
    set bias_p [list $dummy_p]
    foreach kind {1 2 2 1 1 2 2 1} {
        lappend bias_p [p 1 2 [$net [expr {$kind == 1 ? "trim_pb" : "trim_y"}]] [$net trim_pb] vdda]
    }
    lappend bias_p $dummy_p [p 2 0.5 [$net trim_dump] [$net pd] vdda]

    # unit mirrors and cascodes, binary weights spread over the row, dummies at both ends
    set dummy_l2 [n 1 2 vssa vssa vssa]
    set dummy_l05 [n 1 0.5 vssa vssa vssa]
    set replica [n 1 0.5 [$net trim_y] [$net trim_y] [$net trim_z]]
    set mirrors [list $dummy_l2]
    set cascodes [list $dummy_l05 $replica $replica]
    foreach bit {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3} {
        lappend mirrors [n 1 2 [$net trim_u$bit] [$net trim_x] vssa]
        lappend cascodes [n 1 0.5 [$net trim_k$bit] [$net trim_y] [$net trim_u$bit]]
    }
    lappend mirrors [n 1 2 [$net trim_ux] [$net trim_x] vssa] $dummy_l2
    lappend cascodes [n 1 0.5 [$net trim_kx] [$net trim_y] [$net trim_ux]] $replica $replica $dummy_l05

    # dump switches at the end of the cascode row
    lappend cascodes [n 0.5 0.13 [$net trim_dump] $t4 [$net trim_kx]]
    foreach {bit count} $weights {
        for {set k 0} {$k < $count} {incr k} {
            lappend cascodes [n 0.5 0.13 [$net trim_dump] [$net trim_gd$bit] [$net trim_k$bit]]
        }
    }

    # diode, replica and cascode-bias mirrors
    set bias [list $dummy_l2]
    foreach kind {z z u u x x x x x x x x x u u z z} {
        lappend bias [switch $kind {
            x { n 1 2 [$net trim_x] [$net trim_x] vssa }
            u { n 1 2 [$net trim_ub] [$net trim_x] vssa }
            z { n 1 2 [$net trim_z] [$net trim_z] vssa }
        }]
    }
    lappend bias $dummy_l2

    # Steering switches, pn left of the pair and pp right of it, as mirror images: every output
    # carries sixteen off or on drains of the same size whatever the code. The pp side of the
    # extra unit is the off dummy.
    set to_pn [list [n 0.5 0.13 [$net pn] $t4b [$net trim_kx]]]
    set to_pp {}
    foreach {bit count} $weights {
        for {set k 0} {$k < $count} {incr k} {
            lappend to_pn [n 0.5 0.13 [$net pn] [$net trim_gn$bit] [$net trim_k$bit]]
            set to_pp [linsert $to_pp 0 [n 0.5 0.13 [$net trim_k$bit] [$net trim_gp$bit] [$net pp]]]
        }
    }
    lappend to_pp [n 0.5 0.13 vssa vssa [$net pp]]

    # R1 and the first part of R2 in the lower row, the rest of R2 in the upper one
    set r1 [chain 0.5 947 27 vref [$net trim_r] [$net trim_r1]]
    set r2 [chain 0.5 2706 79 vssa [$net trim_x] [$net trim_r2]]
    return [list [list {*}$r1 {*}[lrange $r2 0 25]] [lrange $r2 26 end] \
        $bias $mirrors $cascodes $logic_n $logic_p $bias_p [list $to_pn $to_pp]]
}

# One comparator: nets outside its ports take the prefix. The trim DAC fills the bottom rows, the
# loads, pair and latches the top ones, so the latch nets stay within the top two rows and pp, pn
# within the pair row and the one above it.
proc comparator_rows {prefix ports} {
    set ::portmap $ports
    set ::prefix $prefix
    proc ::net {name} {
        if {[dict exists $::portmap $name]} { return [dict get $::portmap $name] }
        if {$name in {vdda vssa nbias pd vref clk}} { return $name }
        return ${::prefix}_$name
    }
    lassign [preamp net] loads pair tail header
    lassign [strongarm net] sa_n sa_p
    lassign [sr_latch net] sr_left_n sr_sn sr_rn sr_right_n sr_left_p sr_sp sr_rp sr_right_p
    lassign [comp_clkbuf net] clk_n clk_p
    lassign [trim_dac net] reference_low reference_high bias mirrors cascodes logic_n logic_p bias_p switches
    return [list \
        [list other $reference_low] \
        [list other $reference_high] \
        [list nmos $bias] \
        [list nmos $mirrors] \
        [list nmos $cascodes] \
        [list nmos $logic_n] \
        [list pmos $logic_p] \
        [list pmos $bias_p] \
        [list other $loads] \
        [list nmos [list {*}[lindex $switches 0] {*}$pair {*}[lindex $switches 1] {*}$tail]] \
        [list nmos [list {*}$clk_n {*}$sr_left_n tap $sr_sn {*}$sa_n $sr_rn tap {*}$sr_right_n]] \
        [list pmos [list {*}$clk_p {*}$sr_left_p tap $sr_sp {*}$sa_p $sr_rp tap {*}$sr_right_p $header]]]
}

# latch and preamp outputs, shielded in mirror order
proc bundle_nets {} {
    lmap name {sr_s sb sa_xp pp pn sa_xn rb sr_r} { net $name }
}

proc mirror_nets {} {
    lmap name {sb rb sa_xp sa_xn pp pn sr_s sr_r} { net $name }
}

proc preamp_rows {} {
    set ::portmap {}
    proc ::net {name} {
        return [string map {pn outn pp outp pre_ ""} $name]
    }
    lassign [preamp net] loads pair tail header
    return [list [list other $loads] [list nmos [list {*}$pair {*}$tail]] [list pmos [list $header]]]
}

# spines, bus and pins

proc spine {x low high} {
    rect metal4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

random seed 1
load $top

if {$top eq "preamp"} {
    set ports {inp inn outp outn nbias pd vdda vssa}
    lassign [draw_block 0 0 [preamp_rows] $ports] width spines
    set bottom -1.0
    foreach net $ports {
        lassign [dict get $spines $net] x low high
        spine $x $bottom $high
        pin $net metal4 [expr {$x - 0.1}] [expr {$bottom - 0.15}] [expr {$x + 0.1}] [expr {$bottom + 0.25}] [expr {[lsearch $ports $net] + 1}]
    }
} else {
    set ports {tmp tmn thp thn tlp tln clk trim_hi4 trim_hi3 trim_hi2 trim_hi1 trim_hi0
        trim_mid4 trim_mid3 trim_mid2 trim_mid1 trim_mid0 trim_lo4 trim_lo3 trim_lo2 trim_lo1 trim_lo0
        c_hi c_mid c_lo nbias pd vref vdda vssa}
    set shared {clk nbias pd vref vdda vssa}
    # bus order from the bottom: nbias shielded by the supplies from the clock
    set bus_order {vref vssa nbias vdda pd clk}
    set bus_y {}
    set k 0
    foreach net $bus_order {
        dict set bus_y $net [expr {-1.0 - $k * $pitch}]
        incr k
    }
    set bottom [expr {-1.0 - $k * $pitch - 0.4}]
    set x0 0.0
    set left {}
    foreach {name plus minus} {hi thn thp mid tmn tmp lo tln tlp} {
        set map [dict create inp $plus inn $minus out c_$name]
        foreach bit {4 3 2 1 0} { dict set map t$bit trim_$name$bit }
        set local [list $plus $minus c_$name {*}[lmap bit {4 3 2 1 0} {set _ trim_$name$bit}]]
        set rows [comparator_rows $name $map]
        lassign [draw_block $x0 0 $rows [list {*}$local {*}$shared] [bundle_nets] [mirror_nets] [list [net lclk]] \
            [list $plus $minus]] width spines
        dict for {net span} $spines {
            lassign $span x low high
            # the top-plate shields run as far down as the plates, and join vssa at the bus
            set tied [expr {[string match shield_* $net] ? "vssa" : $net}]
            spine $x [expr {$net in $shared ? [dict get $bus_y $net] : $bottom}] $high
            if {$tied in $shared} {
                set y [dict get $bus_y $tied]
                rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            } else {
                dict set left $net $x
            }
        }
        set x0 [expr {$x0 + $width + 2.0}]
    }
    foreach net $shared {
        set y [dict get $bus_y $net]
        rect metal3 -1.0 [expr {$y - 0.1}] [expr {$x0 - 2.0}] [expr {$y + 0.1}]
        pin $net metal3 -1.0 [expr {$y - 0.1}] -0.6 [expr {$y + 0.1}] [expr {[lsearch $ports $net] + 1}]
    }
    dict for {net x} $left {
        pin $net metal4 [expr {$x - 0.1}] [expr {$bottom - 0.15}] [expr {$x + 0.1}] [expr {$bottom + 0.25}] [expr {[lsearch $ports $net] + 1}]
    }
}

load $top
select top cell
puts "$top: [box values]"
file mkdir $out
gds write $out/$top.gds
quit -noprompt
