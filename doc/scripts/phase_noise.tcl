# Phase-noise plot for the datasheet: the estimate and its terms against
# offset, one phase-noise bench run per offset at one corner.
# Usage: tclsh doc/scripts/phase_noise.tcl OUT.png "RUN LABEL" CORNER RUN_FOLDER...
# Every phase-noise bench run at CORNER under each RUN_FOLDER (spec/*/CORNER)
# gives its offset (offset_hz) and the estimate's terms there.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join [file dirname [info script]] runs.tcl]
if {$argc < 4} {
    puts stderr "usage: tclsh doc/scripts/phase_noise.tcl OUT.png LABEL CORNER RUN_FOLDER..."
    exit 2
}
lassign $argv png label corner
set logs {}
foreach run [lrange $argv 3 end] {
    lappend logs {*}[glob -nocomplain [file join $run spec phase_noise* $corner command.log]]
}
if {[llength $logs] < 2} {
    puts stderr "found [llength $logs] phase-noise runs at $corner, a plot needs two or more"
    exit 1
}
set folder [file join $root build plots]
file mkdir $folder

proc dbc {value} {expr {10.0 ** ($value / 10.0)}}

set rows {}
foreach log $logs {
    set figures [run_figures $log]
    foreach name {offset_hz l_1mhz_dbc white_dbc push_dbc push_iref_n_dbc push_iref_p_dbc push_vtune_dbc push_varactor_p_dbc push_varactor_n_dbc} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            puts stderr "$log gives no $name"
            exit 1
        }
    }
    # the flicker upconversion is what the total holds beyond white and FM
    dict with figures {
        set rest [expr {[dbc $l_1mhz_dbc] - [dbc $white_dbc] - [dbc $push_dbc]}]
        # rounding of the printed terms leaves nothing to plot where it is negligible
        set flicker NaN
        if {$rest > 1e-3 * [dbc $l_1mhz_dbc]} {
            set flicker [expr {10.0 * log10($rest)}]
        }
        set varactors [expr {10.0 * log10([dbc $push_varactor_p_dbc] + [dbc $push_varactor_n_dbc])}]
        lappend rows [list $offset_hz $l_1mhz_dbc $white_dbc $flicker $push_iref_n_dbc $push_iref_p_dbc $push_vtune_dbc $varactors]
    }
}
set rows [lsort -real -index 0 $rows]
set table [file join $folder phase_noise_$corner.dat]
set channel [open $table w]
foreach row $rows {puts $channel [join $row " "]}
close $channel

set script [file join $folder phase_noise.gp]
set channel [open $script w]
# The flicker upconversion is drawn only where it shows in the total
set flicker_line ""
if {[llength [lsearch -all -not -exact [lmap row $rows {lindex $row 3}] NaN]]} {
    set flicker_line "     \"\" using 1:4 with linespoints title \"Flicker upconversion\", \\\n"
}
puts $channel [string map [list @PNG@ $png @DAT@ $table @FLICKER@ $flicker_line @TITLE@ "Phase-noise estimate at $corner\\n$label"] {
set terminal pngcairo noenhanced size 720,460 font ",10"
set output "@PNG@"
set title "@TITLE@"
set logscale x
set xrange [1e5:1e7]
set xlabel "Offset (Hz)"
set ylabel "L (dBc/Hz), estimate"
set grid
set key outside right
set datafile missing "NaN"
plot "@DAT@" using 1:2 with linespoints lw 2 title "Total", \
     "" using 1:3 with linespoints title "White (ISF)", \
@FLICKER@     "" using 1:5 with linespoints title "IREF,N FM", \
     "" using 1:6 with linespoints title "IREF,P FM", \
     "" using 1:7 with linespoints title "vtune FM", \
     "" using 1:8 with linespoints title "Varactor gates FM"
}]
close $channel
if {[catch {exec gnuplot $script} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "wrote $png"
