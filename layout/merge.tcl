# Merges the fingers and resistor segments of Magic's flat netlist of a cell
#
# Magic writes one MOS per finger and one resistor per drawn segment, which makes
# the extracted core about ten times slower to simulate than the schematic. We
# merge parallel fingers into one device with ng fingers, and series segments of
# one resistor into one device, sum the parasitic capacitors between each pair
# of nets, and move the smallest couplings to ground. Ports, net names and each
# net's total capacitance are kept.

namespace eval merge {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable resistors {rppd rhigh rsil}
    variable summed {w ng as ad ps pd}
    variable ground vss
    variable coupling_floor 1e-15
}

# SPICE number with an optional scale suffix (4u, 0.12445n, 3.24e-18, 1meg)
proc merge::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "merge: not a number: $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

proc merge::format_scaled {value unit} {
    set factor [dict get {u 1e-6 p 1e-12 "" 1} $unit]
    return [format %.6g$unit [expr {$value / $factor}]]
}

# Lines of the netlist, continuations joined, with their line numbers
proc merge::lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {error "merge: line $number continues nothing"}
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
        } else {
            lappend result [list $number $line]
        }
    }
    return $result
}

# One subcircuit instance: nets, model, parameters
proc merge::instance {number tokens} {
    set params [dict create]
    set positional {}
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $token -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "merge: line $number: $token after the parameters"
        } else {
            lappend positional $token
        }
    }
    if {[llength $positional] < 2} {error "merge: line $number: no model"}
    set model [lindex $positional end]
    set nets [lrange $positional 0 end-1]
    set kind other
    if {[regexp {_(n|p)mos$} $model]} {
        set kind mos
        if {[llength $nets] != 4} {error "merge: line $number: $model needs four nets"}
        foreach key {w l} {
            if {![dict exists $params $key]} {error "merge: line $number: $model has no $key"}
        }
    } elseif {$model in $::merge::resistors} {
        set kind resistor
        if {[llength $nets] != 3} {error "merge: line $number: $model needs three nets"}
        foreach key {w l} {
            if {![dict exists $params $key]} {error "merge: line $number: $model has no $key"}
        }
    }
    foreach {key value} $params {
        if {$kind ne "other" && $key in {w l as ad ps pd ng m}} {
            dict set params $key [number $value]
        }
    }
    return [dict create name [lindex $tokens 0] kind $kind model $model nets $nets params $params]
}

# Reads the netlist text into a dict: title, subckt, ports, devices, capacitors, other
proc merge::parse {text} {
    set title ""
    set subckt ""
    set ends 0
    set devices {}
    set capacitors [dict create]
    set count 0
    set other {}
    foreach item [lines $text] {
        lassign $item number line
        if {$line eq ""} continue
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {[string index $first 0] eq "*"} {
            if {$subckt eq "" && $title eq ""} {set title $line}
            continue
        }
        if {$ends} {error "merge: line $number after .ends"}
        if {$first eq ".subckt"} {
            if {$subckt ne ""} {error "merge: line $number: a second .subckt"}
            if {[llength $tokens] < 3} {error "merge: line $number: .subckt without ports"}
            set subckt [lindex $tokens 1]
            set ports [lrange $tokens 2 end]
            continue
        }
        if {$subckt eq ""} {error "merge: line $number comes before .subckt"}
        switch -glob -- $first {
            .ends* {set ends 1}
            x* {lappend devices [instance $number $tokens]}
            c* {
                if {[llength $tokens] != 4} {error "merge: line $number: a capacitor needs two nets and a value"}
                lassign $tokens - a b value
                add_capacitor capacitors $a $b [number $value]
                incr count
            }
            r* {
                if {[llength $tokens] != 4} {error "merge: line $number: a resistor needs two nets and a value"}
                number [lindex $tokens 3]
                lappend other [list [lindex $tokens 1] [lindex $tokens 2] $line]
            }
            default {error "merge: line $number: cannot read \"$line\""}
        }
    }
    if {$subckt eq ""} {error "merge: no .subckt"}
    if {!$ends} {error "merge: no .ends, the netlist is cut short"}
    if {![llength $devices]} {error "merge: no devices in $subckt"}
    return [dict create title $title subckt $subckt ports $ports devices $devices \
        capacitors $capacitors count $count other $other dropped 0.0]
}

# Capacitors are keyed by their two nets in sorted order, so parallel ones add
proc merge::add_capacitor {var a b value} {
    upvar 1 $var capacitors
    if {$a eq $b} {return $value}
    set key [lsort [list $a $b]]
    if {[dict exists $capacitors $key]} {
        dict set capacitors $key [expr {[dict get $capacitors $key] + $value}]
    } else {
        dict set capacitors $key $value
    }
    return 0.0
}

# Couplings under the floor go to ground at both ends, where they add to each
# net's own load. Magic's couplings of a tenth of a femtofarad between channel
# tracks made the merged core run three times slower than the schematic, for
# under 0.1% of the frequency.
proc merge::ground_small {netlistVar} {
    variable ground
    variable coupling_floor
    upvar 1 $netlistVar netlist
    if {$ground ni [dict get $netlist ports]} {
        error "merge: no ground port $ground"
    }
    set capacitors [dict get $netlist capacitors]
    set moved 0
    dict for {key value} $capacitors {
        if {$value >= $coupling_floor || $ground in $key} continue
        dict unset capacitors $key
        foreach net $key {add_capacitor capacitors $net $ground $value}
        incr moved
    }
    dict set netlist capacitors $capacitors
    return $moved
}

# Parallel fingers: same model, gate, bulk, l and other parameters, with drain
# and source in either order. A finger written the other way round is turned,
# so its source area and perimeter go to the merged device's drain.
proc merge::fingers {devices} {
    variable summed
    set groups [dict create]
    set order {}
    foreach device $devices {
        if {[dict get $device kind] ne "mos"} {
            lappend order [list single [llength $order] $device]
            continue
        }
        lassign [dict get $device nets] d g s b
        set params [dict get $device params]
        set fixed [dict remove $params {*}$summed m]
        set key [list [dict get $device model] [lsort [list $d $s]] $g $b [lsort -stride 2 $fixed]]
        if {![dict exists $groups $key]} {
            dict set groups $key $device
            lappend order [list group $key]
            foreach name $summed {dict set groups $key params $name 0.0}
            set drain $d
        } else {
            set drain [lindex [dict get $groups $key nets] 0]
        }
        set turned [expr {$d ne $drain}]
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1.0}]
        set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1.0}]
        dict set params ng $ng
        foreach name $summed {
            set from $name
            if {$turned} {set from [string map {as ad ad as ps pd pd ps} $name]}
            set value [expr {[dict exists $params $from] ? [dict get $params $from] : 0.0}]
            dict set groups $key params $name [expr {[dict get $groups $key params $name] + $m * $value}]
        }
        dict set groups $key params [dict remove [dict get $groups $key params] m]
    }
    set result {}
    foreach entry $order {
        if {[lindex $entry 0] eq "single"} {
            lappend result [lindex $entry 2]
        } else {
            lappend result [dict get $groups [lindex $entry 1]]
        }
    }
    return $result
}

# Series segments: a net that is no port and joins exactly two segments of one
# model, width and bulk, and no other device, is removed and the segments become
# one with their lengths summed. Its capacitors move to the two ends in
# proportion to the length on the far side, as a distributed line's would.
proc merge::segments {netlistVar} {
    upvar 1 $netlistVar netlist
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set capacitors [dict get $netlist capacitors]
    set dropped [dict get $netlist dropped]
    set joined 0
    # Every pass joins one pair, so the device count at the start bounds the passes
    set passes [llength $devices]
    for {set pass 0} {$pass <= $passes} {incr pass} {
        set uses [dict create]
        set index 0
        foreach device $devices {
            set nets [dict get $device nets]
            for {set i 0} {$i < [llength $nets]} {incr i} {
                dict lappend uses [lindex $nets $i] [list $index $i]
            }
            incr index
        }
        foreach line [dict get $netlist other] {
            foreach net [lrange $line 0 1] {dict lappend uses $net other}
        }
        set found ""
        dict for {net list} $uses {
            if {$net in $ports || [llength $list] != 2 || "other" in $list} continue
            lassign $list first second
            lassign $first i pi
            lassign $second j pj
            if {$i == $j || $pi == 2 || $pj == 2} continue
            set a [lindex $devices $i]
            set b [lindex $devices $j]
            if {[dict get $a kind] ne "resistor" || [dict get $b kind] ne "resistor"} continue
            if {[dict get $a model] ne [dict get $b model]} continue
            if {[dict get $a params w] != [dict get $b params w]} continue
            if {[lindex [dict get $a nets] 2] ne [lindex [dict get $b nets] 2]} continue
            set found [list $net $i $pi $j $pj]
            break
        }
        if {$found eq ""} break
        lassign $found net i pi j pj
        set a [lindex $devices $i]
        set b [lindex $devices $j]
        set left [lindex [dict get $a nets] [expr {1 - $pi}]]
        set right [lindex [dict get $b nets] [expr {1 - $pj}]]
        set la [dict get $a params l]
        set lb [dict get $b params l]
        set total [expr {$la + $lb}]
        dict set a nets [list $left $right [lindex [dict get $a nets] 2]]
        dict set a params l $total
        foreach key [dict keys $capacitors] {
            if {$net ni $key} continue
            set value [dict get $capacitors $key]
            set far [lindex $key [expr {[lindex $key 0] eq $net}]]
            dict unset capacitors $key
            set dropped [expr {$dropped + [add_capacitor capacitors $left $far [expr {$value * $lb / $total}]]}]
            set dropped [expr {$dropped + [add_capacitor capacitors $right $far [expr {$value * $la / $total}]]}]
        }
        set devices [lreplace [lreplace $devices $i $i $a] $j $j]
        incr joined
    }
    dict set netlist devices $devices
    dict set netlist capacitors $capacitors
    dict set netlist dropped $dropped
    return $joined
}

proc merge::device_line {device} {
    set line "[dict get $device name] [join [dict get $device nets]] [dict get $device model]"
    set params [dict get $device params]
    set kind [dict get $device kind]
    foreach {key value} $params {
        if {$kind eq "other" || $key ni {w l as ad ps pd ng m}} {
            append line " $key=$value"
        } elseif {$key in {as ad}} {
            append line " $key=[format_scaled $value p]"
        } elseif {$key eq "ng" || $key eq "m"} {
            append line " $key=[expr {round($value)}]"
        } else {
            append line " $key=[format_scaled $value u]"
        }
    }
    return $line
}

proc merge::write {netlist} {
    set out {}
    lappend out "[dict get $netlist title], parallel fingers and series segments merged"
    lappend out ".subckt [dict get $netlist subckt] [join [dict get $netlist ports]]"
    foreach device [dict get $netlist devices] {lappend out [device_line $device]}
    set index 0
    dict for {key value} [dict get $netlist capacitors] {
        lappend out "C$index [join $key] [format %.6g $value]"
        incr index
    }
    foreach line [dict get $netlist other] {lappend out [lindex $line 2]}
    lappend out ".ends [dict get $netlist subckt]"
    return [join $out \n]\n
}

proc merge::total_capacitance {capacitors} {
    set sum 0.0
    dict for {key value} $capacitors {set sum [expr {$sum + $value}]}
    return $sum
}

# Merges the text of one netlist; returns the merged text and a summary
proc merge::text {text} {
    set netlist [parse $text]
    set before [dict create devices [llength [dict get $netlist devices]] \
        capacitors [dict get $netlist count] \
        farads [total_capacitance [dict get $netlist capacitors]]]
    dict set netlist devices [fingers [dict get $netlist devices]]
    segments netlist
    set grounded [ground_small netlist]
    set summary [format "%d devices into %d, %d capacitors into %d with %d small couplings grounded, %.4g fF from %.4g fF" \
        [dict get $before devices] [llength [dict get $netlist devices]] \
        [dict get $before capacitors] [dict size [dict get $netlist capacitors]] $grounded \
        [expr {[total_capacitance [dict get $netlist capacitors]] * 1e15}] \
        [expr {[dict get $before farads] * 1e15}]]
    return [list [write $netlist] $summary]
}

proc merge::run {input output} {
    if {![file exists $input]} {error "merge: no netlist $input"}
    set channel [open $input]
    set text [read $channel]
    close $channel
    lassign [text $text] merged summary
    set channel [open $output w]
    puts -nonewline $channel $merged
    close $channel
    return $summary
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    if {[catch {merge::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "[lindex $argv 1]: $message"
}
