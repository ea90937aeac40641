# Parameters of the real-number model and its comparison with the transistors

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

set omega [expr {2 * $pi * 2.44e9}]

# Tables on a 1 mV grid from -1 V to 1 V
set grid {}
for {set k -1000} {$k <= 1000} {incr k} {
    lappend grid [expr {$k * 1e-3}]
}
set linear [lmap v $grid {expr {1e-12 + 0.1e-12 * $v}}]
set quadratic [lmap v $grid {expr {1e-12 + 0.2e-12 * $v * $v}}]

# An ideal step of 1 pF at 0 V
set step_volts {-1 0 1e-6 1}
set step_farads {1e-12 1e-12 2e-12 2e-12}

# Capacitance and inductance

test capacitance-1.1 {capacitance of an admittance} -body {
    measure::admittance_capacitance 2.44e9 [expr {$omega * 1.39e-12}]
} -match within -result {1.39e-12 1e-20}

test capacitance-1.2 {an inductive admittance fails} -body {
    measure::admittance_capacitance 2.44e9 [expr {-$omega * 1.39e-12}]
} -returnCodes error -match glob -result {measure: *not capacitive*}

test branch-1.1 {inductance and series loss of a branch} -body {
    # with = without + 1 / (R + j omega L)
    set resistance 4.09
    set reactance [expr {$omega * 3e-9}]
    set magnitude [expr {$resistance ** 2 + $reactance ** 2}]
    set without {1e-3 0.0215}
    set with [list [expr {1e-3 + $resistance / $magnitude}] [expr {0.0215 - $reactance / $magnitude}]]
    set branch [measure::branch_impedance 2.44e9 $with $without]
    list [dict get $branch inductance] [dict get $branch resistance]
} -match within -result {{3e-9 4.09} 1e-12}

test branch-1.2 {a capacitive branch fails} -body {
    measure::branch_impedance 2.44e9 {1e-3 0.03} {1e-3 0.02}
} -returnCodes error -match glob -result {measure: the branch is no lossy inductor*}

test branch-1.3 {a garbled admittance fails} -body {
    measure::branch_impedance 2.44e9 {1e-3 nan} {1e-3 0.02}
} -returnCodes error -match glob -result {measure: *not a finite number}

# Large-signal average

test average-1.1 {no swing gives the small-signal capacitance} -body {
    measure::large_signal_capacitance $grid $quadratic 0.3 0
} -match within -result {1.018e-12 1e-19}

test average-1.2 {a linear C-V averages to its value at the bias} -body {
    measure::large_signal_capacitance $grid $linear 0.2 0.5
} -match within -result {1.02e-12 1e-19}

test average-1.3 {a quadratic C-V adds a quarter of the swing squared} -body {
    # 2 cos^2 weighting: c0 + c2 (b^2 + a^2/4); a plain mean would give a^2/2
    measure::large_signal_capacitance $grid $quadratic 0.1 0.6
} -match within -result [list [expr {1e-12 + 0.2e-12 * (0.01 + 0.09)}] 1e-18]

test average-1.4 {a step below the bias is weighted by the swing's slope} -body {
    # bias half the swing below the step: the upper plate is reached for
    # sin(theta) < -1/2, which carries 1/3 - sqrt(3)/(4 pi) of the weight
    measure::large_signal_capacitance $step_volts $step_farads -0.2 0.4 4096
} -match within -result [list [expr {1e-12 + 1e-12 * (1.0 / 3 - sqrt(3) / (4 * $pi))}] 1e-15]

test average-1.5 {the same step with the bias above it, the other order} -body {
    measure::large_signal_capacitance $step_volts $step_farads 0.2 0.4 4096
} -match within -result [list [expr {2e-12 - 1e-12 * (1.0 / 3 - sqrt(3) / (4 * $pi))}] 1e-15]

test average-1.6 {a swing past the table fails} -body {
    measure::large_signal_capacitance $grid $linear 0.8 0.3
} -returnCodes error -match glob -result {measure: *outside the C-V table*}

test average-1.7 {a table whose voltages fall fails} -body {
    measure::large_signal_capacitance {0 0.2 0.1} {1 2 3} 0.1 0
} -returnCodes error -match glob -result {measure: *not strictly increasing*}

# Tank frequency and calibration

test frequency-1.1 {lossless tank} -body {
    measure::tank_frequency 3e-9 0 1.4e-12
} -match within -result [list [expr {1 / (2 * $pi * sqrt(4.2e-21))}] 1e2]

test frequency-1.2 {series loss lowers the resonance} -body {
    measure::tank_frequency 3e-9 4.09 1.4e-12
} -match within -result [list [expr {sqrt(1 / 4.2e-21 - (4.09 / 3e-9) ** 2) / (2 * $pi)}] 1e2]

test frequency-1.3 {calibration brings the tank onto the frequency} -body {
    set added [measure::calibration_capacitance 2.45e9 3e-9 4.09 1.39e-12]
    list [expr {$added > 0}] [measure::tank_frequency 3e-9 4.09 [expr {1.39e-12 + $added}]]
} -match within -result {{1 2.45e9} 1e2}

test frequency-1.4 {an overdamped tank fails} -body {
    measure::tank_frequency 3e-9 1e3 1.4e-12
} -returnCodes error -match glob -result {measure: *overdamped*}

# Bank and coupling

test bank-1.1 {offsets from the reference code} -body {
    set offsets [measure::bank_offsets {
        0 {1.20e-12 1.25e-12 1.30e-12}
        1 {1.30e-12 1.35e-12 1.40e-12}
        3 {1.49e-12 1.54e-12 1.59e-12}
    } 1 0.002]
    list [dict get $offsets 0] [dict get $offsets 1] [dict get $offsets 3]
} -match within -result {{-1e-13 0 1.9e-13} 1e-20}

test bank-1.2 {an offset that moves with vtune fails} -body {
    measure::bank_offsets {1 {1.30e-12 1.35e-12} 2 {1.40e-12 1.46e-12}} 1 0.002
} -returnCodes error -match glob -result {measure: code 2 moves from code 1*}

test coupling-1.1 {mean coupling ratio} -body {
    measure::varactor_coupling {0.63 0.76 0.7 0.71}
} -match within -result {0.7 1e-12}

test coupling-1.2 {a ratio above one fails} -body {
    measure::varactor_coupling {0.7 1.2}
} -returnCodes error -match glob -result {measure: coupling ratio 1.2 lies outside*}

# Start-up

test start-1.1 {delayed exponential through the 10% and 90% times} -body {
    set fit [measure::start_up_fit 30e-9 80e-9]
    list [dict get $fit dead] [dict get $fit rise]
} -match within -result [list [list [expr {30e-9 - 50e-9 / log(9) * log(10.0 / 9)}] [expr {50e-9 / log(9)}]] 1e-15]

test start-1.2 {the 90% time before the 10% time fails} -body {
    measure::start_up_fit 80e-9 30e-9
} -returnCodes error -match glob -result {measure: the 90% time*}

# Worst error, in both orders

test worst-1.1 {largest error first} -body {
    set worst [measure::worst_error {2.00e9 2.50e9 2.30e9} {2.02e9 2.49e9 2.30e9}]
    list [dict get $worst error_pct] [dict get $worst index]
} -match within -result {{0.990099 0} 1e-6}

test worst-1.2 {largest error last} -body {
    set worst [measure::worst_error {2.30e9 2.50e9 2.00e9} {2.30e9 2.49e9 2.02e9}]
    list [dict get $worst error_pct] [dict get $worst index]
} -match within -result {{0.990099 2} 1e-6}

test worst-1.3 {a model above and one below count alike} -body {
    set worst [measure::worst_error {2.03e9 1.97e9} {2.00e9 2.00e9}]
    list [dict get $worst error_pct] [dict get $worst index]
} -match within -result {{1.5 0} 1e-9}

test worst-1.4 {unequal lists fail} -body {
    measure::worst_error {2e9 2e9} {2e9}
} -returnCodes error -match glob -result {measure: got 2 model values against 1*}

test worst-1.5 {a NaN from the model fails} -body {
    measure::worst_error {2e9 NaN} {2e9 2e9}
} -returnCodes error -match glob -result {measure: *not a finite number}

# Simulation results

test sweep-1.1 {C-V table from a sweep} -body {
    set sweep [measure::tank_sweep [file join $cases model_sweep.dat] 2.4e9]
    set volts [dict get $sweep volts]
    set farads [dict get $sweep capacitances]
    list [llength $volts] [lindex $volts 0] [lindex $farads 0] [lindex $farads 11] \
        [measure::large_signal_capacitance $volts $farads 0.6 0.5]
} -match within -result {{23 -0.5 1.2000033e-12 1.3e-12 1.3e-12} 1e-18}

test sweep-1.2 {a missing sweep fails} -body {
    measure::tank_sweep [file join $cases model_no_such_sweep.dat] 2.4e9
} -returnCodes error -match glob -result {measure: no waveform file*}

test sweep-1.3 {a garbled sweep fails} -body {
    measure::tank_sweep [file join $cases model_sweep_garbled.dat] 2.4e9
} -returnCodes error -match glob -result {measure: *non-numeric field "1.2.3e-02"}

test sweep-1.4 {a truncated sweep fails} -body {
    measure::tank_sweep [file join $cases model_sweep_truncated.dat] 2.4e9
} -returnCodes error -match glob -result {measure: *does not end with a newline*}

test model-1.1 {the model's frequencies in point order} -body {
    measure::model_frequencies [file join $cases model_figures.txt] 3
} -match within -result {{2.58472e9 2.53814e9 2.4689e9} 1}

test model-1.2 {a missing point fails} -body {
    measure::model_frequencies [file join $cases model_figures_short.txt] 3
} -returnCodes error -match glob -result {measure: figure frequency_1 is missing*}

test model-1.3 {a missing model output fails} -body {
    measure::model_frequencies [file join $cases model_no_such_figures.txt] 3
} -returnCodes error -match glob -result {measure: *no such file}

cleanupTests
