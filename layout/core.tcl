# Huskel core drawn from the SG13G2 device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach file [glob -nocomplain *.mag *.gds] {file delete $file}

# Sizes under tuning, in um
# The finger width of MN and MP may lie between 6 and 8 um. The generator draws
# MIM units of at most 30 um a side.
set finger 8.0
set ccn_side 20.4
set ccp_side 18.7
set cfp_side 14.3
set cfn_side 13.5
set rbn_length 2.1
set rbp_length 2.45

# Drawing primitives, coordinates in um

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Horizontal or vertical segment between two points, ends covered
proc segment {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Geometry of a generated cell, read back from its .mag file
proc shapes {cell} {
    set scale 0.01
    set layer ""
    set result [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $result
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shift {r dx dy} {
    lassign $r a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# A coordinate of a cell: its origin, or the edge named (left, right, bottom,
# top) at the value given
proc align {value low high} {
    lassign $value edge at
    switch $edge {
        left - bottom {return [expr {$at - $low}]}
        right - top {return [expr {$at - $high}]}
        default {return $value}
    }
}

# Devices: one generated cell each, with its origin at x y, or GAP right of the
# last device when x is +GAP
proc place {name device params x y} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $params]
    save $name
    set geometry [shapes $name]
    set all {}
    dict for {layer rects} $geometry {
        if {$layer ni {checkpaint labels properties end}} {lappend all {*}$rects}
    }
    set local [bbox $all]
    if {[string index $x 0] eq "+"} {
        set x [grid [expr {$::cursor + [string range $x 1 end] - [lindex $local 0]}]]
    }
    set x [grid [align $x [lindex $local 0] [lindex $local 2]]]
    set y [grid [align $y [lindex $local 1] [lindex $local 3]]]
    set ::cursor [expr {$x + [lindex $local 2]}]
    load core -silent
    box values 0 0 0 0
    box position [grid $x]um [grid $y]um
    getcell $name child 0 0
    set ::dev($name) [dict create geometry $geometry x $x y $y bbox [shift [bbox $all] $x $y]]
}

# S/D vias at 80%: at full height their Metal2 comes within 0.15 um of the gate
# bar's on 0.5 um gates (M2.b)
proc mos {device name params x y} {
    set params [dict merge {guard 1 conn_gates 1} $params]
    if {[dict get $params l] >= 0.42} {
        set params [dict merge {viasrc 80 viadrn 80} $params]
    }
    place $name $device $params $x $y
}
proc nmos {name params x y} {mos sg13_lv_nmos $name $params $x $y}
proc pmos {name params x y} {mos sg13_lv_pmos $name $params $x $y}
proc rppd {name params x y} {place $name rppd [dict merge {bar 0 guard 0} $params] $x $y}
proc rhigh {name params x y} {place $name rhigh [dict merge {bar 0 guard 0} $params] $x $y}

# A MIM unit array: one bottom plate under all units, top plates strapped across columns
proc mim {name params x y} {
    place $name cap_cmim [dict merge {guard 0} $params] $x $y
    set x [dict get $::dev($name) x]
    set y [dict get $::dev($name) y]
    set g [dict get $::dev($name) geometry]
    set plates [bbox [dict get $g metal5]]
    rect m5 {*}[shift $plates $x $y]
    set top [bbox [dict get $g mimcapcontact]]
    lassign [shift $top $x $y] x1 y1 x2 y2
    # Columns joined by straps across the unit rows: TopMetal1 may cross a MIM edge
    # but never run beside one (MIM.e).
    set units [lmap u [dict get $g mimcapcontact] {shift $u $x $y}]
    if {[llength $units] > 1} {
        foreach row [lsort -unique -real [lmap u $units {expr {([lindex $u 1] + [lindex $u 3]) / 2}}]] {
            segment m6 [expr {$x1 + 2.0}] $row [expr {$x2 - 2.0}] $row 1.64
        }
    }
    dict set ::dev($name) top [list $x1 $y1 $x2 $y2]
    dict set ::dev($name) plate [shift $plates $x $y]
}

# Plate centre of a MIM, and the centres of its unit columns
proc centre {name} {
    lassign [dict get $::dev($name) plate] x1 - x2 -
    return [expr {($x1 + $x2) / 2}]
}

proc unit_columns {name} {
    set xs {}
    foreach r [rects $name mimcapcontact] {
        lappend xs [format %.3f [expr {([lindex $r 0] + [lindex $r 2]) / 2}]]
    }
    return [lsort -real -unique $xs]
}

proc rects {name layer} {
    set d $::dev($name)
    set result {}
    foreach r [dict get $d geometry $layer] {
        lappend result [shift $r [dict get $d x] [dict get $d y]]
    }
    return $result
}

# Source and drain columns of a MOS, left to right: {x y1 y2} of each m2 strip
proc columns {name} {
    set type [expr {[dict exists [dict get $::dev($name) geometry] ndiffc] ? "ndiffc" : "pdiffc"}]
    set vias [rects $name via1]
    set columns {}
    foreach r [lsort -real -index 0 [rects $name $type]] {
        lassign $r x1 - x2 -
        set x [expr {($x1 + $x2) / 2}]
        set strip {}
        foreach v $vias {
            if {abs(([lindex $v 0] + [lindex $v 2]) / 2 - $x) < 0.05} {lappend strip $v}
        }
        lassign [bbox $strip] - y1 - y2
        lappend columns [list $x [expr {$y1 + 0.01}] [expr {$y2 - 0.01}]]
    }
    return $columns
}

# Terminals: a point on m3 (via3 goes on it) or on m4

proc terminal {key x y layer {span {}}} {
    if {$span eq ""} {set span [list $x $x]}
    set ::term($key) [list $x $y $layer $span]
}

# Strap of S/D columns on m3: band of nbands across the strips, via2 on each listed column
proc band {name net index nbands cols} {
    set all [columns $name]
    lassign [lindex $all 0] - bottom top
    set gap [expr {$nbands == 3 ? 0.25 : 0.3}]
    set height [expr {($top - $bottom - ($nbands - 1) * $gap) / $nbands}]
    set yt [expr {$top - $index * ($height + $gap)}]
    set yb [expr {$yt - $height}]
    set xs {}
    foreach c $cols {
        set x [lindex $all $c 0]
        lappend xs $x
        rect via2 [expr {$x - 0.1}] [expr {$yb + 0.05}] [expr {$x + 0.1}] [expr {$yt - 0.05}]
    }
    # The band spans the whole device, so its drop can sit at either end
    set x1 [expr {[lindex $all 0 0] - 0.1}]
    set x2 [expr {[lindex $all end 0] + 0.1}]
    if {[llength $all] == 2} {
        # One finger: source pad out to the left, drain pad out to the right
        set x [lindex $xs 0]
        if {$x < [dict get $::dev($name) x]} {
            set x1 [expr {$x - 0.16}]; set x2 [expr {$x + 0.1}]
        } else {
            set x1 [expr {$x - 0.1}]; set x2 [expr {$x + 0.16}]
        }
    }
    rect m3 $x1 $yb $x2 $yt
    dict set ::dev($name) band.$net [list $x1 $yb $x2 $yt]
    terminal $name.$net [expr {($x1 + $x2) / 2}] [expr {($yb + $yt) / 2}] m3 \
        [list [expr {$x1 + 0.11}] [expr {$x2 - 0.11}]]
}

proc odd {from to {except {}}} {
    set result {}
    for {set i $from} {$i <= $to} {incr i} {
        if {$i % 2 == 1 && $i ni $except} {lappend result $i}
    }
    return $result
}
proc even {from to} {
    set result {}
    for {set i $from} {$i <= $to} {incr i 2} {lappend result $i}
    return $result
}

# Two-net device: drain on the odd columns (top band), source on the even ones
proc sd {name drain source} {
    set n [expr {[llength [columns $name]] - 1}]
    set bands [expr {$n == 1 ? 1 : 2}]
    band $name $drain 0 $bands [odd 0 $n]
    band $name $source [expr {$bands - 1}] $bands [even 0 $n]
}

# Gate tap on the top or bottom poly contact nearest to dx from the device centre
proc gate {name net side {dx 0} {exit right}} {
    set x0 [expr {[dict get $::dev($name) x] + $dx}]
    set y0 [dict get $::dev($name) y]
    set best {}
    foreach r [rects $name polycont] {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        if {($side eq "top") != ($y > $y0)} continue
        if {$best eq "" || abs($x - $x0) < abs([lindex $best 0] - $x0)} {set best [list $x $y]}
    }
    lassign $best x y
    # A single finger has no gate bar, so both its via1 pads are grown away from the channel
    if {[llength [rects $name polycont]] <= 2} {
        foreach r [rects $name polycont] {
            lassign $r px1 py1 px2 py2
            set px [expr {($px1 + $px2) / 2}]
            set py [expr {($py1 + $py2) / 2}]
            set sign [expr {$py > $y0 ? 1 : -1}]
            rect m2 [expr {$px - 0.2}] [expr {$py - 0.145 * $sign}] [expr {$px + 0.2}] [expr {$py + 0.25 * $sign}]
        }
    }
    square via2 $x $y 0.2
    # The gate's drop leaves beside the device, clear of the S/D drops
    lassign [dict get $::dev($name) bbox] bx1 - bx2 -
    set xe [expr {$exit eq "right" ? $bx2 + 0.6 : $bx1 - 0.6}]
    segment m3 $x $y $xe $y 0.3
    square m3 $xe $y 0.4
    terminal $name.gate.$net $xe $y m3
}

# Guard ring tap on its left or right side, at the device's centre height
proc ring {name net {side left}} {
    set type [expr {[dict exists [dict get $::dev($name) geometry] psubdiffcont] ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [bbox [rects $name $type]] x1 - x2 -
    set x [expr {$side eq "left" ? $x1 + 0.08 : $x2 - 0.08}]
    set y [dict get $::dev($name) y]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    square via1 $x $y 0.2
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.2
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    set xe [expr {$side eq "left" ? $x - 0.6 : $x + 0.6}]
    set sign [expr {$side eq "left" ? -1 : 1}]
    rect m3 $x [expr {$y - 0.2}] [expr {$xe + $sign * 0.2}] [expr {$y + 0.2}]
    terminal $name.ring.$net $xe $y m3
}

# Resistor head: R1 is the top one
proc head {name which net} {
    set heads [lsort -real -index 1 [rects $name polycont]]
    set r [lindex $heads [expr {$which eq "top" ? "end" : 0}]]
    lassign $r x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    square m2 $x $y 0.4
    square via2 $x $y 0.2
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    terminal $name.$net $x $y m3
}

# Long resistor as series segments side by side, joined on m2 at alternate ends;
# with an even count both terminals are at the top
proc series {name params count pitch x y {type rppd}} {
    $type ${name}_0 $params $x $y
    set x [dict get $::dev(${name}_0) x]
    set names ${name}_0
    for {set i 1} {$i < $count} {incr i} {
        set segment ${name}_$i
        $type $segment $params [expr {$x + $i * $pitch}] $y
        lappend names $segment
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? 0 : "end"}]
        set a [lindex [lsort -real -index 1 [rects [lindex $names $i] polycont]] $end]
        set b [lindex [lsort -real -index 1 [rects [lindex $names $i+1] polycont]] $end]
        set y [expr {([lindex $a 1] + [lindex $a 3]) / 2}]
        set ax [expr {([lindex $a 0] + [lindex $a 2]) / 2}]
        set bx [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
        segment m2 $ax $y $bx $y 0.4
    }
    return $names
}

# MIM taps: bottom plate by an m5 tab and via4, top plate by an m6 strap, via5 and via4.
# Both leave through the north or south edge at dx from the centre, far enough from
# the MIM for the via spacing rules.
proc mim_bottom {name net side dx} {
    lassign [dict get $::dev($name) plate] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2 + $dx}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    set edge [expr {$side eq "n" ? $y2 : $y1}]
    set y [expr {$edge + $sign * 1.8}]
    segment m5 $x $edge $x [expr {$y + $sign * 0.2}] 1.0
    square via4 $x $y 0.2
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    terminal $name.$net $x $y m4
}

proc mim_top {name net side dx} {
    lassign [dict get $::dev($name) top] x1 y1 x2 y2
    lassign [dict get $::dev($name) plate] - py1 - py2
    set x [expr {($x1 + $x2) / 2 + $dx}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    set inner [expr {$side eq "n" ? $y2 - 1.0 : $y1 + 1.0}]
    set edge [expr {$side eq "n" ? $py2 : $py1}]
    set y [expr {$edge + $sign * 3.0}]
    segment m6 $x $inner $x $y 1.64
    square m6 $x $y 1.64
    square m5 $x $y 1.0
    square via5 $x $y 0.62
    square via4 $x $y 0.2
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    terminal $name.$net $x $y m4
}

# Part of an S/D band brought up to Metal5: Via3 and Via4 every 0.6 um under
# Metal4 and Metal5 bars, which run on to x5
proc band_up {name net x1 x2 x5 {avoid {}}} {
    lassign [dict get $::dev($name) band.$net] bx1 y1 bx2 y2
    set x1 [expr {max($x1, $bx1)}]
    set x2 [expr {min($x2, $bx2)}]
    set y [expr {($y1 + $y2) / 2}]
    set h [expr {($y2 - $y1) / 2 - 0.05}]
    rect m4 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.6}]} {
        set near 0
        foreach a $avoid {if {abs($a - $x) < 0.45} {set near 1}}
        if {$near} continue
        square via3 $x $y 0.2
        square via4 $x $y 0.2
    }
    rect m5 [expr {min($x1, $x5)}] [expr {$y - $h}] [expr {max($x2, $x5)}] [expr {$y + $h}]
    return $y
}

# Bottom gate bar of the pair on Metal5: Via2 on every poly contact, Metal3
# and Metal4 bars, Via3 and Via4 wherever no S/D drop passes down through the bar
proc gate_m5 {name avoid} {
    set y0 [dict get $::dev($name) y]
    set xs {}
    foreach r [rects $name polycont] {
        lassign $r x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        if {$y < $y0} {lappend xs [expr {($x1 + $x2) / 2}]; set yg $y}
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    rect m3 $x1 [expr {$yg - 0.15}] $x2 [expr {$yg + 0.15}]
    set start $x1
    foreach a [lsort -real $avoid] {
        rect m4 $start [expr {$yg - 0.15}] [expr {$a - 0.5}] [expr {$yg + 0.15}]
        set start [expr {$a + 0.5}]
    }
    rect m4 $start [expr {$yg - 0.15}] $x2 [expr {$yg + 0.15}]
    foreach x $xs {
        square via2 $x $yg 0.2
        set near 0
        foreach a $avoid {if {abs($a - $x) < 0.8} {set near 1}}
        if {!$near} {square via3 $x $yg 0.2; square via4 $x $yg 0.2}
    }
    rect m5 $x1 [expr {$yg - 2.3}] $x2 [expr {$yg + 0.3}]
    return [list $x1 $x2 [expr {$yg - 2.3}]]
}

# TopVia1 stack between Metal5 and TopMetal1
proc via5 {x y} {
    square m5 $x $y 1.66
    square via5 $x $y 1.46
    square m6 $x $y 2.3
}

# Gate bar of a many-finger device brought up to Metal5 through Via2, Via3 and
# Via4 on every poly contact of one side, for a Metal5 bus above
proc gate_bus {name side} {
    set y0 [dict get $::dev($name) y]
    set xs {}
    foreach r [rects $name polycont] {
        lassign $r x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        if {($side eq "top") == ($y > $y0)} {lappend xs [expr {($x1 + $x2) / 2}]; set yg $y}
    }
    set xs [lsort -real $xs]
    foreach x $xs {square via2 $x $yg 0.2}
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    rect m3 $x1 [expr {$yg - 0.15}] $x2 [expr {$yg + 0.15}]
    rect m4 $x1 [expr {$yg - 0.15}] $x2 [expr {$yg + 0.15}]
    foreach x $xs {
        square via3 $x $yg 0.2
        square via4 $x $yg 0.2
    }
    dict set ::dev($name) gatebar $yg
}

# Via2 to Via4 stack on a Metal2 pad, for a resistor head under a Metal5 bus
proc lift {x y} {
    square via2 $x $y 0.2
    square m3 $x $y 0.4
    square via3 $x $y 0.2
    square m4 $x $y 0.4
    square via4 $x $y 0.2
}

# Stack from an m3 band up to m6 for the tank nets: 2 x 3 Via3, 3 x 3 Via4
# and 2 x 2 TopVia1 cuts
proc up6 {x y height} {
    rect via3 [expr {$x - 0.73}] [expr {$y - $height / 2}] [expr {$x + 0.73}] [expr {$y + $height / 2}]
    square m4 $x $y 1.66
    square via4 $x $y 1.46
    square m5 $x $y 1.66
    square via5 $x $y 1.46
    square m6 $x $y 2.3
}

# Channels: horizontal m3 tracks, one per net, taken in order of first use.
# A terminal reaches its net's track by a vertical m4 drop.

set pitch 0.7
proc channel {name top slots} {
    set ::channel($name) [dict create top $top slots $slots nets {}]
}

proc track {channel net} {
    set nets [dict get $::channel($channel) nets]
    set slot [lsearch $nets $net]
    if {$slot < 0} {
        set slot [llength $nets]
        if {$slot >= [dict get $::channel($channel) slots]} {
            error "channel $channel is full at $net"
        }
        dict lappend ::channel($channel) nets $net
    }
    return [expr {[dict get $::channel($channel) top] - $slot * $::pitch}]
}

proc tie {key channel {dx ""}} {
    lassign $::term($key) x y layer span
    set net [lindex [split $key .] end]
    if {$dx ne ""} {
        set x [expr {min(max($x + $dx, [lindex $span 0]), [lindex $span 1])}]
    }
    set yt [track $channel $net]
    if {$layer eq "m3"} {square via3 $x $y 0.2}
    # A drop of the same net landing closer than the via spacing shares its via
    set near ""
    if {[info exists ::reach($channel,$net)]} {
        foreach other $::reach($channel,$net) {
            if {abs($other - $x) < 0.6} {set near $other}
        }
    }
    if {$near eq ""} {
        square via3 $x $yt 0.2
    } else {
        segment m4 $near $yt $x $yt 0.3
    }
    segment m4 $x $y $x $yt 0.3
    lappend ::reach($channel,$net) $x
    lappend ::drops [list $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $net $key]
}

# Two drops of different nets that overlap or come closer than M4.b would short
proc check_drops {} {
    set clashes 0
    set drops [lsort -real -index 0 $::drops]
    for {set i 0} {$i < [llength $drops]} {incr i} {
        lassign [lindex $drops $i] x y1 y2 net key
        for {set j [expr {$i + 1}]} {$j < [llength $drops]} {incr j} {
            lassign [lindex $drops $j] xo yo1 yo2 neto keyo
            if {$xo - $x >= 0.51} break
            if {$net ne $neto && $yo1 < $y2 + 0.5 && $y1 < $yo2 + 0.5} {
                puts stderr "drop clash: $key at $x and $keyo at $xo"
                incr clashes
            }
        }
    }
    if {$clashes} {error "$clashes drop clashes"}
}

# Tracks, and risers on the left edge for nets in more than one channel
proc finish {left} {
    set riser 0
    foreach net [lsort -unique [lmap k [array names ::reach] {lindex [split $k ,] 1}]] {
        set ys {}
        foreach k [array names ::reach *,$net] {
            lappend ys [track [lindex [split $k ,] 0] $net]
        }
        set xr ""
        if {[llength $ys] > 1} {
            set xr [expr {$left - $riser * $::pitch}]
            incr riser
            segment m4 $xr [expr {[tcl::mathfunc::min {*}$ys]}] $xr [expr {[tcl::mathfunc::max {*}$ys]}] 0.3
            foreach y $ys {square via3 $xr $y 0.2}
        }
        foreach k [array names ::reach *,$net] {
            set xs $::reach($k)
            if {$xr ne ""} {lappend xs $xr}
            set y [track [lindex [split $k ,] 0] $net]
            segment m3 [expr {[tcl::mathfunc::min {*}$xs]}] $y [expr {[tcl::mathfunc::max {*}$xs]}] $y 0.4
            set ::trackat($net) [list [expr {[tcl::mathfunc::min {*}$xs]}] $y]
        }
    }
}

proc pin {net layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    select area label
    port make
    select clear
}

load core -silent

# Floorplan. The tank buses run along y = 0 and the tank's axis is x = 0: the
# varactors and their feeds above the buses, the bank, pair and bias below.

channel CT  176.0 12
channel CV   61.5  8
channel C0   -5.0  2
channel CC  -32.0 20
channel CD  -54.5 20
channel CE  -76.0 30
channel CF -113.5 26
channel CG -189.0 16

set yF  114.0
set yV   52.0
set yA    2.0
set yB  -18.5
set yP  -47.0
set yQ1 -72.0
set yQ2 -105.0
set yR  -162.0
set yM  -204.0

# Half height of a MIM of n by n units of side s
proc half {s n} {expr {($n * ($s + 1.2) + ($n - 1) * 0.6) / 2.0}}

# Tank MIMs above the buses, top plates on the tank nets
# The fixed MIMs sit on the axis with one bottom plate, so the differential
# current between them never leaves Metal5. They grow outwards from 1.5 um
# either side of the axis and have room up to a side of 16.8 um.
set y [list bottom [expr {$yA - 0.3}]]
mim xcfp [list w $cfp_side l $cfp_side nx 2 ny 2] {right -1.5} $y
mim xcfn [list w $cfn_side l $cfn_side nx 2 ny 2] {left 1.5} $y
lassign [dict get $dev(xcfp) plate] - bottom x1 top
lassign [dict get $dev(xcfn) plate] x2 - - other
rect m5 $x1 $bottom $x2 [expr {min($top, $other)}]
mim_bottom xcfp vss s [expr {-[centre xcfp]}]
tie xcfp.vss C0

set yC [expr {$yA + 2 * [half 16.5 2] - [half 21.5 1]}]
foreach {name x} {xcv2p -100.95  xcv1p -75.75  xcv0p -50.55  xcv0n 50.05  xcv1n 75.25  xcv2n 100.45} {
    mim $name {w 21.5 l 21.5} $x $yC
}

# Varactor units, P and N interleaved and mirrored about the axis so that each
# matched pair shares its centroid. Gate buses on Metal5 along the bottom gate
# bars face the MIMs; the top gate bars take the DC feeds.
set units {xvar2p -76.25 var2p  xvar1n -45.75 var1n  xvar0p -15.25 var0p
           xvar0n  15.25 var0n  xvar1p  45.75 var1p  xvar2n  76.25 var2n}
foreach {name x net} $units {
    pmos $name {w 2 l 0.35 nf 35} $x $yV
    band $name vtune 0 1 [concat [even 0 35] [odd 0 35]]
    gate_bus $name bottom
    gate $name $net top 0 right
    ring $name vtune left
    tie $name.vtune CV 4.0
    tie $name.gate.$net CV
    tie $name.ring.vtune CV
}

# Gate buses, widened where a MIM route lands
proc gatebus {name x1 x2} {
    set yg [dict get $::dev($name) gatebar]
    lassign [dict get $::dev($name) bbox] bx1 - bx2 -
    if {$x1 eq "" || $x1 > $bx1 + 0.5} {set x1 [expr {$bx1 + 0.5}]}
    if {$x2 eq "" || $x2 < $bx2 - 0.5} {set x2 [expr {$bx2 - 0.5}]}
    rect m5 $x1 [expr {$yg - 1.2}] $x2 [expr {$yg + 0.3}]
    return [expr {$yg - 1.2}]
}

# MIM routes in the gate zone: Metal5 where no route crosses, and two wide
# Metal4 tracks for the bit-1 pair, whose MIMs sit on the far side of the axis.
# Each end of a track has a via array, since a few cuts would add ohms to a
# branch that carries RF current.
proc via4array {x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.6}]} {
        for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.25} {set y [expr {$y + 0.6}]} {
            square via4 $x $y 0.2
        }
    }
}
set top [expr {[lindex [dict get $dev(xcv0p) plate] 3] - 1.0}]

set bus [gatebus xvar2p -93.0 {}]
rect m5 -93.0 $top -89.6 [expr {$bus + 0.5}]
set bus [gatebus xvar2n {} 92.5]
rect m5 89.1 $top 92.5 [expr {$bus + 0.5}]

set bus [gatebus xvar0p {} {}]
rect m5 -44.0 $top -40.0 44.6
rect m5 -44.0 39.6 -25.0 44.6
rect m5 -29.0 39.6 -25.0 [expr {$bus + 0.5}]
set bus [gatebus xvar0n {} {}]
rect m5 40.0 $top 44.0 44.6
rect m5 25.0 39.6 44.0 44.6
rect m5 25.0 39.6 29.0 [expr {$bus + 0.5}]

set bus [gatebus xvar1n -58.5 {}]
rect m5 66.0 $top 69.0 43.4
rect m4 -58.5 40.0 69.0 43.4
via4array 66.0 40.0 69.0 43.4
via4array -58.5 40.0 -55.5 43.4
rect m5 -58.5 40.0 -55.5 [expr {$bus + 0.5}]
set bus [gatebus xvar1p {} 58.5]
puts "gate bus bottom: $bus"
rect m5 -69.0 $top -66.0 48.6
rect m4 -69.0 45.4 58.5 48.6
via4array -69.0 45.4 -66.0 48.6
via4array 55.5 45.4 58.5 48.6
rect m5 55.5 45.4 58.5 [expr {$bus + 0.5}]

# Gate feeds above each unit: 5 Mohm of rhigh as 17 segments of 100 um, the
# 7.5 kohm from the gate to its hold, and the hold's bypass switch
foreach {name x net} $units {
    set unit [string range $net 3 end]
    set tap tap[string index $unit 0]
    set hold hold$unit
    set names [series xrv$unit {w 0.5 l 100} 17 1.2 [expr {$x - 13.5}] $yF rhigh]
    head [lindex $names 0] top $tap
    head [lindex $names end] bottom $net
    tie [lindex $names 0].$tap CT
    tie [lindex $names end].$net CV
    rppd xrh$unit {w 0.5 l 14.3} [expr {$x + 8.5}] 83.6
    head xrh$unit top $hold
    head xrh$unit bottom $net
    tie xrh$unit.$hold CT
    tie xrh$unit.$net CV
    nmos xsv$unit {w 2 l 0.25 nf 1} [expr {$x + 12.0}] 152.0
    sd xsv$unit $tap $hold
    gate xsv$unit tfast top 0 right
    ring xsv$unit vss left
    tie xsv$unit.$tap CT
    tie xsv$unit.$hold CT
    tie xsv$unit.gate.tfast CT
    tie xsv$unit.ring.vss CT
}

# Hold MIMs in a row above the top channel, in the order of the units below
set x -85.0
foreach {name - net} $units {
    set unit [string range $net 3 end]
    mim xch$unit {w 30 l 30 nx 1 ny 4} $x {bottom 180.5}
    mim_top xch$unit hold$unit s -6.0
    mim_bottom xch$unit vss s 6.0
    tie xch$unit.hold$unit CT
    tie xch$unit.vss CT
    set x [expr {$x + 34.0}]
}

# Tap MIMs stacked left of the feeds, taps up to the top channel
foreach {name net y dx} {xct2 tap2 152.4 -6.0  xct1 tap1 127.2 -2.0  xct0 tap0 102.0 2.0} {
    mim $name {w 18 l 18} -103.0 $y
    mim_top $name $net n $dx
    mim_bottom $name vss n 6.0
    tie $name.$net CT
    tie $name.vss CT
}

# Bank and coupling MIMs below the buses, bank switch 0 on the axis
mim xcb1p {w 17 l 17} -37.9 $yB
mim xcb0p {w 12 l 12} -16.1 $yB
mim xcb0n {w 12 l 12}  16.1 $yB
mim xcb1n {w 17 l 17}  37.9 $yB

# The coupling MIMs grow outwards from the bank, towards the sense resistors,
# and their gate routes pass under them at fixed x
mim xccn [list w $ccn_side l $ccn_side] {right -50.5} $yB
mim xccp [list w $ccp_side l $ccp_side nx 2 ny 1] {left 50.5} $yB
foreach {name net} {xccn gn xcb1p sw1p xcb0p sw0p xcb0n sw0n xcb1n sw1n xccp gp} {
    mim_bottom $name $net s 0
    tie $name.$net CC
}
nmos xsw0 {w 4 l 0.13 nf 12} 0.0 $yB
sd xsw0 sw0p sw0n
gate xsw0 band0 bottom
ring xsw0 vss
tie xsw0.sw0p CC -1.5
tie xsw0.sw0n CC 1.5
tie xsw0.gate.band0 CC
tie xsw0.ring.vss CC

# Bank 0 on Metal5 from each switch band to its MIM plate, clear of the
# other band's drop
set y [band_up xsw0 sw0p -10.0 10.0 [lindex [dict get $dev(xcb0p) plate] 2] -1.5]
rect m5 [lindex [dict get $dev(xcb0p) plate] 2] [expr {$y - 0.28}] -4.3 [expr {$y + 2.7}]
set y [band_up xsw0 sw0n -1.0 10.0 [lindex [dict get $dev(xcb0n) plate] 0] 1.5]
rect m5 4.3 [expr {$y - 2.7}] [lindex [dict get $dev(xcb0n) plate] 0] [expr {$y + 0.28}]

# Bank feeds and common-mode sense, two segments each
foreach {name x a b l} {
    xr0p -25.2 band0_b sw0p 9.5  xr1p -49.3 band1_b sw1p 9.5
    xr0n  24.0 sw0n band0_b 9.5  xr1n  48.1 sw1n band1_b 9.5
    xrsp -100.7 cm tank_p 19     xrsn  99.5 tank_n cm 19
} {
    series $name [list w 0.5 l $l] 2 1.2 $x $yB
    head ${name}_0 top $a
    head ${name}_1 top $b
    tie ${name}_0.$a CC
    tie ${name}_1.$b CC
}

# Core pair: M3 at the centroid of MP, M4 at the centroid of MN, each triode
# unit beside its pair device on the same drain bar
pmos xmp [list w $finger l 0.13 nf 52] -42.0 $yP
band xmp tank_p 0 3 [odd 0 52 {25 27}]
band xmp vgp_inner 1 3 {25 27}
band xmp vdd 2 3 [even 0 52]
gate xmp gp top 3
ring xmp vdd
tie xmp.ring.vdd CD
tie xmp.tank_p CC -6
tie xmp.gate.gp CC
tie xmp.vgp_inner CD
tie xmp.vdd CD 6
tie xmp.vdd CD -12

pmos xmpt {w 4 l 0.25 nf 4} -70.0 $yP
band xmpt tank_p 0 2 [even 0 4]
band xmpt vgp_inner 1 2 [odd 0 4]
gate xmpt gp top 0 right
ring xmpt vdd left
tie xmpt.gate.gp CC
tie xmpt.vgp_inner CD 1.5
tie xmpt.ring.vdd CD

nmos xmn [list w $finger l 0.13 nf 26] 34.0 $yP
band xmn tank_n 0 3 [odd 0 26 13]
band xmn vgn_inner 1 3 13
band xmn vss 2 3 [even 0 26]
gate xmn gn top 3
ring xmn vss left
tie xmn.tank_n CC -5
tie xmn.gate.gn CC
tie xmn.ring.vss CD
tie xmn.vgn_inner CD
tie xmn.vss CD 4

nmos xmnt {w 4 l 0.35 nf 8} 48.5 $yP
band xmnt tank_n 0 2 [even 0 8]
band xmnt vgn_inner 1 2 [odd 0 8]
gate xmnt gn top 0 left
ring xmnt vss right
tie xmnt.gate.gn CC
tie xmnt.vgn_inner CD 1.5
tie xmnt.ring.vss CD

rppd xrbp [list w 1 l $rbp_length] -78.0 $yP
head xrbp top gp;           tie xrbp.gp CC
head xrbp bottom vgp_inner; tie xrbp.vgp_inner CD
rppd xrbn [list w 1 l $rbn_length]  57.5 $yP
head xrbn top gn;           tie xrbn.gn CC
head xrbn bottom vgn_inner; tie xrbn.vgn_inner CD

# Bank switch 1 and the bit inverters
nmos xsw1 {w 4 l 0.13 nf 24} 0.0 $yP
sd xsw1 sw1p sw1n
gate xsw1 band1 top
ring xsw1 vss
tie xsw1.sw1p CC -3
tie xsw1.sw1n CC 3
tie xsw1.gate.band1 CC
tie xsw1.ring.vss CD

# Bank 1 on Metal5: down beside the bank 0 MIMs, then along each switch band
set y [band_up xsw1 sw1p -10.0 2.5 -26.0 -3.0]
rect m5 -27.2 [expr {$y - 0.28}] -7.4 [expr {$y + 2.7}]
rect m5 -27.2 $y -24.0 [expr {$yB - 1.0}]
rect m5 [expr {[lindex [dict get $dev(xcb1p) plate] 2] - 0.2}] [expr {$yB - 3.0}] -24.0 [expr {$yB + 1.0}]
set y [band_up xsw1 sw1n -10.0 10.0 26.0 3.0]
rect m5 7.4 [expr {$y - 2.7}] 26.6 [expr {$y + 0.28}]
rect m5 24.0 $y 26.6 [expr {$yB - 1.0}]
rect m5 24.0 [expr {$yB - 3.0}] [expr {[lindex [dict get $dev(xcb1n) plate] 0] + 0.2}] [expr {$yB + 1.0}]

foreach {n p x bit} {xi0n xi0p -11.0 0  xi1n xi1p 11.0 1} {
    set sign [expr {$x < 0 ? -1 : 1}]
    nmos $n {w 1 l 0.13 nf 1} $x $yP
    pmos $p {w 2 l 0.13 nf 1} [expr {$x + $sign * 4.0}] $yP
    sd $n band${bit}_b vss
    sd $p band${bit}_b vdd
    foreach d [list $n $p] {
        gate $d band$bit top
        tie $d.gate.band$bit CC
        tie $d.band${bit}_b CC
    }
    ring $n vss; tie $n.ring.vss CD
    ring $p vdd; tie $p.ring.vdd CD
    tie $n.vss CD
    tie $p.vdd CD
}

# Tank nets on TopMetal1: the buses, pins on them, and straps up into the
# tank MIMs and down into the bank and to the pair
rect m6 -102.5 -3.0 -2.0 0.0
rect m6 2.0 -3.0 102.5 0.0
proc strap {x y} {segment m6 $x $y $x -1.5 3.0}
# Each strap enters its MIMs across their edges, at a unit's centre
foreach {x name} {-100.95 xcv2p  -75.75 xcv1p  -50.55 xcv0p  50.05 xcv0n  75.25 xcv1n  100.45 xcv2n
                  -14.6 xcb0p  14.6 xcb0n} {
    strap $x [dict get $dev($name) y]
}
foreach name {xcfp xcfn xccn xccp} {
    foreach x [unit_columns $name] {strap $x [dict get $dev($name) y]}
}

# Drain straps of the pair: stacks along the band, a TopMetal1 bar over them,
# and two straps up through the bank
proc drain {name net stacks straps} {
    lassign [dict get $::dev($name) band.$net] - y1 - y2
    set y [expr {($y1 + $y2) / 2}]
    foreach x $stacks {up6 $x $y [expr {$y2 - $y1 - 0.1}]}
    segment m6 [lindex $stacks 0] $y [lindex $stacks end] $y 2.3
    foreach x $straps {strap $x $y}
    return $y
}
set y [drain xmp tank_p {-53.0 -47.5 -41.0 -34.5 -29.5} {-34.5 -29.5}]
set yt [drain xmpt tank_p {-70.0} {}]
segment m6 -70.0 $yt -70.0 $y 2.3
segment m6 -70.0 $y -53.0 $y 2.3
set y [drain xmn tank_n {28.5 34.5 39.8} {28.5 34.5}]
set yt [drain xmnt tank_n {48.5} {}]
segment m6 48.5 $yt 48.5 $y 2.3
segment m6 39.8 $y 48.5 $y 2.3

# Coupling MIMs to the pair's bottom gate bars on Metal5, 4 um wide under the
# pair. gp crosses gn on TopMetal1 beside MP.
lassign [gate_m5 xmn {34.0 38.0}] - mx2 bus
lassign [dict get $dev(xccn) plate] - py1 - -
rect m5 -64.0 [expr {$py1 + 1.0}] -61.0 -56.0
rect m5 -64.0 -60.0 $mx2 -56.0
rect m5 [expr {$mx2 - 2.0}] -60.0 $mx2 [expr {$bus + 0.5}]
lassign [gate_m5 xmp {-54.0 -42.0 -36.0}] - px2 bus
lassign [dict get $dev(xccp) plate] - py1 - -
rect m5 62.0 [expr {$py1 + 1.0}] 65.0 -62.0
rect m5 -31.5 -66.0 65.0 -62.0
via5 -30.0 -64.0
via5 -30.0 [expr {$bus + 1.0}]
segment m6 -30.0 -64.0 -30.0 [expr {$bus + 1.0}] 2.3

# Bias row 1: common-mode OTA and PMOS mirror on the left, NMOS bias on the right
set cursor -110.0
foreach {type name params d g s b gside} {
    nmos xmnp   {w 2 l 0.5 nf 10} vgp_inner nref  vss    vss top
    nmos xott   {w 2 l 0.5 nf 3}  tail      nref  vss    vss top
    nmos xota   {w 2 l 0.5 nf 2}  steer     cm    tail_a vss top
    nmos xotb   {w 2 l 0.5 nf 2}  diode     cmref tail_b vss bottom
    pmos xola   {w 2 l 0.5 nf 2}  steer     diode vdd    vdd bottom
    pmos xolb   {w 2 l 0.5 nf 2}  diode     diode vdd    vdd bottom
    pmos xsteer {w 2 l 0.5 nf 4}  vgp_inner steer vdd    vdd bottom
    pmos xm1p   {w 1 l 0.13 nf 1} vgp_inner vgp_inner vdd vdd top
    pmos xoff   {w 1 l 0.13 nf 1} vgp_inner en    vdd    vdd bottom
    pmos xoffs  {w 1 l 0.13 nf 1} steer     en    vdd    vdd bottom
    nmos xrsw   {w 4 l 0.13 nf 2} refsw     en    vss    vss bottom
} {
    $type $name $params +2.5 $yQ1
    sd $name $d $s
    gate $name $g $gside -0.2
    ring $name $b
    tie $name.$d [expr {$d in {vgp_inner} ? "CD" : "CE"}] 0.6
    tie $name.gate.$g [expr {$gside eq "top" ? "CD" : "CE"}]
    tie $name.$s CE -0.6
    tie $name.ring.$b CE
}
set cursor 2.0
foreach {type name params d g s b gside} {
    nmos xmref  {w 2 l 0.5 nf 6}  iref      iref      vss  vss top
    nmos xmns   {w 2 l 0.5 nf 12} pbias     nref      vss  vss top
    nmos xm1n   {w 1 l 0.13 nf 1} vgn_inner vgn_inner vss  vss top
    nmos xoff1  {w 1 l 0.13 nf 1} nref      enb       vss  vss bottom
    nmos xoff2  {w 1 l 0.13 nf 1} vgn_inner enb       vss  vss bottom
    pmos xmpd   {w 2 l 0.5 nf 10} pbias     pbias     spd  spd bottom
    pmos xmps   {w 2 l 0.5 nf 10} vgn_inner pfilt     sps  sps bottom
    pmos xoff3  {w 1 l 0.13 nf 1} pbias     en        vdd  vdd bottom
    pmos xoff4  {w 1 l 0.13 nf 1} pfilt     en        vdd  vdd bottom
    pmos xmls   {w 2 l 0.5 nf 30} tap2      pbias     lsrc lsrc bottom
} {
    $type $name $params +3.0 $yQ1
    sd $name $d $s
    gate $name $g $gside -0.2
    ring $name $b
    tie $name.$d [expr {$d in {vgn_inner iref nref} ? "CD" : "CE"}] 0.6
    tie $name.gate.$g [expr {$gside eq "top" ? "CD" : "CE"}]
    tie $name.$s CE -0.6
    tie $name.ring.$b CE
}

# Bias row 2: short resistors, then the enable inverter, both timers and the
# filter bypass
set cursor -110.0
foreach {name w l a b} {
    xrda 0.5 5.5  tail_a tail
    xrdb 0.5 5.5  tail_b tail
    xrref 1  3.75 iref nref
    xrsd 1   4.55 vdd spd
    xrss 1   4.55 vdd sps
    xrls 6   9.1  vdd lsrc
    xrt2 6   8.6  tap2 tap1
    xrt1 6   8.6  tap1 tap0
    xrt0 6   2.3  tap0 vss
} {
    series $name [list w $w l $l] 2 [expr {$w + 1.2}] +2.5 $yQ2
    head ${name}_0 top $a
    head ${name}_1 top $b
    tie ${name}_0.$a CE
    tie ${name}_1.$b CE
}
set cursor [expr {$cursor + 1.0}]
foreach {type name params d g s b} {
    nmos xien {w 1 l 0.13 nf 1} enb    en     vss   vss
    pmos xiep {w 2 l 0.13 nf 1} enb    en     vdd   vdd
    pmos xwc  {w 1 l 0.5 nf 1}  timer  pbias  wsrc  wsrc
    nmos xwe  {w 2 l 0.13 nf 1} timer  enb    vss   vss
    nmos xwin {w 1 l 0.5 nf 1}  fast   timer  vss   vss
    pmos xwip {w 2 l 0.5 nf 1}  fast   timer  vdd   vdd
    nmos xwon {w 1 l 0.13 nf 1} fastb  fast   vss   vss
    pmos xwop {w 2 l 0.13 nf 1} fastb  fast   vdd   vdd
    nmos xfsn {w 2 l 0.13 nf 1} pbias  fast   pfilt vss
    pmos xfsp {w 2 l 0.13 nf 2} pbias  fastb  pfilt vdd
    pmos xtc  {w 1 l 0.5 nf 1}  ttimer pbias  tsrc  tsrc
    nmos xte  {w 2 l 0.13 nf 1} ttimer enb    vss   vss
    nmos xtin {w 1 l 0.5 nf 1}  tfast  ttimer vss   vss
    pmos xtip {w 2 l 0.5 nf 1}  tfast  ttimer vdd   vdd
} {
    $type $name $params +3.0 $yQ2
    sd $name $d $s
    gate $name $g bottom -0.2
    ring $name $b
    tie $name.$d CE 0.6
    tie $name.gate.$g CF
    tie $name.$s CF -0.6
    tie $name.ring.$b CF
}

# Long resistors as 11.5 to 50 um segments, and the two timer MIMs
set cursor -110.0
foreach {name w count l a b} {
    xrrt  0.5 2  38   vdd       cmref
    xrrb  0.5 2  38   cmref     refsw
    xwr   0.5 2  45.5 vdd       wsrc
    xtr   0.5 2  45.5 vdd       tsrc
    xrovn 0.5 2  19   vgn_inner vgn
    xrovp 0.5 2  19   vgp_inner vgp
    xrdn  1   2  11.5 vgn_inner dampn
    xrdp  1   2  11.5 vgp_inner dampp
    xrf   0.5 38 50   pbias     pfilt
} {
    set names [series $name [list w $w l $l] $count [expr {$w > 0.5 ? $w + 1.2 : 1.2}] +2.5 [expr {$yR + 25.0 - $l / 2.0}]]
    head [lindex $names 0] top $a
    head [lindex $names end] top $b
    tie [lindex $names 0].$a CF
    tie [lindex $names end].$b CF
}
set x [expr {$cursor + 4.0}]
foreach {name side n top bottom} {
    xwt 27 1 timer  vss
    xtt 19 2 ttimer vss
} {
    set h [half $side $n]
    mim $name [list w $side l $side nx $n ny $n] [expr {$x + $h}] [expr {$yR + 25.0 - $h}]
    set x [expr {$x + 2 * $h + 4.0}]
    set dx [expr {$n == 2 ? ($side + 1.8) / 2 : 4.0}]
    mim_top $name $top n [expr {-$dx}]
    mim_bottom $name $bottom n $dx
    tie $name.$top CF
    tie $name.$bottom CF
}

# Bias MIMs: Cint, Cp, Csp, Ccm, Cn, Csn and Cf
set x -110.0
foreach {name side n top bottom} {
    xcint 22.5 2 steer     vdd
    xcp   18   1 dampp     vdd
    xcsp  8    1 vgp_inner vdd
    xccm  12   1 cm        vss
    xcn   18   1 dampn     vss
    xcsn  8    1 vgn_inner vss
    xcf   25.5 2 pfilt     vdd
} {
    set h [half $side $n]
    mim $name [list w $side l $side nx $n ny $n] [expr {$x + $h}] [expr {$yM - $h}]
    set x [expr {$x + 2 * $h + 4.0}]
    set dx [expr {$n == 2 ? 8.0 : ($side < 10 ? 2.0 : 4.0)}]
    mim_top $name $top n [expr {-$dx}]
    mim_bottom $name $bottom n $dx
    tie $name.$top CG
    tie $name.$bottom CG
}

check_drops
finish -116.0

# Ports
pin tank_p m6 -8.0 -1.5
pin tank_n m6 8.0 -1.5
foreach net {vtune band0 band1 iref en nref vgn vgp vdd vss} {
    lassign $trackat($net) x y
    if {$net ni {vgn vgp}} {set x [expr {$x + 0.3}]}
    pin $net m3 $x $y
}

select top cell
puts "core size: [box width] x [box height]"
save core
gds write core.gds
quit -noprompt
