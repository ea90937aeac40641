# Merging of Magic's fingers and segments (layout/merge.tcl)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root layout merge.tcl]
source $script

set scratch [file join $cases tmp]
file mkdir $scratch

# Numbers agree to 1 part in 1e6, nested lists element by element
proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    if {[llength $expected] > 1} {
        foreach want $expected got $actual {
            if {![close_to $want $got]} {return 0}
        }
        return 1
    }
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($actual - $expected) <= 1e-6 * abs($expected)}]
    }
    return [expr {$expected eq $actual}]
}
customMatch close close_to

proc merged {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return [merge::parse [lindex [merge::text $text] 0]]
}

proc device {netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {return $device}
    }
    error "no device $name"
}

proc sizes {netlist name keys} {
    set params [dict get [device $netlist $name] params]
    lmap key $keys {dict get $params $key}
}

proc capacitor {netlist a b} {
    dict get [dict get $netlist capacitors] [lsort [list $a $b]]
}

# Fingers

test merge-1.1 {three fingers, one turned, become one device} -body {
    set netlist [merged merge_cell.spice]
    list [dict get [device $netlist X0] nets] [sizes $netlist X0 {w ng ad as pd ps l}]
} -match close -result {{a g vss vss} {12e-6 3 2.28e-12 1.1e-12 13.14e-6 6.5e-6 0.13e-6}} 

test merge-1.2 {a finger on another bulk and one of another length stay apart} -body {
    set netlist [merged merge_cell.spice]
    list [dict get [device $netlist X3] nets] [sizes $netlist X3 {w ng}] [sizes $netlist X4 {w l ng}]
} -match close -result {{a g vss vdd} {4e-6 1} {4e-6 0.26e-6 1}}

test merge-1.3 {two PMOS fingers} -body {
    sizes [merged merge_cell.spice] X5 {w ng as ad}
} -match close -result {4e-6 2 0.76e-12 0.76e-12}

test merge-1.4 {device count and names} -body {
    lmap device [dict get [merged merge_cell.spice] devices] {dict get $device name}
} -result {X0 X3 X4 X5 X7 X10 X11 X12 X13 X14 X15 X16}

# Segments

test merge-2.1 {three rppd segments in series become one of the summed length} -body {
    set netlist [merged merge_cell.spice]
    list [dict get [device $netlist X7] nets] [sizes $netlist X7 {l w}]
} -match close -result {{a b vss} {35e-6 0.5e-6}}

test merge-2.2 {segments of another width, on a MIM's net or on a port stay apart} -body {
    set netlist [merged merge_cell.spice]
    lmap name {X10 X11 X12 X13 X15 X16} {dict get [device $netlist $name] nets}
} -result {{a n1 vss} {n1 b vss} {a n2 vss} {n2 b vss} {a p vss} {p b vss}}

test merge-2.3 {a feed of nine rhigh segments becomes one, whatever the pass count} -body {
    set netlist [merged merge_feed.spice]
    list [llength [dict get $netlist devices]] [dict get [device $netlist X0] nets] \
        [sizes $netlist X0 {l w}] [capacitor $netlist tap vss] [capacitor $netlist gate vss]
} -match close -result {2 {tap gate vss} {90e-6 0.5e-6} 4.444444e-16 4.555556e-16}

test merge-2.4 {varactor fingers with source, drain and well on one net become one} -body {
    set netlist [merged merge_feed.spice]
    list [dict get [device $netlist X9] nets] [sizes $netlist X9 {w ng as ad ps pd}]
} -match close -result {{vt gate vt vt} {6e-6 3 1.02e-12 1.02e-12 5.24e-6 5.24e-6}}

# Capacitors

# The first two read the merging alone, with no coupling grounded
test merge-3.1 {parallel capacitors add, midpoints move to the ends by length} -setup {
    set merge::coupling_floor 0
} -cleanup {
    set merge::coupling_floor 1e-15
} -body {
    set netlist [merged merge_cell.spice]
    list [capacitor $netlist a vss] [capacitor $netlist b vss] [capacitor $netlist a b] \
        [capacitor $netlist b g] [capacitor $netlist body vss] [dict size [dict get $netlist capacitors]]
} -match close -result {4.1e-15 1.6e-15 0.1e-15 0.2e-15 0.1e-15 5}

test merge-3.2 {ports, title and the floating-net resistor are kept} -setup {
    set merge::coupling_floor 0
} -cleanup {
    set merge::coupling_floor 1e-15
} -body {
    set channel [open [file join $cases merge_cell.spice]]
    set text [read $channel]
    close $channel
    lassign [merge::text $text] out summary
    set lines [split $out \n]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -inline $lines Rfloat*] $summary
} -result {{* cell, extracted by Magic, parallel fingers and series segments merged} {.subckt cell a b g p vdd vss} {Rfloat0 body 0 1e15} {17 devices into 12, 7 capacitors into 5 with 0 small couplings grounded, 6.1 fF from 6.35 fF}}

test merge-3.3 {couplings under 1 fF move to vss at both ends, larger ones and ground caps stay} -body {
    set netlist [merged merge_coupling.spice]
    list [capacitor $netlist a vss] [capacitor $netlist b vss] [capacitor $netlist c vss] \
        [capacitor $netlist vdd vss] [capacitor $netlist a c] [capacitor $netlist b vdd] \
        [dict size [dict get $netlist capacitors]]
} -match close -result {0.6e-15 1.2e-15 0.9e-15 0.1e-15 2.5e-15 1e-15 6}

test merge-3.4 {parallel couplings are summed before the floor is applied} -body {
    set channel [open [file join $cases merge_coupling.spice]]
    set text [read $channel]
    close $channel
    lindex [merge::text $text] 1
} -result {1 devices into 1, 8 capacitors into 6 with 3 small couplings grounded, 6.3 fF from 5 fF}

test merge-3.5 {a cell with no vss port fails} -body {
    merge::run [file join $cases merge_noground.spice] [file join $scratch out.spice]
} -returnCodes error -result {merge: no ground port vss}

# Broken input

test merge-4.1 {a missing netlist fails} -body {
    merge::run [file join $cases no_such.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {merge: no netlist *no_such.spice}

test merge-4.2 {an empty netlist fails} -body {
    merge::run [file join $cases empty.dat] [file join $scratch out.spice]
} -returnCodes error -result {merge: no .subckt}

test merge-4.3 {a netlist cut short fails} -body {
    merge::run [file join $cases merge_short.spice] [file join $scratch out.spice]
} -returnCodes error -result {merge: no .ends, the netlist is cut short}

test merge-4.4 {a MOS with three nets fails} -body {
    merge::run [file join $cases merge_garbled.spice] [file join $scratch out.spice]
} -returnCodes error -result {merge: line 3: sg13_lv_nmos needs four nets}

test merge-4.5 {a size that is no number fails} -body {
    merge::run [file join $cases merge_number.spice] [file join $scratch out.spice]
} -returnCodes error -result {merge: not a number: 4x}

test merge-4.6 {the command exits with an error and writes nothing} -setup {
    file delete [file join $scratch out.spice]
} -body {
    set code [catch {exec tclsh $script [file join $cases merge_short.spice] [file join $scratch out.spice]} message]
    list $code [file exists [file join $scratch out.spice]]
} -result {1 0}

cleanupTests
