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
    lassign [Span $t0 $t1] t0 t1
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

# Frequency shift across a step, from the rising zero crossings of a
# differential signal: the mean frequency of a window after the step, once
# it has settled, less that of a window just before it. Any drift between
# the two windows counts as shift, so the windows should sit close.
proc ::measure::Mean_frequency {rises first last} {
    set inside [lmap rise $rises {expr {$rise >= $first && $rise <= $last ? $rise : [continue]}}]
    if {[llength $inside] < 3} {
        Fail "[llength $inside] rising crossings between $first s and $last s, at least 3 are needed"
    }
    expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}
}

proc ::measure::frequency_step {t v t_step before settle after} {
    Trace $t $v
    set t_step [Number "step time" $t_step]
    set before [Positive "window before the step" $before]
    set settle [Number "settling time" $settle]
    set after [Positive "window after the step" $after]
    if {$settle < 0} {
        Fail "settling time must not be negative, got $settle"
    }
    set last [expr {$t_step + $settle + $after}]
    if {[lindex $t end] < $last} {
        Fail "the signal ends at [lindex $t end] s, before the window after the step ends at $last s"
    }
    set rises [Crossings $t $v 0.0 rise]
    set early [Mean_frequency $rises [expr {$t_step - $before}] $t_step]
    set late [Mean_frequency $rises [expr {$t_step + $settle}] $last]
    return [dict create before $early after $late shift [expr {$late - $early}]]
}
