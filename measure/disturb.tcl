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

# Frequency shift across a step, from the rising zero crossings of a
# differential signal. A line fitted to the cycle frequencies before the step
# carries any slow drift across it, and the mean frequency of the window
# after the step is compared with that line at the window's middle.
proc ::measure::frequency_step {t v t_step before settle after} {
    Trace $t $v
    set t_step [Number "step time" $t_step]
    set before [Positive "window before the step" $before]
    set settle [Number "settling time" $settle]
    set after [Positive "window after the step" $after]
    if {$settle < 0} {
        Fail "settling time must not be negative, got $settle"
    }
    set rises [Crossings $t $v 0.0 rise]

    # cycle frequencies before the step
    set from [expr {$t_step - $before}]
    set early [lmap rise $rises {expr {$rise >= $from && $rise <= $t_step ? $rise : [continue]}}]
    if {[llength $early] < 4} {
        Fail "[llength $early] rising crossings between $from s and $t_step s, at least 4 are needed"
    }
    set xs {}
    set ys {}
    foreach start [lrange $early 0 end-1] end [lrange $early 1 end] {
        lappend xs [expr {0.5 * ($start + $end) - $t_step}]
        lappend ys [expr {1.0 / ($end - $start)}]
    }
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    set slope [expr {$sxy / $sxx}]

    # mean frequency after the step
    set first [expr {$t_step + $settle}]
    set last [expr {$first + $after}]
    if {[lindex $t end] < $last} {
        Fail "the signal ends at [lindex $t end] s, before the window after the step ends at $last s"
    }
    set late [lmap rise $rises {expr {$rise >= $first && $rise <= $last ? $rise : [continue]}}]
    if {[llength $late] < 3} {
        Fail "[llength $late] rising crossings between $first s and $last s, at least 3 are needed"
    }
    set frequency [expr {([llength $late] - 1) / ([lindex $late end] - [lindex $late 0])}]
    set middle [expr {0.5 * ([lindex $late 0] + [lindex $late end]) - $t_step}]
    set expected [expr {$y_mean + $slope * ($middle - $x_mean)}]
    return [dict create before $expected after $frequency shift [expr {$frequency - $expected}] \
            drift $slope]
}
