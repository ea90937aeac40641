# Band-select testbench: the logic around the VCO model on every parameter file

set root [pwd]
lappend auto_path [file join $root measure]
package require huskel_measure 1.0

proc fail {message} {
    puts stderr "band_select testbench: $message"
    exit 1
}

source [file join $root benches band_select folder.tcl]
set folder [work_folder testbench.tcl $argv]

# Parameter file, its cases and how many there are
set runs {
    tt           {corner enable_drop clock_stall reference16} 13 standard
    ss_cold      {corner}                         8  standard
    ss_hot       {corner overlap_edge}            10 standard
    ff_cold      {corner}                         8  standard
    tt_edges     {overlap2 rising_low}            2  standard
    rising_whole {rising_whole}                   2  standard
    late_start   {late_start}                     1  quick
}

# The quick build settles for 200 ns behind a 20 ns loop filter, less than
# the late start's 290 ns.
set builds {
    standard {}
    quick    {-Ptestbench.SETTLE_CYCLES=8 -Ptestbench.FILTER_TAU=20e-9}
}
foreach {build options} $builds {
    set program($build) [file join $folder testbench_$build.vvp]
    if {[catch {
        exec iverilog -g2012 {*}$options -o $program($build) [file join $root model huskel_vco.sv] \
            [file join $root rtl band_select.sv] [file join $root benches band_select testbench.sv] 2>@1
    } message]} {
        fail "iverilog stopped: $message"
    }
}

set logs {}
foreach {name groups count build} $runs {
    set parameters [file join $root tests cases band_select $name.params]
    set log [file join $folder $name.log]
    set plusargs [lmap group $groups {string cat + $group}]
    if {[catch {
        exec vvp -n $program($build) +huskel_vco_parameters=$parameters +label=$name {*}$plusargs > $log 2>@1
    } message]} {
        fail "vvp stopped on $name: $message (see $log)"
    }
    if {[catch {measure::testbench_log $log $count} result]} {
        fail $result
    }
    lappend logs $result
}

if {[catch {
    set misses [measure::testbench_misses [file join $root benches band_select misses.txt]]
    set summary [measure::testbench_summary $logs $misses]
} message]} {
    fail $message
}
foreach figure {search_time_us worst_margin_mhz} {
    if {![dict exists $summary $figure]} {
        fail "no case gave $figure"
    }
}

foreach note [dict get $summary notes] {
    puts "note: $note"
}
measure::report failures [dict get $summary failures]
measure::report misses [dict get $summary misses]
measure::report cases [dict get $summary cases]
measure::report search_time_us [dict get $summary search_time_us]
measure::report worst_margin_mhz [dict get $summary worst_margin_mhz]
