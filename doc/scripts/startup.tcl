# Start-up plot for the datasheet: differential envelope, vgn and vgp after
# enable, from the startup bench's run folder of one sign-off run.
# Usage: tclsh doc/scripts/startup.tcl RUN_FOLDER CORNER "RUN LABEL" OUT.png

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root measure]
package require huskel_measure 1.0

if {$argc != 4} {
    puts stderr "usage: tclsh doc/scripts/startup.tcl RUN_FOLDER CORNER LABEL OUT.png"
    exit 2
}
lassign $argv run corner label png
set wave [file join $run spec startup $corner startup.dat]
set data [measure::read_wrdata $wave]
foreach {name column} {t time p v(xdut.tank_p) n v(xdut.tank_n) vgn v(vgn) vgp v(vgp) en v(en)} {
    set $name [measure::column $data $column]
}
set diff [lmap a $p b $n {expr {$a - $b}}]
set enable [lindex [measure::crossings $t $en [expr {[tcl::mathfunc::max {*}$en] / 2}] rise] 0]

# Tables for gnuplot, times from the enable edge in ns
set folder [file join $root build plots]
file mkdir $folder
set table [file join $folder startup_envelope.dat]
set channel [open $table w]
foreach point [measure::envelope $t $diff] {
    lassign $point time peak
    puts $channel [format "%.4f %.5f" [expr {($time - $enable) * 1e9}] $peak]
}
close $channel
set bias [file join $folder startup_bias.dat]
set channel [open $bias w]
set next [lindex $t 0]
foreach time $t gn $vgn gp $vgp {
    if {$time >= $next} {
        puts $channel [format "%.4f %.5f %.5f" [expr {($time - $enable) * 1e9}] $gn $gp]
        set next [expr {$time + 0.5e-9}]
    }
}
close $channel

set script [file join $folder startup.gp]
set channel [open $script w]
puts $channel [string map [list @PNG@ $png @ENV@ $table @BIAS@ $bias @TITLE@ "Start-up at $corner\\n$label"] {
set terminal pngcairo noenhanced size 720,420 font ",10"
set output "@PNG@"
set title "@TITLE@"
set xlabel "Time from enable (ns)"
set ylabel "Voltage (V)"
set key bottom right
set grid
plot "@ENV@" using 1:2 with lines lw 2 title "Differential peak", \
     "@BIAS@" using 1:2 with lines title "vgn", \
     "@BIAS@" using 1:3 with lines title "vgp"
}]
close $channel
if {[catch {exec gnuplot $script} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "wrote $png"
