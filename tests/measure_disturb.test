# Settled mean, overshoot and peak excess after a step

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

# Second-order step from 0 to 1 at 100 ns, zeta 0.5 and 50 MHz natural
# frequency. Its overshoot is exp(-pi zeta / sqrt(1 - zeta^2)) = 16.303%.
set zeta 0.5
set omega [expr {2 * $pi * 50e6}]
set damped [expr {$omega * sqrt(1 - $zeta**2)}]
set times [uneven_times 0 400e-9 0.02e-9 31]
set step [sampled $times {
    $time < 100e-9 ? 0.0 : 1 - exp(-$zeta * $omega * ($time - 100e-9)) / sqrt(1 - $zeta**2)
        * sin($damped * ($time - 100e-9) + acos($zeta))
}]

# First-order settle from 0 to 1 at 100 ns
set monotonic [sampled $times {
    $time < 100e-9 ? 0.0 : 1 - exp(-($time - 100e-9) / 20e-9)
}]

proc scaled {values gain offset} {
    lmap value $values {expr {$offset + $gain * $value}}
}

proc result {times values t_step final} {
    set result [measure::overshoot $times $values $t_step $final]
    list [dict get $result deviation] [dict get $result overshoot] [dict get $result overshoot_pct]
}

# Settled mean

test settled_mean-1.1 {mean of the samples inside the window} -body {
    measure::settled_mean {1 2 3 4 5 6} {9 1 2 3 6 9} 2 5
} -match within -result {3.0 1e-12}

test settled_mean-1.2 {the end of a damped step} -body {
    measure::settled_mean $times $step 370e-9 400e-9
} -match within -result {1.0 1e-4}

test settled_mean-1.3 {an empty window fails} -body {
    measure::settled_mean {1 2 3} {1 1 1} 3.2 3.5
} -returnCodes error -result {measure: no samples between 3.2 s and 3.5 s}

test settled_mean-1.4 {a window that ends before it starts fails} -body {
    measure::settled_mean {1 2 3} {1 1 1} 3 2
} -returnCodes error -match glob -result {measure: window starts at 3.0 s, not before*}

# Overshoot

test overshoot-1.1 {second-order step} -body {
    result $times $step 99e-9 1.0
} -match within -result {{-1.0 0.16303 16.303} 1e-3}

test overshoot-1.2 {falling step, the overshoot lies below the final value} -body {
    result $times [scaled $step -0.02 0.5] 99e-9 0.48
} -match within -result {{0.02 0.00326 16.303} 1e-3}

test overshoot-1.3 {a monotonic settle gives none} -body {
    result $times $monotonic 99e-9 1.0
} -match within -result {{-1.0 0 0} 1e-9}

test overshoot-1.4 {a bump above the final value that undershoots} -body {
    result {0 1 2 3 4 5 6 7 8} {0 0 5 8 3 -2 -1 0.5 0} 1 0
} -match within -result {{8 2 25} 1e-12}

test overshoot-1.5 {a bump below the final value that overshoots} -body {
    result {0 1 2 3 4 5 6 7 8} {0 0 -5 -8 -3 2 1 -0.5 0} 1 0
} -match within -result {{-8 2 25} 1e-12}

test overshoot-1.6 {larger deviation first} -body {
    result {0 1 2 3 4} {0 -8 6 -1 0} 1 0
} -match within -result {{-8 6 75} 1e-12}

test overshoot-1.7 {larger deviation second} -body {
    result {0 1 2 3 4} {0 6 -8 1 0} 1 0
} -match within -result {{-8 1 12.5} 1e-12}

test overshoot-1.8 {samples before the step do not count} -body {
    result {0 1 2 3 4 5} {20 -20 0 4 -1 0} 2 0
} -match within -result {{4 1 25} 1e-12}

test overshoot-1.9 {a signal that never leaves its final value fails} -body {
    measure::overshoot {0 1 2 3} {1 1 1 1} 1 1
} -returnCodes error -result {measure: no deviation from the final value 1.0 after the step}

test overshoot-1.10 {a step after the last sample fails} -body {
    measure::overshoot {0 1 2 3} {0 1 0 0} 3.5 0
} -returnCodes error -match glob -result {measure: 0 samples at or after the step*}

test overshoot-1.11 {lists of unequal length fail} -body {
    measure::overshoot {0 1 2 3} {0 1 0} 1 0
} -returnCodes error -result {measure: got 4 times and 3 values}

test overshoot-1.12 {a garbled value fails} -body {
    measure::overshoot {0 1 2 3} {0 1 x 0} 1 0
} -returnCodes error -match glob -result {measure: values holds "x" at index 2*}

test overshoot-1.13 {times out of order fail} -body {
    measure::overshoot {0 2 1 3} {0 1 0 0} 1 0
} -returnCodes error -match glob -result {measure: times is not strictly increasing*}

# Peak excess

test peak_excess-1.1 {second-order step to half a volt} -body {
    measure::peak_excess $times [scaled $step 0.5 0] 100e-9 0.5
} -match within -result {16.303 1e-3}

test peak_excess-1.2 {a monotonic settle has none} -body {
    measure::peak_excess $times $monotonic 99e-9 1.0
} -result 0.0

test peak_excess-1.3 {peaks before the step do not count} -body {
    measure::peak_excess {0 1 2 3} {3 1 1.1 1} 1 1
} -match within -result {10 1e-9}

test peak_excess-1.4 {a final value of zero fails} -body {
    measure::peak_excess {0 1 2 3} {0 1 0 0} 1 0
} -returnCodes error -match glob -result {measure: final value must be positive*}

cleanupTests

# Frequency step
# 100 MHz with a frequency step at 800 ns, and a linear drift for the case
# where the windows cannot shut it out
proc chirp {times f0 drift step t_step} {
    global pi
    sampled $times {
        sin(2 * $pi * ($f0 * $time + 0.5 * $drift * $time ** 2
            + ($time > $t_step ? $step * ($time - $t_step) : 0.0)))
    }
}
set chirp_times [uneven_times 0 1.5e-6 0.05e-9 7]

proc shift {values args} {
    global chirp_times
    set result [measure::frequency_step $chirp_times $values 800e-9 {*}$args]
    list [dict get $result shift] [dict get $result before] [dict get $result after]
}

test frequency_step-1.1 {a 1 MHz step up} -body {
    shift [chirp $chirp_times 100e6 0 1e6 800e-9] 300e-9 100e-9 500e-9
} -match within -result {{1e6 100e6 101e6} 5e3}

test frequency_step-1.2 {a 1 MHz step down} -body {
    shift [chirp $chirp_times 100e6 0 -1e6 800e-9] 300e-9 100e-9 500e-9
} -match within -result {{-1e6 100e6 99e6} 5e3}

test frequency_step-1.3 {a drift of 4 MHz/us adds its 2 MHz between the window middles, 0.5 us apart} -body {
    shift [chirp $chirp_times 100e6 4e12 -1e6 800e-9] 300e-9 100e-9 500e-9
} -match within -result {{1e6 102.6e6 103.6e6} 5e3}

test frequency_step-1.4 {the settling time keeps a transient out of the window after the step} -body {
    # a 5 MHz excess that dies within 50 ns of the step
    set values [sampled $chirp_times {
        sin(2 * $pi * (100e6 * $time + ($time > 800e-9 ? 1e6 * ($time - 800e-9)
            + ($time < 850e-9 ? 5e6 * ($time - 800e-9) : 5e6 * 50e-9) : 0.0)))
    }]
    dict get [measure::frequency_step $chirp_times $values 800e-9 300e-9 60e-9 500e-9] shift
} -match within -result {1e6 5e3}

test frequency_step-1.5 {too short a window before the step fails} -body {
    shift [chirp $chirp_times 100e6 0 1e6 800e-9] 15e-9 100e-9 500e-9
} -returnCodes error -match glob -result {measure: 2 rising crossings between * at least 3 are needed}

test frequency_step-1.6 {a window after the step past the end of the signal fails} -body {
    shift [chirp $chirp_times 100e6 0 1e6 800e-9] 300e-9 100e-9 800e-9
} -returnCodes error -match glob -result {measure: the signal ends at * before the window after the step ends at *}

test frequency_step-1.7 {a negative settling time fails} -body {
    shift [chirp $chirp_times 100e6 0 1e6 800e-9] 300e-9 -10e-9 500e-9
} -returnCodes error -match glob -result {measure: settling time must not be negative, got -1e-*8}

test frequency_step-1.8 {a garbled sample fails} -body {
    measure::frequency_step {0 1 2 3} {0 1 x 0} 2 1 0 1
} -returnCodes error -match glob -result {measure: signal holds "x" at index 2*}

test frequency_step-1.9 {a signal shorter than its times fails} -body {
    measure::frequency_step {0 1 2 3} {0 1 0} 2 1 0 1
} -returnCodes error -result {measure: time has 4 samples but the signal has 3}
