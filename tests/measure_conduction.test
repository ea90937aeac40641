# Conduction angles, current angles and gate bias of the core replicas

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

set scratch [file join $cases tmp]
file mkdir $scratch

set f0 2.44e9
set period [expr {1 / $f0}]
set degree [expr {180 / $pi}]

# A little over five periods on an uneven grid. The cycles come from the
# tank's differential voltage, out of phase with the gate, so that no
# bound falls on a sample or a threshold crossing.
set t [uneven_times 0 [expr {5.3 * $period}] [expr {$period / 100}] 31]
set diff [sampled $t {0.8 * sin(2 * $pi * $f0 * $time - 0.4)}]
set bounds [measure::cycles $t $diff]
set flat [lmap time $t {expr {0.45}}]

# Gate voltage on the grid t, 0.3 V about 0.45 V + offset
proc gate {offset {times {}}} {
    global pi f0
    if {$times eq ""} {
        set times $::t
    }
    sampled $times {0.45 + $offset + 0.3 * sin(2 * $pi * $f0 * $time + 1.1)}
}

# Conduction angle

test conduction_deg-1.1 {a sine against a threshold at its mean gives 180 degrees} -body {
    measure::conduction_deg $t [gate 0] $flat $bounds
} -match within -result {180 0.5}

test conduction_deg-1.2 {an offset of half the amplitude below gives 2 acos(0.5) = 120 degrees} -body {
    measure::conduction_deg $t [gate -0.15] $flat $bounds
} -match within -result {120 0.5}

test conduction_deg-1.3 {offsets either side of the threshold give 2 acos(offset / amplitude)} -body {
    list [measure::conduction_deg $t [gate -0.24] $flat $bounds] \
        [measure::conduction_deg $t [gate 0.09] $flat $bounds]
} -match within -result [list [list [expr {2 * acos(0.8) * $degree}] [expr {2 * acos(-0.3) * $degree}]] 0.5]

# Vgs - Vth = 0.2 sin - 0.1, so 2 acos(0.5) again
test conduction_deg-1.4 {each sample is compared with its own threshold} -body {
    set vth [sampled $t {0.55 + 0.1 * sin(2 * $pi * $f0 * $time + 1.1)}]
    measure::conduction_deg $t [gate 0] $vth $bounds
} -match within -result {120 0.5}

# The crossings of 0.25 fall at 0.25 and 1.75 in each 4-long period, where
# no sample lies, so only interpolation gives 1.5 / 4 of 360 degrees
test conduction_deg-1.5 {a triangle sampled only at its corners gives its exact angle} -body {
    set corners {0 1 2 3 4 5 6 7 8 9 10 11 12 13}
    set triangle {0 1 0 -1 0 1 0 -1 0 1 0 -1 0 1}
    measure::conduction_deg $corners $triangle [lrepeat 14 0.25] \
        [measure::cycles $corners $triangle]
} -match within -result {135 1e-9}

test conduction_deg-1.6 {a coarse and a fine grid give the same angle} -body {
    lmap step {25 400} seed {32 33} {
        set grid [uneven_times 0 [expr {5.3 * $period}] [expr {$period / $step}] $seed]
        measure::conduction_deg $grid [gate 0 $grid] [lrepeat [llength $grid] 0.45] \
            [measure::cycles $grid [sampled $grid {sin(2 * $pi * $f0 * $time - 0.4)}]]
    }
} -match within -result {{180 180} 0.5}

test conduction_deg-1.7 {only the whole cycles count} -body {
    set pulses [sampled $t {$time < [lindex $bounds 0] ? 1.0 : 0.45 + 0.3 * sin(2 * $pi * $f0 * $time + 1.1)}]
    measure::conduction_deg $t $pulses $flat $bounds
} -match within -result {180 0.5}

# Current angle

# A class-C pulse exp(k (cos x - 1)) is above 5% of its peak of 1 where
# cos x > 1 - ln(20) / k
test current_deg-2.1 {a class-C current pulse gives its closed-form angle} -body {
    set ids [sampled $t {5e-3 * exp(4 * (cos(2 * $pi * $f0 * $time + 1.1) - 1))}]
    measure::current_deg $t $ids $bounds
} -match within -result [list [expr {2 * acos(1 - log(20) / 4) * $degree}] 0.5]

test current_deg-2.2 {a half-wave rectified sine gives 180 - 2 asin(0.05)} -body {
    set ids [sampled $t {max(0, 4e-3 * sin(2 * $pi * $f0 * $time + 1.1))}]
    measure::current_deg $t $ids $bounds
} -match within -result [list [expr {180 - 2 * asin(0.05) * $degree}] 0.5]

# The second fraction puts the level at exp(-2) of the peak, so cos x > 0.5
test current_deg-2.3 {another fraction of the peak} -body {
    set ids [sampled $t {5e-3 * exp(4 * (cos(2 * $pi * $f0 * $time + 1.1) - 1))}]
    measure::current_deg $t $ids $bounds [expr {exp(-2)}]
} -match within -result {120 0.5}

test current_deg-2.4 {the peak is the whole cycles' own, not the trace's} -body {
    set ids [sampled $t {($time < [lindex $bounds 0] ? 3 : 1)
        * 5e-3 * exp(4 * (cos(2 * $pi * $f0 * $time + 1.1) - 1))}]
    measure::current_deg $t $ids $bounds
} -match within -result [list [expr {2 * acos(1 - log(20) / 4) * $degree}] 0.5]

test current_deg-2.5 {a device that never conducts fails} -body {
    measure::current_deg $t [lrepeat [llength $t] 0] $bounds
} -returnCodes error -match glob -result {measure: ids peaks at 0.0 over the whole cycles*}

test current_deg-2.6 {a fraction outside 0 to 1 fails} -body {
    measure::current_deg $t [gate 0] $bounds 5
} -returnCodes error -match glob -result {measure: fraction of the peak must lie between 0 and 1*}

# Gate bias

test gate_bias-3.1 {the mean of Vgs - Vth over whole cycles} -body {
    list [measure::gate_bias $t [gate 0.032] $flat $bounds] \
        [measure::gate_bias $t [gate -0.05] $flat $bounds]
} -match within -result {{0.032 -0.05} 1e-4}

test gate_bias-3.2 {a moving threshold counts at its mean} -body {
    set vth [sampled $t {0.47 + 0.05 * sin(4 * $pi * $f0 * $time)}]
    measure::gate_bias $t [gate 0] $vth $bounds
} -match within -result {-0.02 1e-4}

# Worst of the two devices

test worst_conduction-4.1 {unequal angles in either order give the same worst} -body {
    list [measure::worst_conduction 152.5 201.25] [measure::worst_conduction 201.25 152.5]
} -result {201.25 201.25}

test worst_conduction-4.2 {the worst of measured angles in either order} -body {
    set mn [measure::conduction_deg $t [gate -0.15] $flat $bounds]
    set mp [measure::conduction_deg $t [gate 0.09] $flat $bounds]
    expr {[measure::worst_conduction $mn $mp] == [measure::worst_conduction $mp $mn]
          && [measure::worst_conduction $mn $mp] == $mp}
} -result 1

test worst_conduction-4.3 {a garbled angle fails} -body {
    measure::worst_conduction 150 wide
} -returnCodes error -match glob -result {measure: conduction angle is not a finite number: "wide"}

test worst_conduction-4.4 {no angle fails} -body {
    measure::worst_conduction
} -returnCodes error -result {measure: worst_conduction needs at least one angle}

# Whole cycles at the end of a trace

test last_cycles-5.1 {the rising crossings in the last span} -body {
    set grid [uneven_times 0 [expr {10 * $period}] [expr {$period / 100}] 34]
    measure::last_cycles $grid [sampled $grid {sin(2 * $pi * $f0 * $time - 0.5)}] [expr {3.5 * $period}]
} -match within -result [list [lmap k {7 8 9} {expr {($k + 0.5 / (2 * $pi)) * $period}}] 1e-14]

test last_cycles-5.2 {a span shorter than one whole cycle fails} -body {
    measure::last_cycles $t $diff [expr {0.8 * $period}]
} -returnCodes error -match glob -result {measure: the last * s hold 1 rising crossings of 0, a whole cycle needs 2}

test last_cycles-5.3 {a trace shorter than one whole cycle fails} -body {
    set short [uneven_times 0 [expr {0.9 * $period}] [expr {$period / 100}] 35]
    measure::last_cycles $short [sampled $short {sin(2 * $pi * $f0 * $time - 0.4)}] 50e-9
} -returnCodes error -match glob -result {measure: found * rising crossings of 0, a whole cycle needs 2}

test last_cycles-5.4 {a span that is not positive fails} -body {
    measure::last_cycles $t $diff 0
} -returnCodes error -match glob -result {measure: span must be positive*}

# Broken input

test conduction-6.1 {a window of less than one whole cycle fails} -body {
    measure::conduction_deg $t [gate 0] $flat [lrange $bounds 0 0]
} -returnCodes error -match glob -result {measure: cycle bounds hold 1 times, a whole cycle needs 2}

test conduction-6.2 {cycles reaching past the trace fail} -body {
    measure::gate_bias $t [gate 0] $flat [list [lindex $bounds 0] [expr {6 * $period}]]
} -returnCodes error -match glob -result {measure: cycle bounds * reach outside the trace*}

test conduction-6.3 {a garbled Vgs fails} -body {
    measure::conduction_deg $t [lreplace [gate 0] 7 7 0.4x] $flat $bounds
} -returnCodes error -result {measure: vgs holds "0.4x" at index 7, which is not a finite number}

test conduction-6.4 {a NaN in Ids fails} -body {
    measure::current_deg $t [lreplace [gate 0] 9 9 nan] $bounds
} -returnCodes error -result {measure: ids holds "nan" at index 9, which is not a finite number}

test conduction-6.5 {a Vth list shorter than the time list fails} -body {
    measure::conduction_deg $t [gate 0] [lrange $flat 1 end] $bounds
} -returnCodes error -result "measure: time has [llength $t] samples but vth has [expr {[llength $t] - 1}]"

test conduction-6.6 {a Vgs list longer than the time list fails} -body {
    measure::gate_bias $t [concat [gate 0] 0.5] $flat $bounds
} -returnCodes error -result "measure: time has [llength $t] samples but vgs has [expr {[llength $t] + 1}]"

# Replica columns from a waveform file

set device n.xprobemn.nsg13_lv_nmos
set names [list time @$device\[vgs\] @$device\[vth\] @$device\[ids\]]
set ids [sampled $t {5e-3 * exp(4 * (cos(2 * $pi * $f0 * $time + 1.1) - 1))}]

test replica-7.1 {the columns read back give the expected angles} -setup {
    set path [makeFile {} replica.dat $scratch]
    write_wrdata $path $names [list $t [gate -0.15] $flat $ids]
} -body {
    set data [measure::read_wrdata $path]
    set replica [measure::replica $data $device]
    set time [measure::column $data time]
    list [measure::conduction_deg $time [dict get $replica vgs] [dict get $replica vth] $bounds] \
        [measure::current_deg $time [dict get $replica ids] $bounds]
} -cleanup {
    removeFile replica.dat $scratch
} -match within -result [list [list 120 [expr {2 * acos(1 - log(20) / 4) * $degree}]] 0.5]

test replica-7.2 {a missing Ids column fails} -setup {
    set path [makeFile {} replica.dat $scratch]
    write_wrdata $path [lrange $names 0 2] [list $t [gate 0] $flat]
} -body {
    measure::replica [measure::read_wrdata $path] $device
} -cleanup {
    removeFile replica.dat $scratch
} -returnCodes error -match glob -result "measure: no column \"@$device\\\[ids\\\]\" in the waveform data*"

test replica-7.3 {a signed PMOS threshold fails, as Vgs > Vth would not mean on} -body {
    set pmos n.xprobemp.nsg13_lv_pmos
    measure::replica [dict create time {0 1} @$pmos\[vgs\] {-0.5 -0.6} \
        @$pmos\[vth\] {-0.41 -0.41} @$pmos\[ids\] {-1e-3 -2e-3}] $pmos
} -returnCodes error -match glob -result {measure: vth of n.xprobemp.nsg13_lv_pmos is -0.41 at index 0, not a magnitude}

test replica-7.4 {a garbled data set fails} -body {
    measure::replica {time {0 1} odd} $device
} -returnCodes error -match glob -result {measure: waveform data is not a dictionary*}

cleanupTests
