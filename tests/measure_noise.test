# Phase shift, ISF, phase noise, Leeson, FoM and the report line

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

set f0 2.44e9
set period [expr {1 / $f0}]

# Reference and run share sin(w t) until the injection, after which the
# run is sin(w t + shift). A positive shift moves its crossings earlier.
set t_ref [uneven_times 0 [expr {30 * $period}] [expr {$period / 150}] 41]
set v_ref [sampled $t_ref {sin(2 * $pi * $f0 * $time)}]
proc injected {injection shift seed} {
    global pi f0 period
    set t [uneven_times 0 [expr {30 * $period}] [expr {$period / 150}] $seed]
    list $t [sampled $t {sin(2 * $pi * $f0 * $time + ($time < $injection ? 0 : $shift))}]
}

# Phase shift

test phase_shift-1.1 {an advanced run is positive} -body {
    set injection [expr {5.3 * $period}]
    measure::phase_shift $t_ref $v_ref {*}[injected $injection 0.3 43] \
        [expr {$injection + 2 * $period}] [lindex $t_ref end]
} -match within -result {0.3 0.003}

test phase_shift-1.2 {a retarded run is negative} -body {
    set injection [expr {5.3 * $period}]
    measure::phase_shift $t_ref $v_ref {*}[injected $injection -0.3 45] \
        [expr {$injection + 2 * $period}] [lindex $t_ref end]
} -match within -result {-0.3 0.003}

test phase_shift-1.3 {a shift near half a cycle pairs the nearest crossings} -body {
    set injection [expr {5.3 * $period}]
    measure::phase_shift $t_ref $v_ref {*}[injected $injection 2.8 47] \
        [expr {$injection + 2 * $period}] [lindex $t_ref end]
} -match within -result {2.8 0.028}

test phase_shift-1.4 {a window of one cycle fails} -body {
    measure::phase_shift $t_ref $v_ref {*}[injected 0 0.3 49] \
        [expr {10.1 * $period}] [expr {11.1 * $period}]
} -returnCodes error -match glob -result {measure: phase shift needs at least 3 rising crossings*found 1 in the reference*}

# Lifting the run by 1.5 from 14.25 to 15.75 periods removes its rise at 15
test phase_shift-1.5 {a missing crossing inside the window fails} -body {
    set v_run [sampled $t_ref {
        sin(2 * $pi * $f0 * $time) + ($time > 14.25 * $period && $time < 15.75 * $period ? 1.5 : 0)
    }]
    measure::phase_shift $t_ref $v_ref $t_ref $v_run [expr {10.5 * $period}] [expr {20.5 * $period}]
} -returnCodes error -match glob -result {measure: reference crossing at * s has no partner in the other run}

# ISF

# Gamma(x) = cos(x) + 0.1 at 16 phases: Gamma_dc = 0.1 and
# Gamma_rms = sqrt(1/2 + 0.1^2) = sqrt(0.51) = 0.71414
set qmax 1e-12
set charge 2e-14
set gammas [lmap k [indices 16] {expr {cos(2 * $pi * $k / 16) + 0.1}}]
set shifts {}
foreach gamma $gammas k [indices 16] {
    set injection [expr {(10 + $k / 16.0) * $period}]
    lappend shifts [measure::phase_shift $t_ref $v_ref \
        {*}[injected $injection [expr {$gamma * $charge / $qmax}] [expr {100 + $k}]] \
        [expr {$injection + 2 * $period}] [lindex $t_ref end]]
}

test isf-1.1 {16 injections recover Gamma at each phase} -body {
    measure::isf $shifts $charge $qmax
} -match within -result [list $gammas 5e-4]

test isf-1.2 {Gamma_rms and Gamma_dc of the recovered ISF} -body {
    set recovered [measure::isf $shifts $charge $qmax]
    list [measure::gamma_rms $recovered] [measure::gamma_dc $recovered]
} -match within -result {{0.71414 0.1} 5e-4}

test isf-1.3 {a hand case} -body {
    measure::isf {0.01 -0.02} 2e-14 1e-12
} -match within -result {{0.5 -1.0} 1e-12}

test isf-1.4 {Gamma_rms and Gamma_dc by hand} -body {
    list [measure::gamma_rms {1 -1 1 -1}] [measure::gamma_dc {1 -1 1 -1}] \
        [measure::gamma_rms {3 4}] [measure::gamma_dc {3 4}]
} -match within -result {{1 0 3.5355339 3.5} 1e-7}

test isf-1.5 {zero injected charge fails} -body {
    measure::isf {0.01 0.02} 0 1e-12
} -returnCodes error -result {measure: injected charge is zero}

test isf-1.6 {no shifts fail} -body {
    measure::isf {} 2e-14 1e-12
} -returnCodes error -result {measure: no phase shifts}

test isf-1.7 {no ISF values fail} -body {
    measure::gamma_rms {}
} -returnCodes error -result {measure: no ISF values}

# Phase noise

# Every term shares 2 qmax^2 (2 pi 1 MHz)^2 = 7.8957e-11 below it, with qmax = 1 pC.
# White, 1e-22 A^2/Hz at every phase: 0.51e-22 / 7.8957e-11 = 6.4592e-13, -121.898 dBc/Hz
# White, 16e-22 at phase 0 only: 1.1^2 * 1e-22 / 7.8957e-11, -118.146 dBc/Hz
# Flicker, 1e-20 A^2/Hz: 0.1^2 * 1e-20 / 7.8957e-11 = 1.2665e-12, -118.974 dBc/Hz
# Pushing, 1e3 Hz^2/Hz: 1e3 / (2 * 1e12) = 5e-10, -93.010 dBc/Hz
# All three: 6.4592e-13 + 1.2665e-12 + 5e-10, -92.994 dBc/Hz
set zeros [lrepeat 16 0]

test phase_noise-1.1 {white noise alone} -body {
    measure::phase_noise $gammas [lrepeat 16 1e-22] $qmax 1e6
} -match within -result {-121.898 0.01}

test phase_noise-1.2 {white noise weighted by the ISF at its phase} -body {
    measure::phase_noise $gammas [lreplace $zeros 0 0 16e-22] $qmax 1e6
} -match within -result {-118.146 0.01}

test phase_noise-1.3 {flicker noise alone} -body {
    measure::phase_noise $gammas $zeros $qmax 1e6 1e-20
} -match within -result {-118.974 0.01}

test phase_noise-1.4 {pushing alone} -body {
    measure::phase_noise $gammas $zeros $qmax 1e6 0 1e3
} -match within -result {-93.010 0.01}

test phase_noise-1.5 {all three terms} -body {
    measure::phase_noise $gammas [lrepeat 16 1e-22] $qmax 1e6 1e-20 1e3
} -match within -result {-92.994 0.01}

test phase_noise-1.6 {20 dB a decade of offset} -body {
    measure::phase_noise $gammas [lrepeat 16 1e-22] $qmax 1e7
} -match within -result {-141.898 0.01}

test phase_noise-1.7 {a density per phase is needed} -body {
    measure::phase_noise $gammas [lrepeat 15 1e-22] $qmax 1e6
} -returnCodes error -result {measure: 16 ISF values but 15 noise densities}

test phase_noise-1.8 {qmax of zero fails} -body {
    measure::phase_noise $gammas [lrepeat 16 1e-22] 0 1e6
} -returnCodes error -match glob -result {measure: qmax must be positive*}

test phase_noise-1.9 {a negative offset fails} -body {
    measure::phase_noise $gammas [lrepeat 16 1e-22] $qmax -1e6
} -returnCodes error -match glob -result {measure: offset must be positive*}

test phase_noise-1.10 {no noise at all fails} -body {
    measure::phase_noise $gammas $zeros $qmax 1e6
} -returnCodes error -match glob -result {measure: phase noise has no noise to sum*}

test phase_noise-1.11 {a negative density fails} -body {
    measure::phase_noise $gammas [lreplace $zeros 3 3 -1e-22] $qmax 1e6
} -returnCodes error -match glob -result {measure: noise density -1e-22 is negative}

# Leeson and FoM

# 2 F k T / Ps = 2 * 2 * 1.380649e-23 * 300.15 / 0.66e-3 = 2.51153e-17
# (f0 / (2 Q df))^2 = (2.44e9 / (2 * 9 * 1e6))^2 = 18375.31
# 10 log10(2.51153e-17 * 18375.31) = -123.358 dBc/Hz
test leeson-1.1 {F = 2, 27 C, 0.66 mW, Q = 9, 2.44 GHz at 1 MHz} -body {
    measure::leeson 2 27 0.66e-3 9 2.44e9 1e6
} -match within -result {-123.358 0.01}

# Twice the temperature in kelvin, 327.15 C, costs 3.010 dB
test leeson-1.2 {kelvin, not Celsius} -body {
    measure::leeson 2 327.15 0.66e-3 9 2.44e9 1e6
} -match within -result {-120.348 0.01}

test leeson-1.3 {a noise factor below 1 fails} -body {
    measure::leeson 0.5 27 0.66e-3 9 2.44e9 1e6
} -returnCodes error -match glob -result {measure: noise factor must be at least 1*}

test leeson-1.4 {zero signal power fails} -body {
    measure::leeson 2 27 0 9 2.44e9 1e6
} -returnCodes error -match glob -result {measure: signal power must be positive*}

# -123.358 - 20 log10(2440) + 10 log10(2.7) = -123.358 - 67.748 + 4.314 = -186.792
# Steepest tuning slope

# f = 2.6 GHz - 0.3 GHz/V * v - 0.2 GHz/V^2 * (v - 0.8)^2 falls fastest at the
# top of the range. A segment's slope is f' at its midpoint, so the last
# segment, centred on 1.01665 V, gives -0.38666 GHz/V, and the chord across
# 0.6 V gives f'(0.6) = -0.22 GHz/V: the ratio is 1.7575.
set tuning7 {0.1 0.2667 0.4333 0.6 0.7667 0.9333 1.1}
set tuned7 [lmap v $tuning7 {expr {2.6e9 - 0.3e9 * $v - 0.2e9 * ($v - 0.8) ** 2}}]

test steepest_ratio-1.1 {steepest segment over the centre chord} -body {
    format %.4f [measure::steepest_ratio $tuning7 $tuned7 0.6]
} -result 1.7575

test steepest_ratio-1.2 {the mirrored curve is steepest at the bottom, same ratio} -body {
    set mirrored [lmap v $tuning7 {expr {2.6e9 - 0.3e9 * (1.2 - $v) - 0.2e9 * ((1.2 - $v) - 0.8) ** 2}}]
    format %.4f [measure::steepest_ratio $tuning7 $mirrored 0.6]
} -result 1.7575

test steepest_ratio-1.3 {a straight line gives one} -body {
    measure::steepest_ratio {0.1 0.6 1.1} {2.7e9 2.6e9 2.5e9} 0.6
} -result 1.0

test steepest_ratio-1.4 {a rising curve counts as a falling one} -body {
    format %.3f [measure::steepest_ratio {0.1 0.6 1.1 1.6} {2.5e9 2.6e9 2.7e9 3.0e9} 0.6]
} -result 3.000

test steepest_ratio-1.5 {a centre at the end of the range fails} -body {
    measure::steepest_ratio {0.1 0.6 1.1} {2.7e9 2.6e9 2.5e9} 1.1
} -returnCodes error -match glob -result {*not an inner tuning point*}

test steepest_ratio-1.6 {voltages out of order fail} -body {
    measure::steepest_ratio {0.1 0.6 0.4 1.1} {2.7e9 2.6e9 2.55e9 2.5e9} 0.6
} -returnCodes error -match glob -result {*must rise*}

test steepest_ratio-1.7 {a missing frequency fails} -body {
    measure::steepest_ratio {0.1 0.6 1.1} {2.7e9 2.6e9} 0.6
} -returnCodes error -match glob -result {*2 frequencies for 3 tuning points*}

test steepest_ratio-1.8 {a garbled frequency fails} -body {
    measure::steepest_ratio {0.1 0.6 1.1} {2.7e9 x 2.5e9} 0.6
} -returnCodes error -match glob -result {*}

test steepest_ratio-1.9 {a flat centre fails} -body {
    measure::steepest_ratio {0.1 0.6 1.1} {2.6e9 2.7e9 2.6e9} 0.6
} -returnCodes error -match glob -result {*does not change across the centre*}

test fom-1.1 {FoM at 2.44 GHz and 2.7 mW} -body {
    measure::fom -123.358 2.44e9 2.7
} -match within -result {-186.792 0.01}

test fom-1.2 {zero power fails} -body {
    measure::fom -123.358 2.44e9 0
} -returnCodes error -match glob -result {measure: power must be positive*}

# FM slopes

# Gate slopes of -140 and -160 MHz/V
# run 1: -140e6 * 20e-3 - 160e6 * 0.5e-3 = -2.88e6 Hz
# run 2: -140e6 * 0.4e-3 - 160e6 * 20e-3 = -3.256e6 Hz
test gate_slopes-1.1 {both gates recovered} -body {
    measure::gate_slopes {{-2.88e6 20e-3 0.5e-3} {-3.256e6 0.4e-3 20e-3}}
} -match within -result {{-140e6 -160e6} 1e-3}

test gate_slopes-1.2 {runs in the other order swap the slopes} -body {
    measure::gate_slopes {{-3.256e6 20e-3 0.4e-3} {-2.88e6 0.5e-3 20e-3}}
} -match within -result {{-160e6 -140e6} 1e-3}

test gate_slopes-1.3 {gates that did not move fail} -body {
    measure::gate_slopes {{1e3 0 0} {2e3 0 0}}
} -returnCodes error -match glob -result {measure: the gate runs do not move their own gates*}

test gate_slopes-1.4 {a run short of a value fails} -body {
    measure::gate_slopes {{-2.88e6 20e-3} {-3.256e6 0.4e-3 20e-3}}
} -returnCodes error -match glob -result {measure: a gate run holds df, dg1 and dg2*}

test gate_slopes-1.5 {one run fails} -body {
    measure::gate_slopes {{-2.88e6 20e-3 0.5e-3}}
} -returnCodes error -match glob -result {measure: gate slopes need two gate runs*}

# (2e11)^2 * 1e-22 + (-1e8)^2 * 4e-16 = 4 + 4 = 8 Hz^2/Hz
test fm_density-1.1 {slopes squared times densities} -body {
    measure::fm_density {iref 2e11 gate -1e8} {iref 1e-22 gate 4e-16}
} -match within -result {8 1e-9}

test fm_density-1.2 {a missing density fails} -body {
    measure::fm_density {iref 2e11 gate -1e8} {iref 1e-22}
} -returnCodes error -match glob -result {measure: slopes for gate iref but densities for iref}

test fm_density-1.3 {a negative density fails} -body {
    measure::fm_density {iref 2e11} {iref -1e-22}
} -returnCodes error -result {measure: density of iref is negative: -1e-22}

test fm_density-1.4 {a garbled slope fails} -body {
    measure::fm_density {iref 2e11x} {iref 1e-22}
} -returnCodes error -match glob -result {measure: slope of iref is not a finite number*}

# Frequency modulation at the offset

# A 150 MHz carrier whose frequency ramps by 2e10 Hz/s and moves by D sin(wm (t - s) + theta)
# with D = 500 kHz, wm = 2 pi 1 MHz and s = 0.3 us: in phase D cos(theta), quadrature D sin(theta)
proc modulated {theta {seed 61} {deviation 5e5}} {
    global pi
    set omega [expr {2 * $pi * 1e6}]
    set t [uneven_times 0 3e-6 [expr {1 / 150e6 / 30}] $seed]
    list $t [sampled $t {
        sin(2 * $pi * (150e6 * $time + 1e10 * $time * $time
            - $deviation / $omega * cos($omega * ($time - 0.3e-6) + $theta)))
    }]
}

test fm_response-1.1 {a deviation in phase with the source} -body {
    measure::fm_response {*}[modulated 0] 1e6 0.3e-6 0.5e-6 2.5e-6
} -match within -result {{5e5 0} 2e3}

test fm_response-1.2 {a swapped sign reads negative} -body {
    measure::fm_response {*}[modulated $pi 63] 1e6 0.3e-6 0.5e-6 2.5e-6
} -match within -result {{-5e5 0} 2e3}

test fm_response-1.3 {a quarter period late reads in quadrature} -body {
    measure::fm_response {*}[modulated [expr {$pi / 2}] 65] 1e6 0.3e-6 0.5e-6 2.5e-6
} -match within -result {{0 5e5} 2e3}

# 0.7 rad: 5e5 cos(0.7) = 382421, 5e5 sin(0.7) = 322109
test fm_response-1.4 {both parts at once} -body {
    measure::fm_response {*}[modulated 0.7 67] 1e6 0.3e-6 0.5e-6 2.5e-6
} -match within -result {{382421 322109} 2e3}

# The same with a second harmonic of 60 kHz: D sin(wm t') + 60e3 sin(2 wm t' + 1)
proc harmonic {seed} {
    global pi
    set omega [expr {2 * $pi * 1e6}]
    set t [uneven_times 0 3e-6 [expr {1 / 150e6 / 30}] $seed]
    list $t [sampled $t {
        sin(2 * $pi * (150e6 * $time + 1e10 * $time * $time
            - 5e5 / $omega * cos($omega * ($time - 0.3e-6))
            - 60e3 / (2 * $omega) * cos(2 * $omega * ($time - 0.3e-6) + 1)))
    }]
}

test fm_response-1.5a {a second harmonic does not move the reading over one period} -body {
    measure::fm_response {*}[harmonic 85] 1e6 0.3e-6 0.5e-6 1.5e-6
} -match within -result {{5e5 0} 2e3}

test fm_response-1.5 {half the deviation reads half} -body {
    measure::fm_response {*}[modulated 0 69 2.5e5] 1e6 0.3e-6 0.5e-6 2.5e-6
} -match within -result {{2.5e5 0} 2e3}

# Read from 0.55 us, a quarter period after the deviation's own start, the
# deviation D sin(wm (t - 0.55 us) + pi/2) is all cosine
test fm_response-1.6 {the start sets the phase} -body {
    measure::fm_response {*}[modulated 0 71] 1e6 0.55e-6 0.5e-6 2.5e-6
} -match within -result {{0 5e5} 2e3}

test fm_response-1.6a {a window of one period, as a bench computes it, is accepted} -body {
    set settle 300e-9
    measure::fm_response {*}[modulated 0 87] 1e6 0.3e-6 $settle [expr {$settle + 1 / 1e6}]
} -match within -result {{5e5 0} 2e3}

test fm_response-1.7 {a window shorter than one modulating period fails} -body {
    measure::fm_response {*}[modulated 0 73] 1e6 0.3e-6 0.5e-6 1.3e-6
} -returnCodes error -match glob -result {measure: the fit window of * holds less than one period of 1000000.0 Hz}

test fm_response-1.8 {a window beyond the trace fails} -body {
    measure::fm_response {*}[modulated 0 75] 1e6 0.3e-6 1.5e-6 3.5e-6
} -returnCodes error -match glob -result {measure: window * reaches outside the trace*}

# Samples cut out for 2.5 cycles from 1.2 us take two rising crossings away
test fm_response-1.9 {missing cycles fail} -body {
    lassign [modulated 0 77] t v
    set kept [lsearch -all -not -regexp [lmap time $t {expr {$time > 1.2e-6 && $time < 1.2e-6 + 2.5 / 150e6}}] {^1$}]
    measure::fm_response [lmap index $kept {lindex $t $index}] [lmap index $kept {lindex $v $index}] \
        1e6 0.3e-6 0.5e-6 2.5e-6
} -returnCodes error -match glob -result {measure: the cycle ending at * lasts * times the median cycle}

test fm_response-1.10 {a garbled sample fails} -body {
    lassign [modulated 0 79] t v
    measure::fm_response $t [lreplace $v 500 500 0.1x] 1e6 0.3e-6 0.5e-6 2.5e-6
} -returnCodes error -match glob -result {measure: signal holds "0.1x" at index 500*}

test fm_response-1.11 {a truncated trace fails} -body {
    lassign [modulated 0 81] t v
    measure::fm_response $t [lrange $v 0 end-1] 1e6 0.3e-6 0.5e-6 2.5e-6
} -returnCodes error -match glob -result {measure: time has * samples but the signal has *}

test fm_response-1.12 {a flat trace has no cycles to fit} -body {
    set t [uneven_times 0 3e-6 1e-9 83]
    measure::fm_response $t [lrepeat [llength $t] 0.1] 1e6 0.3e-6 0.5e-6 2.5e-6
} -returnCodes error -match glob -result {measure: frequency modulation needs at least 20 rising crossings, found 0}

# Report

test report-1.1 {one line with six significant digits} -body {
    measure::report startup.amp90_ns 123.45678
    measure::report band.cover_low_ghz 2.44e9
} -output "startup.amp90_ns = 123.457\nband.cover_low_ghz = 2.44e+09\n"

test report-1.2 {NaN fails} -body {
    measure::report phase_noise.l_1mhz_dbc NaN
} -returnCodes error -match glob -result {measure: figure phase_noise.l_1mhz_dbc is not a finite number*}

test report-1.3 {infinity fails} -body {
    measure::report phase_noise.l_1mhz_dbc [expr {-1e308 * 10}]
} -returnCodes error -match glob -result {measure: figure * is not a finite number*}

test report-1.4 {a non-numeric value fails} -body {
    measure::report startup.squegs two
} -returnCodes error -match glob -result {measure: figure startup.squegs is not a finite number*}

test report-1.5 {a name with a space fails} -body {
    measure::report {startup squegs} 0
} -returnCodes error -match glob -result {measure: figure name "startup squegs"*}

cleanupTests
