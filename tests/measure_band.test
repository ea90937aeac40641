# Band coverage of the four codes

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

proc coverage {edges} {
    set result [measure::band_coverage $edges]
    list [dict get $result cover_low] [dict get $result cover_high] [dict get $result min_overlap]
}

# Overlapping codes, the narrowest overlap between codes 3 and 2
set overlapping {
    {0 2.50e9 2.65e9}
    {1 2.40e9 2.56e9}
    {2 2.31e9 2.46e9}
    {3 2.22e9 2.36e9}
}

# A gap above code 1, so the lower segment is the longest
set gap_above {
    {0 2.55e9 2.70e9}
    {1 2.40e9 2.50e9}
    {2 2.30e9 2.42e9}
    {3 2.20e9 2.33e9}
}

# A gap below code 2, so the upper segment is the longest
set gap_below {
    {0 2.50e9 2.65e9}
    {1 2.40e9 2.56e9}
    {2 2.31e9 2.46e9}
    {3 2.10e9 2.25e9}
}

test band_coverage-1.1 {overlapping codes, highest band first} -body {
    coverage $overlapping
} -match within -result {{2.22e9 2.65e9 0.05e9} 1}

test band_coverage-1.2 {overlapping codes, lowest band first} -body {
    coverage [lreverse $overlapping]
} -match within -result {{2.22e9 2.65e9 0.05e9} 1}

test band_coverage-1.3 {overlapping codes, shuffled} -body {
    coverage [lmap index {2 0 3 1} {lindex $overlapping $index}]
} -match within -result {{2.22e9 2.65e9 0.05e9} 1}

test band_coverage-1.4 {gap above the longest segment, highest band first} -body {
    coverage $gap_above
} -match within -result {{2.20e9 2.50e9 -0.05e9} 1}

test band_coverage-1.5 {gap above the longest segment, lowest band first} -body {
    coverage [lreverse $gap_above]
} -match within -result {{2.20e9 2.50e9 -0.05e9} 1}

test band_coverage-1.6 {gap below the longest segment, highest band first} -body {
    coverage $gap_below
} -match within -result {{2.31e9 2.65e9 -0.06e9} 1}

test band_coverage-1.7 {gap below the longest segment, lowest band first} -body {
    coverage [lreverse $gap_below]
} -match within -result {{2.31e9 2.65e9 -0.06e9} 1}

test band_coverage-1.8 {a code inside its neighbour still merges} -body {
    coverage {{0 2.3e9 2.6e9} {1 2.35e9 2.4e9} {2 2.55e9 2.7e9}}
} -match within -result {{2.3e9 2.7e9 -0.15e9} 1}

test band_coverage-2.1 {f_low at f_high fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9} {1 2.4e9 2.4e9}}
} -returnCodes error -match glob -result {measure: code 1 has f_low * at or above f_high*}

test band_coverage-2.2 {a single code fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9}}
} -returnCodes error -result {measure: band coverage needs at least 2 codes, got 1}

test band_coverage-2.3 {an entry short of a field fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9} {1 2.4e9}}
} -returnCodes error -result {measure: band entry "1 2.4e9" is not {code f_low f_high}}

test band_coverage-2.4 {a non-numeric frequency fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9} {1 2.4e9 2.56e9x}}
} -returnCodes error -match glob -result {measure: f_high of code 1 is not a finite number*}

test band_coverage-2.5 {a code listed twice fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9} {0 2.4e9 2.56e9}}
} -returnCodes error -result {measure: code 0 is listed twice}

# Band points
# A trace from 0 to 60 ns read from 10 to 50 ns. Outside the window the tank
# runs at 2.2 GHz with a 0.3 V peak, so a reading that leaks past either end
# moves. Inside it the frequency steps by 0.1% at 30 ns, without a phase jump,
# and the peak moves linearly between 0.5 and 0.4 V.
proc band_trace {f_first f_second peak_start peak_end {seed 3}} {
    global pi
    set times [uneven_times 0 60e-9 [expr {1 / $f_first / 50}] $seed]
    set values {}
    foreach time $times {
        if {$time < 10e-9} {
            set phase [expr {2.2e9 * $time}]
            set peak 0.3
        } elseif {$time < 30e-9} {
            set phase [expr {2.2e9 * 10e-9 + $f_first * ($time - 10e-9)}]
            set peak [expr {$peak_start + ($peak_end - $peak_start) * ($time - 10e-9) / 40e-9}]
        } elseif {$time <= 50e-9} {
            set phase [expr {2.2e9 * 10e-9 + $f_first * 20e-9 + $f_second * ($time - 30e-9)}]
            set peak [expr {$peak_start + ($peak_end - $peak_start) * ($time - 10e-9) / 40e-9}]
        } else {
            set phase [expr {2.2e9 * 10e-9 + ($f_first + $f_second) * 20e-9 + 2.2e9 * ($time - 50e-9)}]
            set peak 0.3
        }
        lappend values [expr {$peak * sin(2 * $pi * $phase)}]
    }
    list $times $values
}

proc reading {trace t0 t1} {
    set result [measure::band_point {*}$trace $t0 $t1]
    list [dict get $result frequency] [dict get $result drift] [dict get $result smallest] \
            [dict get $result swing_drift]
}

set rising [band_trace 2.44e9 2.44244e9 0.5 0.4]
set falling [band_trace 2.44244e9 2.44e9 0.4 0.5]

# Over whole cycles the halves' mean peaks are about 0.475 and 0.425 V, 11%
# of their mean apart.
test band_point-1.1 {a window whose frequency rises and swing falls} -body {
    lassign [reading $rising 10e-9 50e-9] frequency drift smallest swing_drift
    list [expr {$frequency / 1e9}] [expr {$drift * 1e3}] $smallest [expr {$swing_drift * 10}]
} -match within -result {{2.44122 1.0 0.40 1.10} 0.02}

test band_point-1.2 {the same with the frequency falling and the swing growing} -body {
    lassign [reading $falling 10e-9 50e-9] frequency drift smallest swing_drift
    list [expr {$frequency / 1e9}] [expr {$drift * 1e3}] $smallest [expr {$swing_drift * 10}]
} -match within -result {{2.44122 1.0 0.40 1.10} 0.02}

test band_point-1.3 {a steady half reads its own frequency and a drift under 5 ppm} -body {
    lassign [reading $rising 30e-9 50e-9] frequency drift
    list [expr {$frequency / 1e3}] [expr {$drift * 1e6}]
} -match within -result {{2.44244e6 0} 5}

test band_point-1.4 {the frequency is read to within 20 kHz} -body {
    lassign [reading $rising 10e-9 30e-9] frequency
    expr {$frequency / 1e3}
} -match within -result {2.44e6 20}

test band_point-1.5 {a steady swing reads no swing drift} -body {
    set times [uneven_times 0 40e-9 [expr {1 / 2.44e9 / 50}] 4]
    set values [sampled $times {0.45 * sin(2 * $pi * 2.44e9 * $time)}]
    lassign [reading [list $times $values] 0 39e-9] frequency drift smallest swing_drift
    list [expr {$smallest * 1e3}] [expr {$swing_drift * 1e4}]
} -match within -result {{450 0} 3}

test band_point-2.1 {a window past the end of the trace fails} -body {
    measure::band_point {*}$rising 30e-9 70e-9
} -returnCodes error -match glob -result {measure: window 3e-8 s to 7e-8 s reaches outside the trace*}

test band_point-2.2 {a window before the start of the trace fails} -body {
    measure::band_point {*}$rising -10e-9 30e-9
} -returnCodes error -match glob -result {measure: window -1e-8 s to 3e-8 s reaches outside the trace*}

test band_point-2.3 {a reversed window fails} -body {
    measure::band_point {*}$rising 50e-9 10e-9
} -returnCodes error -match glob -result {measure: window starts at 5e-8 s, not before its end*}

test band_point-2.4 {a garbled window end fails} -body {
    measure::band_point {*}$rising 10e-9 5.0e-8x
} -returnCodes error -result {measure: window end is not a finite number: "5.0e-8x"}

test band_point-2.5 {a flat trace fails} -body {
    measure::band_point {0 1e-9 2e-9 3e-9} {0.1 0.1 0.1 0.1} 0 3e-9
} -returnCodes error -match glob -result {measure: frequency needs at least 3 rising crossings*}

test band_point-2.6 {a truncated signal fails} -body {
    measure::band_point [lindex $rising 0] [lrange [lindex $rising 1] 0 end-1] 10e-9 50e-9
} -returnCodes error -match glob -result {measure: time has * samples but the signal has *}

# Band margins
# Device A's margin falls from 100 mV at 0 to 60 mV at 40 ns, device B's
# stays at 70 mV with a PMOS's negative Vds. The smallest margin is 70 mV in
# the first half and 60 mV in the second.
set grid [uneven_times 0 39.9e-9 0.2e-9 6]
lappend grid 40e-9
set falling_a [list [lmap time $grid {expr {0.5}}] [sampled $grid {0.4 + 0.04 * $time / 40e-9}]]
set rising_a [list [lmap time $grid {expr {0.5}}] [sampled $grid {0.44 - 0.04 * $time / 40e-9}]]
set steady_b [list [lmap time $grid {expr {-0.3}}] [lmap time $grid {expr {-0.23}}]]
set end [lindex $grid end]

proc margins {devices t0 t1} {
    global grid
    set result [measure::band_margin $grid $devices $t0 $t1]
    list [expr {[dict get $result margin] * 1e3}] [expr {[dict get $result move] * 1e3}]
}

test band_margin-1.1 {a falling margin, devices in either order} -body {
    concat [margins [list $falling_a $steady_b] 0 $end] [margins [list $steady_b $falling_a] 0 $end]
} -match within -result {{60 10 60 10} 0.2}

test band_margin-1.2 {a rising margin moves as far} -body {
    margins [list $rising_a $steady_b] 0 $end
} -match within -result {{60 10} 0.2}

test band_margin-1.3 {one device alone, over part of the trace} -body {
    margins [list $falling_a] 10e-9 30e-9
} -match within -result {{70 10} 0.2}

test band_margin-2.1 {a window past the end of the trace fails} -body {
    measure::band_margin $grid [list $falling_a] 10e-9 50e-9
} -returnCodes error -match glob -result {measure: window 1e-8 s to 5e-8 s reaches outside the trace*}

test band_margin-2.2 {Vds cut short fails} -body {
    measure::band_margin $grid [list [list [lrange [lindex $falling_a 0] 0 end-1] [lindex $falling_a 1]]] 0 30e-9
} -returnCodes error -match glob -result {measure: time has * samples but the signal has *}

test band_margin-2.3 {a garbled Vdsat fails} -body {
    measure::band_margin $grid [list [list [lindex $falling_a 0] [lreplace [lindex $falling_a 1] 3 3 0.4x]]] 0 30e-9
} -returnCodes error -match glob -result {measure: signal holds "0.4x" at index 3*}

test band_margin-2.4 {no device fails} -body {
    measure::band_margin $grid {} 0 30e-9
} -returnCodes error -result {measure: band_margin needs at least one device}

test band_margin-2.5 {a device without its Vdsat fails} -body {
    measure::band_margin $grid [list [list [lindex $falling_a 0]]] 0 30e-9
} -returnCodes error -result {measure: device entry is not a pair of Vds and Vdsat lists}

cleanupTests
