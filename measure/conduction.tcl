# Conduction angles and gate bias of the core devices, over whole cycles,
# from the operating-point values of the startup bench's replicas

# Bounds of the whole cycles in the last span seconds of a trace: the
# rising crossings of level from the trace's end less span on
proc ::measure::last_cycles {t v span {level 0}} {
    set span [Positive span $span]
    set rises [cycles $t $v $level]
    set from [expr {[lindex $t end] - $span}]
    set bounds [lmap rise $rises {expr {$rise >= $from ? $rise : [continue]}}]
    if {[llength $bounds] < 2} {
        Fail "the last $span s hold [llength $bounds] rising crossings of $level, a whole cycle needs 2"
    }
    return $bounds
}

# Signals sampled on the time grid t, given as pairs of name and values
proc ::measure::Signals {t args} {
    Numbers time $t
    set count [llength $t]
    if {$count < 2} {
        Fail "a trace needs at least 2 samples, got $count"
    }
    Increasing time $t
    foreach {what values} $args {
        Numbers $what $values
        if {[llength $values] != $count} {
            Fail "time has $count samples but $what has [llength $values]"
        }
    }
}

# Time from start to end in which the signal, linear between its samples,
# is at or above zero, so that each crossing falls between its samples
# wherever the grid puts them
proc ::measure::TimeAbove {t v start end} {
    set count [llength $t]
    set index [lsearch -sorted -real -bisect $t $start]
    if {[lindex $t $index] < $start} {
        incr index
    }
    set t_previous $start
    set v_previous [Between $t $v $index $start]
    if {[lindex $t $index] == $start} {
        incr index
    }
    set total 0.0
    set closing 0
    while {!$closing} {
        if {$index < $count && [lindex $t $index] < $end} {
            set t_sample [lindex $t $index]
            set v_sample [lindex $v $index]
            incr index
        } else {
            set t_sample $end
            set v_sample [Between $t $v $index $end]
            set closing 1
        }
        set step [expr {$t_sample - $t_previous}]
        if {$v_previous >= 0 && $v_sample >= 0} {
            set total [expr {$total + $step}]
        } elseif {$v_previous >= 0} {
            set total [expr {$total + $step * $v_previous / ($v_previous - $v_sample)}]
        } elseif {$v_sample >= 0} {
            set total [expr {$total + $step * $v_sample / ($v_sample - $v_previous)}]
        }
        set t_previous $t_sample
        set v_previous $v_sample
    }
    return $total
}

# Degrees of the cycle, over all the whole cycles, with the signal at or
# above zero
proc ::measure::Degrees {t v bounds} {
    set start [lindex $bounds 0]
    set end [lindex $bounds end]
    expr {360.0 * [TimeAbove $t $v $start $end] / ($end - $start)}
}

proc ::measure::Overdrive {vgs vth} {
    lmap gate $vgs threshold $vth {expr {$gate - $threshold}}
}

# Degrees in which Vgs exceeds the device's own Vth, sample by sample. PSP
# gives a PMOS's values as magnitudes, so one rule serves NMOS and PMOS.
proc ::measure::conduction_deg {t vgs vth bounds} {
    Signals $t vgs $vgs vth $vth
    Bounds $t $bounds
    Degrees $t [Overdrive $vgs $vth] $bounds
}

# Degrees in which Ids exceeds fraction of its own peak over the whole
# cycles, which counts the subthreshold tail that conduction_deg leaves out
proc ::measure::current_deg {t ids bounds {fraction 0.05}} {
    Signals $t ids $ids
    Bounds $t $bounds
    set fraction [Number fraction $fraction]
    if {$fraction <= 0 || $fraction >= 1} {
        Fail "fraction of the peak must lie between 0 and 1, got $fraction"
    }
    set whole [list [lindex $bounds 0] [lindex $bounds end]]
    set peak [dict get [lindex [Stats $t $ids $whole] 0] max]
    if {$peak <= 0} {
        Fail "ids peaks at $peak over the whole cycles, so the device never conducts"
    }
    set level [expr {$fraction * $peak}]
    Degrees $t [lmap current $ids {expr {$current - $level}}] $bounds
}

# Mean of Vgs - Vth over the whole cycles, negative where the steady bias
# sits below threshold
proc ::measure::gate_bias {t vgs vth bounds} {
    Signals $t vgs $vgs vth $vth
    Bounds $t $bounds
    set whole [list [lindex $bounds 0] [lindex $bounds end]]
    dict get [lindex [Stats $t [Overdrive $vgs $vth] $whole] 0] mean
}

# The widest of the devices' angles, the worst for class C
proc ::measure::worst_conduction {args} {
    if {[llength $args] == 0} {
        Fail "worst_conduction needs at least one angle"
    }
    tcl::mathfunc::max {*}[lmap angle $args {Number "conduction angle" $angle}]
}

# Vgs, Vth and Ids of a replica, by its PSP instance such as
# n.xprobemn.nsg13_lv_nmos, from the bench's waveform data. A Vth that is
# not positive means the values are not in magnitude form, where Vgs > Vth
# would not mean "on".
proc ::measure::replica {data device} {
    set values [dict create]
    foreach name {vgs vth ids} {
        dict set values $name [column $data "@$device\[$name\]"]
    }
    set index 0
    foreach threshold [dict get $values vth] {
        if {[string is double -strict $threshold] && $threshold <= 0} {
            Fail "vth of $device is $threshold at index $index, not a magnitude"
        }
        incr index
    }
    return $values
}
