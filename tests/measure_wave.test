# Windows, crossings, frequency and cycle statistics

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

set f0 2.44e9
set period [expr {1 / $f0}]

# Windows

test window-1.1 {both ends are inclusive} -body {
    list [measure::window {0 1 2 3 4 5} {0 10 20 30 40 50} 1.5 4] \
        [measure::window {0 1 2 3 4 5} {0 10 20 30 40 50} 1 3]
} -result {{{2 3 4} {20 30 40}} {{1 2 3} {10 20 30}}}

test window-1.2 {a window holding one sample fails} -body {
    measure::window {0 1 2 3} {0 1 2 3} 0.5 1.5
} -returnCodes error -result {measure: window 0.5 s to 1.5 s holds 1 samples, at least 2 are needed}

test window-1.3 {a window past the trace fails} -body {
    measure::window {0 1 2 3} {0 1 2 3} 5 6
} -returnCodes error -match glob -result {measure: window 5.0 s to 6.0 s holds 0 samples*}

test window-1.4 {a reversed window fails} -body {
    measure::window {0 1 2 3} {0 1 2 3} 2 1
} -returnCodes error -match glob -result {measure: window starts at 2.0 s after it ends*}

test window-1.5 {time and signal of unequal length fail} -body {
    measure::window {0 1 2 3} {0 1 2} 0 3
} -returnCodes error -result {measure: time has 4 samples but the signal has 3}

# Crossings

test crossings-1.1 {interpolated rise and fall of a hand trace} -body {
    list [measure::crossings {0 1 2 3} {-1 1 3 -1} 0 rise] \
        [measure::crossings {0 1 2 3} {-1 1 3 -1} 0 fall] \
        [measure::crossings {0 1 2 3} {-1 1 3 -1} 0 both] \
        [measure::crossings {0 1 2 3} {-1 1 3 -1} 2 both]
} -result {0.5 2.75 {0.5 2.75} {1.5 2.25}}

# -cos rises through zero a quarter period in and falls at three quarters
set t [uneven_times 0 [expr {4 * $period}] [expr {$period / 60}] 5]
set v [sampled $t {-cos(2 * $pi * $f0 * $time)}]

test crossings-1.2 {rising crossings of a sine on an uneven grid} -body {
    measure::crossings $t $v 0 rise
} -match within -result [list [lmap k {0 1 2 3} {expr {($k + 0.25) * $period}}] [expr {$period * 1e-3}]]

test crossings-1.3 {falling crossings of the same sine} -body {
    measure::crossings $t $v 0 fall
} -match within -result [list [lmap k {0 1 2 3} {expr {($k + 0.75) * $period}}] [expr {$period * 1e-3}]]

test crossings-1.4 {a sample on the level gives a rise and a fall there} -body {
    measure::crossings {0 1 2} {-1 0 -1} 0 both
} -result {1.0 1.0}

test crossings-1.5 {an unknown edge fails} -body {
    measure::crossings $t $v 0 up
} -returnCodes error -result {measure: edge must be rise, fall or both, got "up"}

test crossings-1.6 {a non-numeric sample fails} -body {
    measure::crossings {0 1 2} {0 1.0e-9x 2} 0 rise
} -returnCodes error -match glob -result {measure: signal holds "1.0e-9x" at index 1*}

test crossings-1.7 {time that stalls fails} -body {
    measure::crossings {0 1 1 2} {0 1 2 3} 0 rise
} -returnCodes error -match glob -result {measure: time is not strictly increasing at index 2*}

# Frequency

set t [uneven_times 0 [expr {40 * $period}] [expr {$period / 50}] 7]
set v [sampled $t {0.6 + 0.4 * sin(2 * $pi * $f0 * $time + 0.3)}]

test frequency-1.1 {sine with an offset on an uneven grid} -body {
    measure::frequency $t $v
} -match within -result [list $f0 [expr {$f0 * 1e-4}]]

# Phase-continuous step from 2.0 GHz to 2.44 GHz at 10 ns
set t [uneven_times 0 30e-9 5e-12 9]
set v [sampled $t {
    $time < 10e-9 ? sin(2 * $pi * 2.0e9 * $time)
        : sin(2 * $pi * (2.0e9 * 10e-9 + $f0 * ($time - 10e-9)))
}]

test frequency-1.2 {a window picks the later frequency} -body {
    list [measure::frequency $t $v 0 9e-9] [measure::frequency $t $v 11e-9] \
        [measure::frequency $t $v 11e-9 30e-9]
} -match within -result [list [list 2.0e9 $f0 $f0] [expr {$f0 * 1e-4}]]

test frequency-1.3 {one and a half cycles fail} -body {
    set t [uneven_times 0 [expr {1.5 * $period}] [expr {$period / 50}]]
    measure::frequency $t [sampled $t {sin(2 * $pi * $f0 * $time)}]
} -returnCodes error -match glob -result {measure: frequency needs at least 3 rising crossings*found 2}

test frequency-1.4 {a flat trace fails} -body {
    measure::frequency {0 1 2 3} {1 1 1 1}
} -returnCodes error -match glob -result {measure: frequency needs at least 3*found 0}

# Cycles

set t [uneven_times 0 [expr {3.1 * $period}] [expr {$period / 60}] 11]
set v [sampled $t {-cos(2 * $pi * $f0 * $time)}]

test cycles-1.1 {bounds are the rising crossings of zero} -body {
    measure::cycles $t $v
} -match within -result [list [lmap k {0 1 2} {expr {($k + 0.25) * $period}}] [expr {$period * 1e-3}]]

test cycles-1.2 {bounds at another level} -body {
    measure::cycles $t $v 0.5
} -match within -result [list [lmap k {0 1 2} {expr {($k + 1.0 / 3) * $period}}] [expr {$period * 1e-3}]]

test cycles-1.3 {less than a whole cycle fails} -body {
    measure::cycles {0 1 2 3} {-1 1 1 -1}
} -returnCodes error -match glob -result {measure: found 1 rising crossings of 0*}

# Cycle statistics

test cycle_stats-1.1 {trapezoid mean with the bounds between samples} -body {
    set stats [measure::cycle_stats {0 1 2 3 4} {0 4 0 2 0} {0.5 2.5 3.5}]
    concat {*}[lmap cycle $stats {dict values $cycle}]
} -match within -result {{0.5 2.5 1.875 4 0 2.5 3.5 1.5 2 1} 1e-12}

test cycle_stats-1.2 {bounds on samples} -body {
    dict values [lindex [measure::cycle_stats {0 1 2 3 4} {0 4 0 2 0} {1 3}] 0]
} -match within -result {{1 3 1.5 4 0} 1e-12}

test cycle_stats-1.3 {mean, max and min of a sine with an offset} -body {
    set t [uneven_times 0 [expr {5 * $period}] [expr {$period / 100}] 13]
    set v [sampled $t {0.55 + 0.35 * sin(2 * $pi * $f0 * $time - 0.3)}]
    set result {}
    foreach cycle [measure::cycle_stats $t $v [measure::cycles $t $v 0.55]] {
        lappend result {*}[dict values [dict remove $cycle start end]]
    }
    set result
} -match within -result {{0.55 0.9 0.2 0.55 0.9 0.2 0.55 0.9 0.2 0.55 0.9 0.2} 1e-3}

test cycle_stats-1.4 {bounds outside the trace fail} -body {
    measure::cycle_stats {0 1 2 3 4} {0 4 0 2 0} {0.5 4.5}
} -returnCodes error -match glob -result {measure: cycle bounds 0.5 s to 4.5 s reach outside the trace*}

test cycle_stats-1.5 {bounds out of order fail} -body {
    measure::cycle_stats {0 1 2 3 4} {0 4 0 2 0} {2.5 0.5}
} -returnCodes error -match glob -result {measure: cycle bounds is not strictly increasing*}

cleanupTests
