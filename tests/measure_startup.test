# Envelope, first reach, settling and squegging

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

set f0 2.44e9
set period [expr {1 / $f0}]
set final 0.8
set tau 10e-9

# Exponential start-up, 90% of the final amplitude at tau ln 10 = 23.03 ns.
# The fine grid keeps the sampled peaks within 0.01% of the true ones.
set t [uneven_times 0 100e-9 [expr {$period / 400}] 17]
set v [sampled $t {$final * (1 - exp(-$time / $tau)) * sin(2 * $pi * $f0 * $time)}]
set clean [measure::envelope $t $v]

# Two dips to a fifth of the amplitude, at 40 ns and 70 ns
set t [uneven_times 0 100e-9 [expr {$period / 50}] 18]
set dipped [measure::envelope $t [sampled $t {
    $final * (1 - exp(-$time / $tau)) * sin(2 * $pi * $f0 * $time)
        * (1 - 0.8 * exp(-pow(($time - 40e-9) / 2e-9, 2)))
        * (1 - 0.8 * exp(-pow(($time - 70e-9) / 2e-9, 2)))
}]]

proc pairs {peaks} {
    set time 0
    lmap peak $peaks {list [incr time] $peak}
}

# Envelope

test envelope-1.1 {one point a cycle at its middle with the cycle peak} -body {
    set t [uneven_times 0 [expr {3.2 * $period}] [expr {$period / 100}] 19]
    set v [sampled $t {0.4 * sin(2 * $pi * $f0 * $time - 0.5)}]
    concat {*}[measure::envelope $t $v]
} -match within -result [list [list \
    [expr {(0.5 / (2 * $pi) + 0.5) * $period}] 0.4 \
    [expr {(0.5 / (2 * $pi) + 1.5) * $period}] 0.4 \
    [expr {(0.5 / (2 * $pi) + 2.5) * $period}] 0.4] 1e-3]

test envelope-1.2 {the last peak of a start-up is its final amplitude} -body {
    lindex $clean end 1
} -match within -result [list $final 1e-3]

test envelope-1.3 {a trace without a whole cycle fails} -body {
    measure::envelope {0 1 2} {-1 1 -1}
} -returnCodes error -match glob -result {measure: found 1 rising crossings*}

# First reach

# The first cycle to pass 90% peaks less than a period after tau ln 10,
# and its point sits mid-cycle, a quarter period after the peak.
test first_reach-1.1 {90% of an exponential start-up} -body {
    measure::first_reach $clean [expr {0.9 * $final}]
} -match within -result [list [expr {$tau * log(10) + 0.75 * $period}] [expr {0.5 * $period}]]

test first_reach-1.2 {a peak equal to the threshold counts} -body {
    measure::first_reach [pairs {0.2 0.5 0.95 0.97}] 0.5
} -match within -result {2 0}

test first_reach-1.3 {a threshold never reached fails} -body {
    measure::first_reach $clean 0.81
} -returnCodes error -match glob -result {measure: envelope never reaches 0.81*}

test first_reach-1.4 {an envelope entry that is not a pair fails} -body {
    measure::first_reach {{1 0.2} {2 0.5 3}} 0.4
} -returnCodes error -match glob -result {measure: envelope entry "2 0.5 3" is not a pair*}

# Settling

# Leaves the 5 mV band at tau ln(100 mV / 5 mV) = 29.96 ns
test settle_time-1.1 {exponential decay into a tolerance band} -body {
    set times [lmap k [indices 1001] {expr {$k * 0.1e-9}}]
    set values [lmap time $times {expr {0.45 + 0.1 * exp(-$time / $tau)}}]
    measure::settle_time $times $values 0.45 5e-3
} -match within -result [list [expr {$tau * log(20)}] 0.1e-9]

test settle_time-1.2 {ringing counts its last excursion, not its first entry} -body {
    measure::settle_time {0 1 2 3 4 5 6} {0 0.9 1.02 0.97 1.001 0.999 1.0} 1 0.01
} -result 4

test settle_time-1.3 {a run that ends outside the band gives its last time} -body {
    measure::settle_time {0 1 2 3} {0 1 1 0.9} 1 0.01
} -result 3

test settle_time-1.4 {a value settled from the start gives the first time} -body {
    measure::settle_time {0 1 2} {1 1 1} 1 0.01
} -result 0

test settle_time-1.5 {empty lists fail} -body {
    measure::settle_time {} {} 1 0.01
} -returnCodes error -match glob -result {measure: settle_time needs at least one sample}

test settle_time-1.6 {lists of unequal length fail} -body {
    measure::settle_time {0 1 2} {1 1} 1 0.01
} -returnCodes error -result {measure: settle_time got 3 times and 2 values}

test settle_time-1.7 {a negative tolerance fails} -body {
    measure::settle_time {0 1 2} {1 1 1} 1 -0.01
} -returnCodes error -match glob -result {measure: tolerance must not be negative*}

# Squegging

test squegs-1.1 {two dips in a start-up waveform} -body {
    measure::squegs $dipped $final
} -result 2

test squegs-1.2 {a clean start-up has none} -body {
    measure::squegs $clean $final
} -result 0

test squegs-1.3 {two dips in a hand envelope} -body {
    measure::squegs [pairs {0.2 0.5 0.95 1.0 0.4 0.7 0.95 1.0 0.3 0.45 1.0 1.0}] 1
} -result 2

test squegs-1.4 {a dip counts once until the envelope is back above 90%} -body {
    measure::squegs [pairs {0.95 0.4 0.6 0.4 0.8 1.0}] 1
} -result 1

test squegs-1.5 {dips before first reaching 90% do not count} -body {
    measure::squegs [pairs {0.3 0.6 0.2 0.92 1.0}] 1
} -result 0

test squegs-1.6 {a final amplitude of zero fails} -body {
    measure::squegs [pairs {0.3 0.6}] 0
} -returnCodes error -match glob -result {measure: final amplitude must be positive*}

test squegs-1.7 {an empty envelope fails} -body {
    measure::squegs {} 1
} -returnCodes error -match glob -result {measure: envelope is empty*}

# Envelope ripple

# A 2.44 GHz carrier whose amplitude swings 0.8 V +-2% at 108 MHz: 4% peak to
# peak, read over whole modulation periods from 20 ns on
test ripple-1.1 {a modulated envelope gives its peak-to-peak over its mean} -body {
    set t [uneven_times 0 [expr {20e-9 + 10 / 108e6}] [expr {$period / 400}] 20]
    set v [sampled $t {$final * (1 + 0.02 * sin(2 * $pi * 108e6 * $time)) * sin(2 * $pi * $f0 * $time)}]
    measure::ripple [measure::envelope $t $v] 20e-9
} -match within -result {4.0 0.05}

test ripple-1.2 {a steady envelope has none} -body {
    measure::ripple [lrange $clean end-20 end] 0
} -match within -result {0.0 0.01}

test ripple-1.3 {only points from the window start count} -body {
    measure::ripple [pairs {0.2 0.5 0.95 1.05 1.0 1.0}] 3
} -match within -result {10.0 1e-9}

test ripple-1.4 {the same peaks in the other order give the same ripple} -body {
    measure::ripple [pairs {0.2 0.5 1.05 0.95 1.0 1.0}] 3
} -match within -result {10.0 1e-9}

test ripple-1.5 {a window with one point fails} -body {
    measure::ripple [pairs {0.5 1.0 1.0}] 3
} -returnCodes error -match glob -result {measure: envelope holds 1 points from 3*}

test ripple-1.6 {a garbled peak fails} -body {
    measure::ripple {{1 0.9} {2 x} {3 1.0}} 0
} -returnCodes error -match glob -result {measure: envelope peak is not a finite number*}

test ripple-1.7 {a garbled window start fails} -body {
    measure::ripple [pairs {0.9 1.0}] later
} -returnCodes error -match glob -result {measure: window start is not a finite number*}

# Triode margin

test triode_margin-1.1 {the smallest Vds - Vdsat of an NMOS} -body {
    measure::triode_margin {0.60 0.25 0.12 0.30} {0.10 0.11 0.13 0.12}
} -match within -result {-0.01 1e-12}

test triode_margin-1.2 {a PMOS's negative voltages count by magnitude} -body {
    measure::triode_margin {-0.60 -0.25 -0.14 -0.30} {-0.10 -0.11 -0.12 -0.12}
} -match within -result {0.02 1e-12}

test triode_margin-1.3 {the worst sample is found in either order} -body {
    list [measure::triode_margin {0.3 0.2} {0.1 0.15}] [measure::triode_margin {0.2 0.3} {0.15 0.1}]
} -match within -result {{0.05 0.05} 1e-12}

test triode_margin-1.4 {lists of unequal length fail} -body {
    measure::triode_margin {0.3 0.2} {0.1}
} -returnCodes error -result {measure: triode_margin got 2 values of Vds and 1 of Vdsat}

test triode_margin-1.5 {empty lists fail} -body {
    measure::triode_margin {} {}
} -returnCodes error -result {measure: triode_margin needs at least one sample}

test triode_margin-1.6 {a garbled value fails} -body {
    measure::triode_margin {0.3 nan} {0.1 0.1}
} -returnCodes error -match glob -result {measure: vds holds "nan" at index 1*}

cleanupTests
