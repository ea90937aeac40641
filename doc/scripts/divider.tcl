# Divider plot for the datasheet: I, Q and the f0/4 clock at 2.48 GHz, from
# the divider bench's run folder of one sign-off run.
# Usage: tclsh doc/scripts/divider.tcl RUN_FOLDER CORNER "RUN LABEL" OUT.png

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root measure]
package require huskel_measure 1.0

if {$argc != 4} {
    puts stderr "usage: tclsh doc/scripts/divider.tcl RUN_FOLDER CORNER LABEL OUT.png"
    exit 2
}
lassign $argv run corner label png
set data [measure::read_wrdata [file join $run spec divider $corner divider_2.48e9.dat]]
foreach {name column} {
    t time  i_p v(i_p)  i_n v(i_n)  q_p v(q_p)  q_n v(q_n)  div4 v(div4)
} {
    set $name [measure::column $data $column]
}

# 4 ns of steady division, from 20 ns
set folder [file join $root build plots]
file mkdir $folder
set table [file join $folder divider.dat]
set channel [open $table w]
foreach time $t ip $i_p in $i_n qp $q_p qn $q_n cmos $div4 {
    if {$time >= 20e-9 && $time <= 24e-9} {
        puts $channel [format "%.4f %.5f %.5f %.5f" [expr {($time - 20e-9) * 1e9}] \
            [expr {$ip - $in}] [expr {$qp - $qn}] $cmos]
    }
}
close $channel

set script [file join $folder divider.gp]
set channel [open $script w]
puts $channel [string map [list @PNG@ $png @DATA@ $table @TITLE@ "Divider at 2.48 GHz, $corner\\n$label"] {
set terminal pngcairo noenhanced size 720,420 font ",10"
set output "@PNG@"
set title "@TITLE@"
set xlabel "Time (ns)"
set ylabel "Voltage (V)"
set key outside bottom center horizontal
set grid
plot "@DATA@" using 1:2 with lines lw 2 title "I (differential)", \
     "@DATA@" using 1:3 with lines lw 2 title "Q (differential)", \
     "@DATA@" using 1:4 with lines title "f0/4 clock"
}]
close $channel
if {[catch {exec gnuplot $script} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "wrote $png"
