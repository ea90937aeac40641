# Failures, misses, cases and figures of the band-select testbench's logs

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0

set scratch [file join $cases tmp]
file mkdir $scratch

proc log {name} {
    measure::testbench_log [file join $::cases $name]
}

proc summary {names {misses {}}} {
    measure::testbench_summary [lmap name $names {log $name}] $misses
}

proc figures {summary} {
    lmap key {failures misses cases search_time_us worst_margin_mhz} {dict get $summary $key}
}

# Good logs with the good log's text, edited
proc edited {name args} {
    set channel [open [file join $::cases testbench_good.log]]
    set text [read $channel]
    close $channel
    makeFile [string map $args $text] $name $::scratch
}

set misses [measure::testbench_misses [file join $cases testbench_misses.txt]]

# Known answers

test testbench_log-1.1 {cases in order with their checks and failed checks} -body {
    set parsed [log testbench_good.log]
    list [dict get $parsed order] [lmap name [dict get $parsed order] {
        list [dict get $parsed cases $name checks] [dict get $parsed cases $name failed]
    }]
} -result {{tt_ism_2480 tt_below ss_hot_above} {{3 1} {3 2} {2 0}}}

test testbench_log-1.2 {figures belong to their own case} -body {
    set parsed [log testbench_good.log]
    list [dict get $parsed cases tt_ism_2480 figures] [dict get $parsed cases ss_hot_above figures]
} -result {{search_time_us 21.5 margin_mhz 3.25} {}}

test testbench_log-1.3 {unknown outputs in a result line are read, not refused} -body {
    set parsed [log testbench_reset.log]
    lmap name [dict get $parsed order] {dict get $parsed cases $name failed}
} -result {1 2}

test testbench_summary-1.1 {failed checks, cases, the longest search and the smallest margin} -body {
    figures [summary testbench_good.log]
} -result {3 0 3 22.75 3.25}

test testbench_summary-1.2 {the same with the cases in the other order} -body {
    figures [summary testbench_swapped.log]
} -result {3 0 3 22.75 3.25}

test testbench_summary-1.3 {a listed miss that fails counts as a miss, not as failures} -body {
    figures [summary testbench_good.log $misses]
} -result {1 1 3 22.75 3.25}

test testbench_summary-1.4 {a listed miss that passes gives a note} -body {
    dict get [summary testbench_good.log $misses] notes
} -result {{listed miss ss_hot_above passed}}

test testbench_summary-1.5 {two logs add up} -body {
    set summary [summary {testbench_good.log testbench_reset.log}]
    list [dict get $summary failures] [dict get $summary cases]
} -result {6 5}

test testbench_summary-1.6 {a log without figures gives none} -body {
    set summary [summary testbench_reset.log]
    list [dict get $summary failures] [dict exists $summary search_time_us] [dict exists $summary worst_margin_mhz]
} -result {3 0 0}

test testbench_misses-1.1 {names and reasons, blank and comment lines skipped} -body {
    set misses
} -result {tt_below {the margin output reads two counts high} ss_hot_above {passes in the good log}}

# Broken logs

test testbench_log-2.1 {a garbled figure fails} -body {
    log testbench_garbled.log
} -returnCodes error -match glob -result {measure: *testbench_garbled.log:16: margin_mhz is not a finite number: "7..5"}

test testbench_log-2.2 {a truncated log fails} -body {
    log testbench_truncated.log
} -returnCodes error -match glob -result {measure: *testbench_truncated.log: the log stops before its end line}

test testbench_log-2.3 {a missing log fails} -body {
    log no_such_testbench.log
} -returnCodes error -match glob -result {measure: *no such file}

test testbench_log-2.4 {a line from a crash fails} -setup {
    set path [edited crash.log "end cases=3" "FATAL: model/huskel_vco.sv:92: huskel_vco: cannot open parameter file no_such.params\nend cases=3"]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile crash.log $scratch
} -returnCodes error -match glob -result {measure: *crash.log:22: not understood: "FATAL: *"}

test testbench_log-2.5 {an end line with another case count fails} -setup {
    set path [edited count.log "end cases=3" "end cases=4"]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile count.log $scratch
} -returnCodes error -match glob -result {measure: *the end line gives 4 cases but the log holds 3}

test testbench_log-2.6 {fewer cases than asked for fail} -body {
    measure::testbench_log [file join $cases testbench_good.log] 4
} -returnCodes error -match glob -result {measure: *3 cases ran, 4 were asked for}

test testbench_log-2.7 {a case without its result fails} -setup {
    set path [edited result.log "result tt_below band=3 no_code=0 margin=2 search_us=22.7500\n" ""]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile result.log $scratch
} -returnCodes error -match glob -result {measure: *case tt_below has 0 result lines, not 1}

test testbench_log-2.8 {a result given twice fails} -setup {
    set path [edited twice.log "result tt_below band=3 no_code=0 margin=2 search_us=22.7500\n" \
        "result tt_below band=3 no_code=0 margin=2 search_us=22.7500\nresult tt_below band=3 no_code=0 margin=2 search_us=22.7500\n"]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile twice.log $scratch
} -returnCodes error -match glob -result {measure: *case tt_below has 2 result lines, not 1}

test testbench_log-2.9 {a case without checks fails} -setup {
    set path [edited bare.log "check ss_hot_above pass done rises within 3000 reference cycles of start\ncheck ss_hot_above pass no_code is high\n" ""]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile bare.log $scratch
} -returnCodes error -match glob -result {measure: *case ss_hot_above has no check}

test testbench_log-2.10 {a check of another case fails} -setup {
    set path [edited other.log "check tt_below fail no_code is high" "check tt_ism_2480 fail no_code is high"]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile other.log $scratch
} -returnCodes error -match glob -result {measure: *a line of case tt_ism_2480 inside case "tt_below"}

test testbench_log-2.11 {a case that runs twice fails} -setup {
    set path [edited again.log "ss_hot_above" "tt_below"]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile again.log $scratch
} -returnCodes error -match glob -result {measure: *case tt_below runs twice}

test testbench_log-2.12 {an unknown figure or one given twice fails} -setup {
    set unknown [edited unknown.log "margin_mhz 7.5000" "margin_db 7.5000"]
    set twice [edited figure.log "margin_mhz 7.5000" "margin_mhz 7.5000\nfigure tt_below margin_mhz 7.5000"]
} -body {
    list [catch {measure::testbench_log $unknown} one] [string match {*not understood*} $one] \
        [catch {measure::testbench_log $twice} two] [string match {*margin_mhz of case tt_below is given twice} $two]
} -cleanup {
    removeFile unknown.log $scratch
    removeFile figure.log $scratch
} -result {1 1 1 1}

test testbench_log-2.13 {a check without its outcome or text fails} -setup {
    set path [edited outcome.log "check tt_below fail no_code is high" "check tt_below no_code is high"]
    set empty [edited text.log "check tt_below fail no_code is high" "check tt_below fail"]
} -body {
    list [catch {measure::testbench_log $path} one] [string match {*not understood*} $one] \
        [catch {measure::testbench_log $empty} two] [string match {*not understood*} $two]
} -cleanup {
    removeFile outcome.log $scratch
    removeFile text.log $scratch
} -result {1 1 1 1}

test testbench_log-2.14 {a line after the end line fails} -setup {
    set path [edited tail.log "end cases=3" "end cases=3\ncheck tt_below pass late"]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile tail.log $scratch
} -returnCodes error -match glob -result {measure: *a line after the end line*}

test testbench_log-2.15 {a garbled truth line fails} -setup {
    set path [edited truth.log "low_tune_mhz=2578.5119" "low_tune_mhz=NaN"]
} -body {
    measure::testbench_log $path
} -cleanup {
    removeFile truth.log $scratch
} -returnCodes error -match glob -result {measure: *truth holds "NaN" at index 0*}

# Broken lists and runs

test testbench_summary-2.1 {a listed miss that no log holds fails} -body {
    summary testbench_good.log [dict create tt_above {never run}]
} -returnCodes error -result {measure: listed miss tt_above is no case of these runs}

test testbench_summary-2.2 {a case in two logs fails} -body {
    summary {testbench_good.log testbench_swapped.log}
} -returnCodes error -match glob -result {measure: case * runs twice}

test testbench_misses-2.1 {a listed miss without its reason fails} -setup {
    set path [makeFile "tt_below\n" reasonless.txt $scratch]
} -body {
    measure::testbench_misses $path
} -cleanup {
    removeFile reasonless.txt $scratch
} -returnCodes error -match glob -result {measure: *reasonless.txt:1: not a "name # reason" line: "tt_below"}

test testbench_misses-2.2 {a name listed twice fails} -setup {
    set path [makeFile "tt_below # one\ntt_below # two\n" listed.txt $scratch]
} -body {
    measure::testbench_misses $path
} -cleanup {
    removeFile listed.txt $scratch
} -returnCodes error -match glob -result {measure: *listed.txt:2: tt_below is listed twice}

cleanupTests
file delete -force $scratch
