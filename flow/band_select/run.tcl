# Stock OpenROAD flow on the band-select logic, and its figures

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root measure]
package require huskel_measure 1.0

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Work folder
set out ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "--out"} {
    set out [lindex $argv 1]
} elseif {[llength $argv]} {
    fail "usage: tclsh flow/band_select/run.tcl \[--out DIR\]"
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set out $env(SIGNOFF_DIR)
}
if {$out eq ""} {
    fail "no work folder: give --out DIR, or set SIGNOFF_DIR"
}
set out [file normalize $out]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# The flow's own outputs from an earlier run would let make skip steps.
set config [file join $here config.mk]
foreach part {logs objects reports results} {
    file delete -force [file join $out $part ihp-sg13g2 band_select]
}
file mkdir $out
set env(TMPDIR) /tmp

set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$out]

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-20 end] \n]
        fail "[lindex $args 0] stopped, see $log"
    }
}

# Flow to routing and fill
run [file join $out flow.log] {*}$make route

# Settings as the flow read them
set settings [dict create]
set channel [open |[list {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES \
    print-RCX_RULES print-RESULTS_DIR print-LOG_DIR]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
close $channel
foreach name {SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES RESULTS_DIR LOG_DIR} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "the flow gives no $name"
    }
}
set results [dict get $settings RESULTS_DIR]

# Timing at each corner alone, from the routed database
# OpenROAD runs in the work folder, so that nothing it writes lands in the
# project.
cd $out
foreach corner {slow fast} {
    set env(BAND_SELECT_ODB) [file join $results 5_route.odb]
    set env(BAND_SELECT_LIB) [dict get $settings [string toupper $corner]_LIB_FILES]
    set env(BAND_SELECT_SDC) [file join $here band_select.sdc]
    set env(BAND_SELECT_RCX) [dict get $settings RCX_RULES]
    set env(BAND_SELECT_SPEF) [file join $out band_select_$corner.spef]
    run [file join $out timing_$corner.log] openroad -exit -no_init -threads 1 \
        [file join $here timing.tcl]
}

# Figures
if {[catch {
    foreach corner {slow fast} {
        set slack($corner) [measure::flow_slack [file join $out timing_$corner.log]]
    }
    set violations [measure::flow_violations [file join [dict get $settings LOG_DIR] 5_2_route.log]]
    set design [measure::flow_cells [file join $out timing_slow.log]]
} message]} {
    fail $message
}
foreach corner {slow fast} {
    measure::report setup_slack_${corner}_ns [dict get $slack($corner) setup]
    measure::report hold_slack_${corner}_ns [dict get $slack($corner) hold]
}
measure::report drc_violations $violations
# Logic cells, without fill and tap cells
measure::report cells [dict get $design cells]
measure::report area_um2 [dict get $design area]
