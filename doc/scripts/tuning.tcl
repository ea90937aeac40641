# Tuning plot for the datasheet: frequency against vtune at every band code,
# transistors as points (the model bench's twelve runs) and the model as lines
# (`make model-curves` from the same runs' parameters).
# Usage: tclsh doc/scripts/tuning.tcl OUT.png "RUN LABEL" CORNER RUN_FOLDER [CORNER RUN_FOLDER ...]
# A run folder is the --out folder of a model bench run, or a whole sign-off
# run's build/signoff/huskel; the curves are read from build/model/curves_CORNER.txt.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join [file dirname [info script]] runs.tcl]
if {$argc < 4 || ($argc - 2) % 2} {
    puts stderr "usage: tclsh doc/scripts/tuning.tcl OUT.png LABEL CORNER RUN_FOLDER ..."
    exit 2
}
set png [lindex $argv 0]
set label [lindex $argv 1]
set folder [file join $root build plots]
file mkdir $folder

set plots {}
set colours {#1f77b4 #d62728 #2ca02c #9467bd}
set styles {1 2 3}
set index 0
foreach {corner run} [lrange $argv 2 end] {
    # transistor points from the bench's printed figures
    set log [file join $run spec model $corner command.log]
    set figures [run_figures $log]
    set curves [file join $root build model curves_$corner.txt]
    if {![file isfile $curves]} {
        puts stderr "no model curves $curves; run make model-curves first"
        exit 1
    }
    set vdd {}
    set channel [open [file join $run spec model $corner huskel_vco.params]]
    foreach line [split [read $channel] \n] {
        regexp {^corner_vdd\s+(\S+)$} $line -> vdd
    }
    close $channel
    if {![string is double -strict $vdd] || $vdd eq ""} {
        puts stderr "no corner_vdd in the parameters of $run"
        exit 1
    }
    set points [file join $folder tuning_$corner.dat]
    set channel [open $points w]
    foreach code {0 1 2 3} {
        foreach place {low mid high} vtune [list 0.1 [expr {$vdd / 2}] [expr {$vdd - 0.1}]] {
            set name f_code${code}_${place}_ghz
            if {![dict exists $figures $name]} {
                puts stderr "$log gives no $name"
                exit 1
            }
            puts $channel "$code $vtune [dict get $figures $name]"
        }
        puts $channel "\n"
    }
    close $channel
    set dash [lindex $styles $index]
    foreach code {0 1 2 3} colour $colours {
        set title [expr {$code == 0 ? "\"$corner model\"" : "\"\""}]
        lappend plots "\"$curves\" using 1:[expr {$code + 2}] with lines dt $dash lc rgb \"$colour\" title $title"
        set title [expr {$code == 0 ? "\"$corner transistors\"" : "\"\""}]
        lappend plots "\"$points\" index $code using 2:3 with points pt [expr {5 + 2 * $index}] lc rgb \"$colour\" title $title"
    }
    incr index
}

set script [file join $folder tuning.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo noenhanced size 720,480 font \",10\""
puts $channel "set output \"$png\""
puts $channel "set title \"Tuning at band codes 0 (top) to 3\\n$label\""
puts $channel "set xlabel \"vtune (V)\""
puts $channel "set ylabel \"Frequency (GHz)\""
puts $channel "set grid"
puts $channel "set key outside right"
puts $channel "plot [join $plots {, }]"
close $channel
if {[catch {exec gnuplot $script} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "wrote $png"
