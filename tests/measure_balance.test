# Excursions about the mean and the worst tank node

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

set f0 2.44e9
set period [expr {1 / $f0}]

# m + a sin(x) + b cos(2x) averages m over a cycle. With |b| < a/4 its
# extremes sit at sin(x) = +-1, so the peak is a - b and the trough a + b.
# a = 0.35 and b = 0.1a give 100 * 0.2a / 0.9a = 22.22% either way round.
proc tank {mean a b seed} {
    global pi f0 period
    set t [uneven_times 0 [expr {20.5 * $period}] [expr {$period / 200}] $seed]
    list $t [sampled $t {$mean + $a * sin(2 * $pi * $f0 * $time) + $b * cos(4 * $pi * $f0 * $time)}]
}

# Excursions

set trough_larger [measure::excursions {*}[tank 0.6 0.35 0.035 21]]
set peak_larger [measure::excursions {*}[tank 0.6 0.35 -0.035 23]]

test excursions-1.1 {trough larger than the peak} -body {
    dict get $trough_larger asym_pct
} -match within -result {22.222 0.05}

test excursions-1.2 {peak larger than the trough} -body {
    dict get $peak_larger asym_pct
} -match within -result {22.222 0.05}

test excursions-1.3 {peak and trough keep their sides} -body {
    list [dict get $trough_larger peak] [dict get $trough_larger trough] \
        [dict get $peak_larger peak] [dict get $peak_larger trough]
} -match within -result {{0.315 0.385 0.385 0.315} 1e-4}

test excursions-1.4 {mean over whole cycles, not the midpoint of the extremes} -body {
    list [dict get $trough_larger mean] [dict get $peak_larger mean]
} -match within -result {{0.6 0.6} 1e-5}

test excursions-1.5 {a plain sine is balanced} -body {
    dict get [measure::excursions {*}[tank 0.6 0.35 0 25]] asym_pct
} -match within -result {0 0.05}

# The overall mean sits above m, so the rise at x = 0 is missed and
# rises at x = 2 pi k for k = 1 to 20 bound 19 cycles.
test excursions-1.6 {only whole cycles count} -body {
    dict get $trough_larger cycles
} -result 19

test excursions-1.7 {two whole cycles fail} -body {
    set t [uneven_times 0 [expr {3.1 * $period}] [expr {$period / 50}] 27]
    measure::excursions $t [sampled $t {sin(2 * $pi * $f0 * $time - 1)}]
} -returnCodes error -result {measure: excursions need at least 3 whole cycles, found 2}

# Worst node

test worst_asymmetry-1.1 {larger value second} -body {
    measure::worst_asymmetry {tank_p {asym_pct 3.0} tank_n {asym_pct 7.5}}
} -match within -result {{tank_n 7.5} 0}

test worst_asymmetry-1.2 {larger value first} -body {
    measure::worst_asymmetry {tank_n {asym_pct 7.5} tank_p {asym_pct 3.0}}
} -match within -result {{tank_n 7.5} 0}

# b = 0.05a gives 100 * 0.1a / 0.95a = 10.53%
set smaller [measure::excursions {*}[tank 0.6 0.35 0.0175 29]]
set larger $peak_larger

test worst_asymmetry-1.3 {measured nodes, larger second} -body {
    measure::worst_asymmetry [dict create tank_p $smaller tank_n $larger]
} -match within -result {{tank_n 22.222} 0.05}

test worst_asymmetry-1.4 {measured nodes, larger first} -body {
    measure::worst_asymmetry [dict create tank_n $larger tank_p $smaller]
} -match within -result {{tank_n 22.222} 0.05}

test worst_asymmetry-1.5 {the smaller node is measured right too} -body {
    dict get $smaller asym_pct
} -match within -result {10.526 0.05}

test worst_asymmetry-1.6 {no results fail} -body {
    measure::worst_asymmetry {}
} -returnCodes error -result {measure: no excursion results to compare}

test worst_asymmetry-1.7 {a result without asym_pct fails} -body {
    measure::worst_asymmetry {tank_p {asym_pct 3.0} tank_n {peak 0.3}}
} -returnCodes error -result {measure: result of node "tank_n" has no asym_pct}

test worst_asymmetry-1.8 {a non-numeric asym_pct fails} -body {
    measure::worst_asymmetry {tank_p {asym_pct 3.0} tank_n {asym_pct high}}
} -returnCodes error -match glob -result {measure: asym_pct of node tank_n is not a finite number*}

cleanupTests
