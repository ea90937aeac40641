# Edges, miscounts, division start, quadrature, duty and swing of the divider

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

set f0 2.44e9
set period [expr {1 / $f0}]
set half [expr {$f0 / 2}]
set hysteresis 0.1

# Clock rising at a quarter period and every period after it
proc clock {time} {
    expr {0.3 * tanh(3 * sin(2 * $::pi * ($time / $::period - 0.25)))}
}

# Output of a divide-by-ratio that rises at start and every ratio clock
# periods after it and sits low before. Each stall {at length} holds the
# phase for length seconds from at, which must be a low point.
proc divided {time start ratio {stalls {}}} {
    set turns [expr {($time - $start) / ($ratio * $::period)}]
    foreach {at length} $stalls {
        if {$time > $at} {
            set turns [expr {$turns - min($time - $at, $length) / ($ratio * $::period)}]
        }
    }
    if {$turns < -0.25} {
        return [expr {-0.4 * tanh(3)}]
    }
    expr {0.4 * tanh(3 * sin(2 * $::pi * $turns))}
}

# Low point of a divide-by-two output in its period number index
proc low {start index} {
    expr {$start + ($index + 0.75) * 2 * $::period}
}

# Half-rate square wave, lagging by lag degrees, with an offset that
# moves its rises earlier and its falls later
proc quarter {time lag {offset 0}} {
    expr {0.4 * tanh(3 * (sin(2 * $::pi * $::half * $time - $lag * $::pi / 180) + $offset))}
}

# Divider outputs rise 0.3 clock periods after a clock rise
set start [expr {0.55 * $period}]

set t [uneven_times 0 40e-9 [expr {$period / 50}] 41]
set clk [sampled $t {[clock $time]}]
set by_two [sampled $t {[divided $time $start 2]}]
set by_three [sampled $t {[divided $time $start 3]}]
set by_one [sampled $t {[divided $time $start 1]}]
set flat [lmap time $t {expr {-0.3}}]

# Edges

test edges-1.1 {rises and falls of a square-ish wave} -body {
    set times [uneven_times 0 [expr {3.2 * $period}] [expr {$period / 60}] 42]
    set edges [measure::edges $times [sampled $times {0.4 * tanh(3 * sin(2 * $pi * $f0 * $time - 0.5))}] $hysteresis]
    concat [dict get $edges rise] [dict get $edges fall]
} -match within -result [list [concat \
    [lmap k {0 1 2 3} {expr {($k + 0.5 / (2 * $pi)) * $period}}] \
    [lmap k {0 1 2} {expr {($k + 0.5 + 0.5 / (2 * $pi)) * $period}}]] [expr {$period * 1e-3}]]

test edges-1.2 {an edge is the last crossing of 0 before the far threshold} -body {
    measure::edges {0 1 2 3 4 5} {-1 0.05 -0.05 0.05 1 -1} 0.5
} -result {rise 2.5 fall 4.5}

test edges-1.3 {a start between the thresholds gives no edge} -body {
    measure::edges {0 1 2 3} {0.1 0.6 -0.6 0.6} 0.5
} -result {rise 2.5 fall 1.5}

test edges-1.4 {a swing inside the thresholds gives no edge} -body {
    measure::edges {0 1 2 3 4} {-0.4 0.4 -0.4 0.4 -0.4} 0.5
} -result {rise {} fall {}}

# Uniform noise of 50 mV peak on a 0.4 V sine crosses 0 several times at
# each edge, but never by the 0.1 V hysteresis.
test edges-1.5 {noise below the hysteresis adds no edges} -body {
    set times [uneven_times 0 [expr {10 * $period}] [expr {$period / 100}] 43]
    expr {srand(44)}
    set noisy [sampled $times {-0.4 * cos(2 * $pi * $f0 * $time) + 0.1 * (rand() - 0.5)}]
    set edges [measure::edges $times $noisy $hysteresis]
    list [expr {[llength [measure::crossings $times $noisy 0 rise]] > 10}] \
        {*}[dict get $edges rise] {*}[dict get $edges fall]
} -match within -result [list [concat 1 \
    [lmap k [indices 10] {expr {($k + 0.25) * $period}}] \
    [lmap k [indices 10] {expr {($k + 0.75) * $period}}]] [expr {$period * 0.03}]]

test edges-1.6 {a hysteresis of zero fails} -body {
    measure::edges {0 1 2} {-1 1 -1} 0
} -returnCodes error -match glob -result {measure: hysteresis must be positive*}

test edges-1.7 {a garbled hysteresis fails} -body {
    measure::edges {0 1 2} {-1 1 -1} 0.1V
} -returnCodes error -match glob -result {measure: hysteresis is not a finite number*}

test edges-1.8 {a NaN sample fails} -body {
    measure::edges {0 1 2} {-1 NaN -1} 0.1
} -returnCodes error -match glob -result {measure: signal holds "NaN" at index 1*}

test edges-1.9 {a truncated signal fails} -body {
    measure::edges {0 1 2} {-1 1} 0.1
} -returnCodes error -result {measure: time has 3 samples but the signal has 2}

# Miscounts

test miscounts-1.1 {a divide-by-two has none} -body {
    measure::miscounts $t $clk $by_two 2 2e-9 30e-9 $hysteresis
} -result 0

# From 2 ns to 30 ns the divide-by-three rises 23 times and the divide-by-one 68
test miscounts-1.2 {every whole period of a divide-by-three miscounts} -body {
    measure::miscounts $t $clk $by_three 2 2e-9 30e-9 $hysteresis
} -result 22

test miscounts-1.3 {every whole period of a divide-by-one miscounts} -body {
    measure::miscounts $t $clk $by_one 2 2e-9 30e-9 $hysteresis
} -result 67

test miscounts-1.4 {the ratio is the one the periods are held against} -body {
    list [measure::miscounts $t $clk $by_three 3 2e-9 30e-9 $hysteresis] \
        [measure::miscounts $t $clk $by_two 3 2e-9 30e-9 $hysteresis]
} -result {0 33}

test miscounts-1.5 {one skipped period miscounts once} -body {
    set skipped [sampled $t {[divided $time $start 2 [list [low $start 6] [expr {2 * $period}]]]}]
    measure::miscounts $t $clk $skipped 2 2e-9 30e-9 $hysteresis
} -result 1

test miscounts-1.6 {an output that stops inside the window miscounts} -body {
    set stopped [sampled $t {[divided $time $start 2 [list [low $start 30] 1]]}]
    measure::miscounts $t $clk $stopped 2 2e-9 30e-9 $hysteresis
} -result 1

test miscounts-1.7 {one whole period in the window fails} -body {
    measure::miscounts $t $clk $by_two 2 2e-9 [expr {2e-9 + 4.5 * $period}] $hysteresis
} -returnCodes error -match glob -result {measure: output has 2 rising edges from * 2 whole periods need 3}

test miscounts-1.8 {a stuck output fails} -body {
    measure::miscounts $t $clk $flat 2 2e-9 30e-9 $hysteresis
} -returnCodes error -match glob -result {measure: output has 0 rising edges*}

test miscounts-1.9 {a ratio below 2 or not whole fails} -body {
    lmap ratio {1 2.5 two {}} {
        list [catch {measure::miscounts $t $clk $by_two $ratio 2e-9 30e-9 $hysteresis} message] \
            [string match {measure: division ratio must be a whole number*} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test miscounts-1.10 {a reversed window fails} -body {
    measure::miscounts $t $clk $by_two 2 30e-9 2e-9 $hysteresis
} -returnCodes error -match glob -result {measure: window starts at 3e-8 s, not before its end*}

test miscounts-1.11 {a window past the trace fails} -body {
    measure::miscounts $t $clk $by_two 2 2e-9 50e-9 $hysteresis
} -returnCodes error -match glob -result {measure: window * reaches outside the trace*}

test miscounts-1.12 {a truncated clock fails} -body {
    measure::miscounts $t [lrange $clk 0 end-1] $by_two 2 2e-9 30e-9 $hysteresis
} -returnCodes error -match glob -result {measure: time has * samples but clock has *}

test miscounts-1.13 {a NaN in the output fails} -body {
    measure::miscounts $t $clk [lreplace $by_two 100 100 nan] 2 2e-9 30e-9 $hysteresis
} -returnCodes error -match glob -result {measure: output holds "nan" at index 100*}

test miscounts-1.14 {a garbled output fails} -body {
    measure::miscounts $t $clk "\{[lrange $by_two 1 end]" 2 2e-9 30e-9 $hysteresis
} -returnCodes error -result {measure: output is not a list}

# Output rises that land on clock rises, 1 ps early and late in turn, as a
# divider's own delay can place them
set on_edge [expr {0.25 * $period}]
set jitter_t [uneven_times 0 40e-9 [expr {$period / 50}] 47]
proc wobbly {time start ratio} {
    set index [expr {int(floor(($time - $start) / ($ratio * $::period) + 0.25))}]
    divided [expr {$time + ($index % 2 ? 1e-12 : -1e-12)}] $start $ratio
}

test miscounts-2.1 {a divide-by-two whose rises land on clock rises} -body {
    measure::miscounts $jitter_t [sampled $jitter_t {[clock $time]}] \
        [sampled $jitter_t {[wobbly $time $on_edge 2]}] 2 2e-9 38e-9 $hysteresis
} -result 0

test miscounts-2.2 {a divide-by-three whose rises land on clock rises still miscounts} -body {
    expr {[measure::miscounts $jitter_t [sampled $jitter_t {[clock $time]}] \
        [sampled $jitter_t {[wobbly $time $on_edge 3]}] 2 2e-9 38e-9 $hysteresis] > 20}
} -result 1

# Output rises 0.8 clock periods after a clock rise, and a trace that ends
# 0.1 clock periods after an output rise, past the last clock rise
set late [expr {1.05 * $period}]
set late_t [uneven_times 0 [expr {$late + 80 * $period + 0.1 * $period}] [expr {$period / 50}] 48]

test miscounts-2.3 {an output rise past the last clock rise closes its period} -body {
    measure::miscounts $late_t [sampled $late_t {[clock $time]}] \
        [sampled $late_t {[divided $time $late 2]}] 2 2e-9 [lindex $late_t end] $hysteresis
} -result 0

test dividing_after-2.1 {an output rise past the last clock rise keeps the run} -body {
    measure::dividing_after $late_t [sampled $late_t {[clock $time]}] \
        [sampled $late_t {[divided $time $late 2]}] 2 0 $hysteresis
} -match within -result [list [expr {0.8 * $period}] 1e-12]

# Start of division

# Clock rises at 0.25 and 1.25 periods, output rises 12 ns after the first
set late [expr {0.25 * $period + 12e-9}]
set delayed [sampled $t {[divided $time $late 2]}]

test dividing_after-1.1 {an output stuck for 12 ns then dividing} -body {
    measure::dividing_after $t $clk $delayed 2 0 $hysteresis
} -match within -result {12e-9 1e-12}

test dividing_after-1.2 {the time counts from the first clock rise after the start} -body {
    measure::dividing_after $t $clk $delayed 2 5e-9 $hysteresis
} -match within -result [list [expr {$late - 12.25 * $period}] 1e-12]

test dividing_after-1.3 {a skipped period later moves the result past it} -body {
    set skipped [sampled $t {[divided $time $late 2 [list [low $late 5] [expr {2 * $period}]]]}]
    measure::dividing_after $t $clk $skipped 2 0 $hysteresis
} -match within -result [list [expr {12e-9 + 14 * $period}] 1e-12]

test dividing_after-1.4 {an output that stops near the end fails} -body {
    set stopped [sampled $t {[divided $time $late 2 [list [low $late 30] 1]]}]
    measure::dividing_after $t $clk $stopped 2 0 $hysteresis
} -returnCodes error -match glob -result {measure: output stops dividing*}

# The trace ends at 97.6 periods, so an output from 89.55 periods has 4
# whole periods and one from 91.55 periods has 3
test dividing_after-1.5 {four whole periods at the end are enough} -body {
    set brief [sampled $t {[divided $time [expr {89.55 * $period}] 2]}]
    measure::dividing_after $t $clk $brief 2 0 $hysteresis
} -match within -result [list [expr {89.3 * $period}] 1e-12]

test dividing_after-1.6 {three whole periods at the end fail} -body {
    set brief [sampled $t {[divided $time [expr {91.55 * $period}] 2]}]
    measure::dividing_after $t $clk $brief 2 0 $hysteresis
} -returnCodes error -result {measure: output ends with 3 whole periods of division by 2, at least 4 are needed}

test dividing_after-1.7 {a divide-by-three never divides by two} -body {
    measure::dividing_after $t $clk $by_three 2 0 $hysteresis
} -returnCodes error -match glob -result {measure: output ends with 0 whole periods*}

test dividing_after-1.8 {a stuck output fails} -body {
    measure::dividing_after $t $clk $flat 2 0 $hysteresis
} -returnCodes error -match glob -result {measure: output has no rising edge*}

test dividing_after-1.9 {a start outside the trace fails} -body {
    list [catch {measure::dividing_after $t $clk $delayed 2 -1e-9 $hysteresis}] \
        [catch {measure::dividing_after $t $clk $delayed 2 50e-9 $hysteresis}]
} -result {1 1}

test dividing_after-1.10 {no clock rise after the start fails} -body {
    measure::dividing_after $t $clk $delayed 2 39.9e-9 $hysteresis
} -returnCodes error -match glob -result {measure: clock has no rising edge after*}

test dividing_after-1.11 {a garbled start fails} -body {
    measure::dividing_after $t $clk $delayed 2 soon $hysteresis
} -returnCodes error -match glob -result {measure: window start is not a finite number*}

test dividing_after-1.12 {a missing clock fails} -body {
    measure::dividing_after $t {} $delayed 2 0 $hysteresis
} -returnCodes error -match glob -result {measure: time has * samples but clock has 0}

# Quadrature

set u [uneven_times 0 20e-9 [expr {$period / 50}] 45]
set i [sampled $u {[quarter $time 0]}]
foreach lag {90 -90 87 93} {
    set q($lag) [sampled $u {[quarter $time $lag]}]
}

test quadrature_deg-1.1 {Q a quarter period after I gives +90} -body {
    measure::quadrature_deg $u $i $q(90) 2e-9 18e-9 $hysteresis
} -match within -result {90 0.2}

test quadrature_deg-1.2 {Q a quarter period before I gives -90} -body {
    measure::quadrature_deg $u $i $q(-90) 2e-9 18e-9 $hysteresis
} -match within -result {-90 0.2}

test quadrature_deg-1.3 {87 and 93 degrees in both orders} -body {
    list [measure::quadrature_deg $u $i $q(87) 2e-9 18e-9 $hysteresis] \
        [measure::quadrature_deg $u $q(87) $i 2e-9 18e-9 $hysteresis] \
        [measure::quadrature_deg $u $i $q(93) 2e-9 18e-9 $hysteresis] \
        [measure::quadrature_deg $u $q(93) $i 2e-9 18e-9 $hysteresis]
} -match within -result {{87 -87 93 -93} 0.2}

test quadrature_deg-1.4 {+90 with I and Q swapped gives -90} -body {
    measure::quadrature_deg $u $q(90) $i 2e-9 18e-9 $hysteresis
} -match within -result {-90 0.2}

# The offset pulls Q's rises 8.6 degrees early and its falls as late
test quadrature_deg-1.5 {rises and falls together cancel Q's duty error} -body {
    measure::quadrature_deg $u $i [sampled $u {[quarter $time 90 0.15]}] 2e-9 18e-9 $hysteresis
} -match within -result {90 0.2}

test quadrature_deg-1.6 {pairs either side of 180 degrees average to 175} -body {
    measure::quadrature_deg $u $i [sampled $u {[quarter $time 175 0.15]}] 2e-9 18e-9 $hysteresis
} -match within -result {175 0.2}

test quadrature_deg-1.7 {one whole I period fails} -body {
    measure::quadrature_deg $u $i $q(90) 2e-9 [expr {2e-9 + 4 * $period}] $hysteresis
} -returnCodes error -match glob -result {measure: I has 2 rising edges*}

test quadrature_deg-1.8 {a stuck Q fails} -body {
    measure::quadrature_deg $u $i [lmap time $u {expr {0.4}}] 2e-9 18e-9 $hysteresis
} -returnCodes error -match glob -result {measure: Q has 0 rises over the * whole I periods*}

test quadrature_deg-1.9 {a Q at another rate fails} -body {
    list [catch {measure::quadrature_deg $u $i [sampled $u {[divided $time $start 3]}] 2e-9 18e-9 $hysteresis}] \
        [catch {measure::quadrature_deg $u $i [sampled $u {[divided $time $start 1]}] 2e-9 18e-9 $hysteresis}]
} -result {1 1}

test quadrature_deg-1.10 {a reversed window fails} -body {
    measure::quadrature_deg $u $i $q(90) 18e-9 2e-9 $hysteresis
} -returnCodes error -match glob -result {measure: window starts at * not before its end*}

test quadrature_deg-1.11 {a window before the trace fails} -body {
    measure::quadrature_deg $u $i $q(90) -2e-9 18e-9 $hysteresis
} -returnCodes error -match glob -result {measure: window * reaches outside the trace*}

test quadrature_deg-1.12 {a truncated Q fails} -body {
    measure::quadrature_deg $u $i [lrange $q(90) 0 end-5] 2e-9 18e-9 $hysteresis
} -returnCodes error -match glob -result {measure: time has * samples but q has *}

test quadrature_deg-1.13 {a NaN in I fails} -body {
    measure::quadrature_deg $u [lreplace $i 7 7 NaN] $q(90) 2e-9 18e-9 $hysteresis
} -returnCodes error -match glob -result {measure: i holds "NaN" at index 7*}

test quadrature_deg-1.14 {a negative hysteresis fails} -body {
    measure::quadrature_deg $u $i $q(90) 2e-9 18e-9 -0.1
} -returnCodes error -match glob -result {measure: hysteresis must be positive*}

# Duty cycle

# Above 0 while sin exceeds sin(18 degrees), 144 of 360 degrees
set s [expr {sin($pi / 10)}]

test duty_pct-1.1 {a square-ish wave high for 40% of its period} -body {
    measure::duty_pct $u [sampled $u {0.4 * tanh(3 * (sin(2 * $pi * $half * $time) - $s))}] 0 2e-9 18e-9
} -match within -result {40 0.05}

test duty_pct-1.2 {a sine read above and below its mean} -body {
    set v [sampled $u {0.6 + 0.3 * sin(2 * $pi * $half * $time + 0.7)}]
    list [measure::duty_pct $u $v [expr {0.6 + 0.3 * $s}] 2e-9 18e-9] \
        [measure::duty_pct $u $v 0.6 2e-9 18e-9] \
        [measure::duty_pct $u $v [expr {0.6 - 0.3 * $s}] 2e-9 18e-9]
} -match within -result {{40 50 60} 0.05}

test duty_pct-1.3 {one whole period fails} -body {
    measure::duty_pct $u $i 0 2e-9 [expr {2e-9 + 4 * $period}]
} -returnCodes error -match glob -result {measure: signal has 2 rising edges*}

test duty_pct-1.4 {a level above the signal fails} -body {
    measure::duty_pct $u $i 0.5 2e-9 18e-9
} -returnCodes error -match glob -result {measure: signal has 0 rising edges*}

test duty_pct-1.5 {a garbled level fails} -body {
    measure::duty_pct $u $i {} 2e-9 18e-9
} -returnCodes error -match glob -result {measure: level is not a finite number*}

test duty_pct-1.6 {a reversed or outside window fails} -body {
    list [catch {measure::duty_pct $u $i 0 18e-9 2e-9}] [catch {measure::duty_pct $u $i 0 2e-9 21e-9}]
} -result {1 1}

test duty_pct-1.7 {an empty trace fails} -body {
    measure::duty_pct {} {} 0 2e-9 18e-9
} -returnCodes error -result {measure: a trace needs at least 2 samples, got 0}

# Swing

test swing_pp-1.1 {a sine with an offset} -body {
    measure::swing_pp $u [sampled $u {0.9 + 0.25 * sin(2 * $pi * $half * $time + 0.4)}] 2e-9 18e-9
} -match within -result {0.5 1e-3}

test swing_pp-1.2 {a differential square-ish wave} -body {
    measure::swing_pp $u $i 2e-9 18e-9
} -match within -result [list [expr {0.8 * tanh(3)}] 1e-3]

test swing_pp-1.3 {one whole cycle fails} -body {
    measure::swing_pp $u $i 2e-9 [expr {2e-9 + 4 * $period}]
} -returnCodes error -match glob -result {measure: signal has 2 rising edges*}

test swing_pp-1.4 {a flat trace fails} -body {
    measure::swing_pp $u [lmap time $u {expr {0.6}}] 2e-9 18e-9
} -returnCodes error -match glob -result {measure: signal has 0 rising edges*}

test swing_pp-1.5 {a reversed or outside window fails} -body {
    list [catch {measure::swing_pp $u $i 18e-9 2e-9}] [catch {measure::swing_pp $u $i -1e-9 18e-9}]
} -result {1 1}

test swing_pp-1.6 {a garbled sample fails} -body {
    measure::swing_pp $u [lreplace $i 3 3 0.4.1] 2e-9 18e-9
} -returnCodes error -match glob -result {measure: signal holds "0.4.1" at index 3*}

cleanupTests
