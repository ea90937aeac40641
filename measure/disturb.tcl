# Response to a step at steady state

proc ::measure::Series {times values} {
    Numbers times $times
    Numbers values $values
    if {[llength $times] != [llength $values]} {
        Fail "got [llength $times] times and [llength $values] values"
    }
    Increasing times $times
}

# Every sample weighs the same, which suits one value a cycle.
proc ::measure::settled_mean {times values t0 t1} {
    Series $times $values
    set t0 [Number "window start" $t0]
    set t1 [Number "window end" $t1]
    if {$t0 >= $t1} {
        Fail "window starts at $t0 s, not before its end at $t1 s"
    }
    set inside [lmap time $times value $values {
        if {$time < $t0 || $time > $t1} continue
        set value
    }]
    if {[llength $inside] == 0} {
        Fail "no samples between $t0 s and $t1 s"
    }
    return [expr {[tcl::mathop::+ {*}$inside] / double([llength $inside])}]
}

proc ::measure::After {times values t_step} {
    Series $times $values
    set t_step [Number "step time" $t_step]
    set first [lsearch -sorted -real -bisect $times $t_step]
    if {$first < 0 || [lindex $times $first] < $t_step} {
        incr first
    }
    set values [lrange $values $first end]
    if {[llength $values] < 2} {
        Fail "[llength $values] samples at or after the step at $t_step s, at least 2 are needed"
    }
    return $values
}

# The deviation is the sample farthest from the final value after the step.
# Only what comes after it and lies on the other side of the final value
# counts as overshoot, so ripple before the peak is never taken for it.
proc ::measure::overshoot {times values t_step final} {
    set values [After $times $values $t_step]
    set final [Number "final value" $final]

    set deviation 0.0
    set peak 0
    set index 0
    foreach value $values {
        if {abs($value - $final) > abs($deviation)} {
            set deviation [expr {$value - $final}]
            set peak $index
        }
        incr index
    }
    if {$deviation == 0} {
        Fail "no deviation from the final value $final after the step"
    }

    set sign [expr {$deviation > 0 ? 1.0 : -1.0}]
    set overshoot 0.0
    foreach value [lrange $values $peak+1 end] {
        set overshoot [expr {max($overshoot, $sign * ($final - $value))}]
    }
    return [dict create deviation $deviation overshoot $overshoot \
            overshoot_pct [expr {100.0 * $overshoot / abs($deviation)}]]
}

proc ::measure::peak_excess {times values t_step final} {
    set values [After $times $values $t_step]
    set final [Positive "final value" $final]
    set peak [tcl::mathfunc::max {*}$values]
    return [expr {100.0 * max(0.0, $peak - $final) / $final}]
}
