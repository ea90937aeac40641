# Slack, router violations, cells and area of the band-select flow

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0

# Slack

test flow-slack-1.1 {setup from max and hold from min} -body {
    measure::flow_slack [file join $cases flow_timing.log]
} -result {setup 0.1509 hold 0.2286}

test flow-slack-1.2 {min first and a negative setup slack keep their places and sign} -body {
    measure::flow_slack [file join $cases flow_timing_swapped.log]
} -result {hold 0.0754 setup -0.0421}

test flow-slack-1.3 {a missing log fails} -body {
    measure::flow_slack [file join $cases flow_no_such.log]
} -returnCodes error -match glob -result {measure: *no such file}

test flow-slack-1.4 {a log without slack fails} -body {
    measure::flow_slack [file join $cases flow_route.log]
} -returnCodes error -match glob -result {measure: *no worst slack max}

test flow-slack-1.5 {a unit after the slack fails} -body {
    measure::flow_slack [file join $cases flow_timing_garbled.log]
} -returnCodes error -match glob -result {measure: *:1: not a worst slack line*}

test flow-slack-1.6 {an unconstrained design fails} -body {
    measure::flow_slack [file join $cases flow_timing_unconstrained.log]
} -returnCodes error -match glob -result {measure: *worst slack max is not a finite number*}

test flow-slack-1.7 {a second setup slack fails} -body {
    measure::flow_slack [file join $cases flow_timing_twice.log]
} -returnCodes error -match glob -result {measure: *:3: worst slack max is given twice}

# Router violations

test flow-violations-1.1 {the count after the last iteration} -body {
    measure::flow_violations [file join $cases flow_route.log]
} -result 0

test flow-violations-1.2 {the last run's last count, neither the least nor the most} -body {
    measure::flow_violations [file join $cases flow_route_rerun.log]
} -result 2

test flow-violations-1.3 {a log cut inside a run fails} -body {
    measure::flow_violations [file join $cases flow_route_cut.log]
} -returnCodes error -match glob -result {measure: *no completed detailed routing*}

test flow-violations-1.4 {a garbled count fails} -body {
    measure::flow_violations [file join $cases flow_route_garbled.log]
} -returnCodes error -match glob -result {measure: *:2: not a violation count*}

test flow-violations-1.5 {a log without counts fails} -body {
    measure::flow_violations [file join $cases flow_timing.log]
} -returnCodes error -match glob -result {measure: *no violation count}

test flow-violations-1.6 {a missing log fails} -body {
    measure::flow_violations [file join $cases flow_no_such.log]
} -returnCodes error -match glob -result {measure: *no such file}

# Cells and area

test flow-cells-1.1 {logic cells without fill, and the design area} -body {
    measure::flow_cells [file join $cases flow_timing.log]
} -result {cells 1272 area 15983.0}

test flow-cells-1.2 {tap cells are left out too} -body {
    measure::flow_cells [file join $cases flow_cells_tap.log]
} -result {cells 37 area 812.5}

test flow-cells-1.3 {a garbled count fails} -body {
    measure::flow_cells [file join $cases flow_cells_garbled.log]
} -returnCodes error -match glob -result {measure: *:4: not a cell usage row*}

test flow-cells-1.4 {rows that miss the total fail} -body {
    measure::flow_cells [file join $cases flow_cells_short.log]
} -returnCodes error -match glob -result {measure: *rows add up to 4758, not the total of 5606}

test flow-cells-1.5 {a log without the design area fails} -body {
    measure::flow_cells [file join $cases flow_timing_swapped.log]
} -returnCodes error -match glob -result {measure: *no design area}

test flow-cells-1.6 {a missing log fails} -body {
    measure::flow_cells [file join $cases flow_no_such.log]
} -returnCodes error -match glob -result {measure: *no such file}

cleanupTests
