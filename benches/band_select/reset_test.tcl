# Band-select reset test in Icarus: no unknown output from reset through a search

set root [pwd]
lappend auto_path [file join $root measure]
package require huskel_measure 1.0

proc fail {message} {
    puts stderr "band_select reset test: $message"
    exit 1
}

source [file join $root benches band_select folder.tcl]
set folder [work_folder reset_test.tcl $argv]

set program [file join $folder reset_test.vvp]
set log [file join $folder reset_test.log]
if {[catch {
    exec iverilog -g2012 -o $program [file join $root rtl band_select.sv] \
        [file join $root benches band_select reset_test.sv] 2>@1
} message]} {
    fail "iverilog stopped: $message"
}
if {[catch {exec vvp -n $program > $log 2>@1} message]} {
    fail "vvp stopped: $message (see $log)"
}

# Power-up and mid-search
if {[catch {
    set summary [measure::testbench_summary [list [measure::testbench_log $log 2]] {}]
} message]} {
    fail $message
}
measure::report failures [dict get $summary failures]
