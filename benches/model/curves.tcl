# Tuning curves and supply current of the model, from a model bench run's parameters
#   tclsh benches/model/curves.tcl curves|supply DRIVER PARAMETERS OUTPUT

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root measure]
package require huskel_measure 1.0

if {[llength $argv] != 4 || [lindex $argv 0] ni {curves supply}} {
    puts stderr "usage: tclsh benches/model/curves.tcl curves|supply DRIVER PARAMETERS OUTPUT"
    exit 2
}
lassign $argv mode driver parameters output

proc fail {message} {
    puts stderr "curves: $message"
    exit 1
}

# Corner supply and reference from the parameter file
set channel [open $parameters]
foreach line [split [read $channel] \n] {
    if {[regexp {^(corner_vdd|reference_current)\s+(\S+)$} $line -> name value]} {
        set $name $value
    }
}
close $channel
foreach name {corner_vdd reference_current} {
    if {![info exists $name] || ![string is double -strict [set $name]]} {
        fail "$parameters gives no $name"
    }
}

# Points: code, vtune, vdd and iref a line
set points {}
if {$mode eq "curves"} {
    # 50 mV steps from 0.1 V, ending at vdd - 0.1 V
    set volts {}
    for {set k 0} {0.1 + 0.05 * $k < $corner_vdd - 0.1 - 1e-6} {incr k} {
        lappend volts [format %.3f [expr {0.1 + 0.05 * $k}]]
    }
    lappend volts [format %.3f [expr {$corner_vdd - 0.1}]]
    foreach code {0 1 2 3} {
        foreach vtune $volts {
            lappend points [list $code $vtune $corner_vdd $reference_current]
        }
    }
} else {
    # code 1 and vtune at the corner's vdd/2, vdd from 1.08 to 1.32 V
    for {set k 0} {$k <= 12} {incr k} {
        set supply [format %.2f [expr {1.08 + 0.02 * $k}]]
        lappend points [list 1 [expr {$corner_vdd / 2}] $supply $reference_current]
    }
}
set folder [file dirname [file normalize $output]]
file mkdir $folder
set list [file join $folder [file rootname [file tail $output]]_points.txt]
set channel [open $list w]
puts $channel [join $points \n]
close $channel

set log [file join $folder [file rootname [file tail $output]].log]
if {[catch {exec vvp -n $driver +huskel_vco_parameters=$parameters +points=$list \
        +vdd=$corner_vdd +iref=$reference_current > $log 2>@1} message]} {
    fail "the model did not run, see $log: $message"
}
set channel [open $log]
set text ""
foreach line [split [read $channel] \n] {
    if {[string match "* = *" $line]} {
        append text "$line\n"
    }
}
close $channel
set figures_path [file join $folder [file rootname [file tail $output]]_figures.txt]
set channel [open $figures_path w]
puts -nonewline $channel $text
close $channel
if {[catch {measure::read_figures $figures_path} figures]} {
    fail $figures
}

# Table
set channel [open $output w]
puts $channel "# Huskel VCO model, parameters from $parameters"
if {$mode eq "curves"} {
    puts $channel "# vtune (V) and frequency (GHz) at band codes 0 to 3"
    puts $channel [format "%-8s %10s %10s %10s %10s" vtune code0 code1 code2 code3]
    set count [expr {[llength $points] / 4}]
    for {set row 0} {$row < $count} {incr row} {
        set line [format "%-8s" [lindex $points $row 1]]
        foreach code {0 1 2 3} {
            set frequency [measure::figure $figures frequency_[expr {$code * $count + $row}]]
            append line [format " %10.5f" [expr {$frequency * 1e-9}]]
        }
        puts $channel $line
    }
} else {
    puts $channel "# vdd (V), supply current (mA, iref excluded) and frequency (GHz) at code 1, vtune at the corner's vdd/2"
    puts $channel [format "%-6s %10s %10s" vdd supply_ma f_ghz]
    set index 0
    foreach point $points {
        puts $channel [format "%-6s %10.4f %10.5f" [lindex $point 2] \
            [expr {[measure::figure $figures supply_$index] * 1e3}] \
            [expr {[measure::figure $figures frequency_$index] * 1e-9}]]
        incr index
    }
}
close $channel
puts "wrote $output"
