# Figures of one bench run, for the datasheet's scripts

set runs_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $runs_root measure]
package require huskel_measure 1.0

# A command bench's log also holds its own notes ("model: 4.9 CPU minutes at
# tt"), which are set aside; any other line that is not a figure fails in
# the measure package's reader.
proc run_figures {path} {
    global runs_root
    if {![file isfile $path]} {
        puts stderr "no bench log $path"
        exit 1
    }
    set channel [open $path]
    set kept [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\w+: }]
    close $channel
    set copy [file join $runs_root build plots figures.txt]
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts $channel [join $kept \n]
    close $channel
    if {[catch {measure::read_figures $copy} figures]} {
        puts stderr "$path: $figures"
        exit 1
    }
    return $figures
}
