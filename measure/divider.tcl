# Edges, division, quadrature, duty and swing of the divider's outputs

# Each edge is the last crossing of 0 before the signal gets past the far
# threshold, so ripple within the band never adds an edge. The first pass
# through a threshold only sets the state, because we cannot tell a start
# between the thresholds from an edge.
proc ::measure::Edges {t v hysteresis} {
    set low [expr {-$hysteresis}]
    set v_previous [lindex $v 0]
    set t_previous [lindex $t 0]
    set state [expr {$v_previous >= $hysteresis ? "high" : ($v_previous <= $low ? "low" : "")}]
    set up ""
    set down ""
    set rises {}
    set falls {}
    foreach t_sample [lrange $t 1 end] v_sample [lrange $v 1 end] {
        if {($v_sample >= 0) != ($v_previous >= 0)} {
            # double() keeps integer samples from dividing as integers
            set time [expr {$t_previous - double($v_previous)
                    * ($t_sample - $t_previous) / ($v_sample - $v_previous)}]
            if {$v_sample >= 0} {
                set up $time
            } else {
                set down $time
            }
        }
        if {$state ne "high" && $v_sample >= $hysteresis} {
            if {$state eq "low"} {
                lappend rises $up
            }
            set state high
        } elseif {$state ne "low" && $v_sample <= $low} {
            if {$state eq "high"} {
                lappend falls $down
            }
            set state low
        }
        set t_previous $t_sample
        set v_previous $v_sample
    }
    return [dict create rise $rises fall $falls]
}

proc ::measure::edges {t v hysteresis} {
    Trace $t $v
    Edges $t $v [Positive hysteresis $hysteresis]
}

proc ::measure::Ratio {ratio} {
    if {![regexp {^[0-9]+$} $ratio] || [scan $ratio %d] < 2} {
        Fail "division ratio must be a whole number of at least 2, got \"$ratio\""
    }
    scan $ratio %d
}

proc ::measure::Inside {times t0 t1} {
    lmap time $times {expr {$time >= $t0 && $time <= $t1 ? $time : [continue]}}
}

# Edges that bound at least 2 whole periods
proc ::measure::Periods {what times t0 t1} {
    if {[llength $times] < 3} {
        Fail "$what has [llength $times] rising edges from $t0 s to $t1 s, 2 whole periods need 3"
    }
    return $times
}

# Clock edges from each bound up to, not including, the next
proc ::measure::Counts {ticks bounds} {
    set count [llength $ticks]
    set index 0
    while {$index < $count && [lindex $ticks $index] < [lindex $bounds 0]} {
        incr index
    }
    set counts {}
    foreach end [lrange $bounds 1 end] {
        set start $index
        while {$index < $count && [lindex $ticks $index] < $end} {
            incr index
        }
        lappend counts [expr {$index - $start}]
    }
    return $counts
}

# Each output rise and window end moved back to halfway between the clock
# rise nearest to it and the one before. An output edge that lands on a
# clock edge would otherwise count that clock edge in one period or the
# next by a picosecond.
proc ::measure::Aligned {ticks rises} {
    set count [llength $ticks]
    if {$count < 2} {
        Fail "clock has $count rising edges, at least 2 are needed"
    }
    set first [lindex $ticks 0]
    set last [lindex $ticks end]
    set head [expr {[lindex $ticks 1] - $first}]
    set tail [expr {$last - [lindex $ticks end-1]}]
    lmap rise $rises {
        # past either end, the clock goes on at its last period
        if {$rise > $last + 0.5 * $tail} {
            expr {$last + $tail * (floor(($rise - $last) / $tail + 0.5) - 0.5)}
        } elseif {$rise < $first - 0.5 * $head} {
            expr {$first - $head * (floor(($first - $rise) / $head + 0.5) + 0.5)}
        } else {
            set index [lsearch -sorted -real -bisect $ticks $rise]
            if {$index < 0} {
                set index 0
            } elseif {$index < $count - 1
                    && [lindex $ticks $index+1] - $rise < $rise - [lindex $ticks $index]} {
                incr index
            }
            set period [expr {$index > 0 ? [lindex $ticks $index] - [lindex $ticks $index-1] : $head}]
            expr {[lindex $ticks $index] - 0.5 * $period}
        }
    }
}

# The part periods at either end of the window count as well once they
# hold more than ratio clock rises, because an output that stops toggling
# inside the window would otherwise leave no whole period to miscount.
proc ::measure::miscounts {t clock output ratio t0 t1 hysteresis} {
    Signals $t clock $clock output $output
    set ratio [Ratio $ratio]
    lassign [Span $t0 $t1 $t] t0 t1
    set hysteresis [Positive hysteresis $hysteresis]

    set ticks [dict get [Edges $t $clock $hysteresis] rise]
    set rises [Periods output [Inside [dict get [Edges $t $output $hysteresis] rise] $t0 $t1] $t0 $t1]
    set counts [Counts $ticks [Aligned $ticks [list $t0 {*}$rises $t1]]]

    set misses 0
    foreach count [lrange $counts 1 end-1] {
        if {$count != $ratio} {
            incr misses
        }
    }
    foreach count [list [lindex $counts 0] [lindex $counts end]] {
        if {$count > $ratio} {
            incr misses
        }
    }
    return $misses
}

proc ::measure::dividing_after {t clock output ratio t_start hysteresis} {
    Signals $t clock $clock output $output
    set ratio [Ratio $ratio]
    set t_end [lindex $t end]
    set t_start [lindex [Span $t_start $t_end $t] 0]
    set hysteresis [Positive hysteresis $hysteresis]

    set ticks [dict get [Edges $t $clock $hysteresis] rise]
    set first [lsearch -sorted -real -bisect $ticks $t_start]
    if {$first < 0 || [lindex $ticks $first] < $t_start} {
        incr first
    }
    if {$first >= [llength $ticks]} {
        Fail "clock has no rising edge after $t_start s"
    }
    set tick [lindex $ticks $first]

    # Only output rises from the first clock rise on may start the run
    set rises [Inside [dict get [Edges $t $output $hysteresis] rise] $tick $t_end]
    if {[llength $rises] == 0} {
        Fail "output has no rising edge after the clock rise at $tick s"
    }
    set counts [Counts $ticks [Aligned $ticks [list {*}$rises $t_end]]]
    if {[lindex $counts end] > $ratio} {
        Fail "output stops dividing, its last rise at [lindex $rises end] s is followed by [lindex $counts end] clock rises"
    }

    # Settled run back from the end
    set start [expr {[llength $counts] - 1}]
    while {$start > 0 && [lindex $counts $start-1] == $ratio} {
        incr start -1
    }
    set settled [expr {[llength $counts] - 1 - $start}]
    if {$settled < 4} {
        Fail "output ends with $settled whole periods of division by $ratio, at least 4 are needed"
    }
    expr {[lindex $rises $start] - $tick}
}

# Into (-0.5, 0.5] of a turn
proc ::measure::Wrap {turns} {
    expr {$turns - ceil($turns - 0.5)}
}

# Taken about the first value, so that angles on either side of half a
# turn do not average to zero
proc ::measure::Turns {values} {
    set reference [lindex $values 0]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [Wrap [expr {$value - $reference}]]}]
    }
    Wrap [expr {$reference + $sum / [llength $values]}]
}

# Rises and falls are averaged apart and then together, which cancels a
# duty-cycle error even where the window holds one period more of one kind.
proc ::measure::quadrature_deg {t i q t0 t1 hysteresis} {
    Signals $t i $i q $q
    lassign [Span $t0 $t1 $t] t0 t1
    set hysteresis [Positive hysteresis $hysteresis]

    set reference [Edges $t $i $hysteresis]
    set lagging [Edges $t $q $hysteresis]
    Periods I [Inside [dict get $reference rise] $t0 $t1] $t0 $t1
    set means {}
    foreach edge {rise fall} {
        set times [Inside [dict get $reference $edge] $t0 $t1]
        set others [dict get $lagging $edge]
        set periods [expr {[llength $times] - 1}]

        # One Q edge for every I period
        set held [lindex [Counts $others [list [lindex $times 0] [lindex $times end]]] 0]
        if {$held != $periods} {
            Fail "Q has $held ${edge}s over the $periods whole I periods from [lindex $times 0] s to [lindex $times end] s"
        }

        set phases {}
        foreach start [lrange $times 0 end-1] end [lrange $times 1 end] {
            set delay [expr {[lindex $others [Nearest $others $start]] - $start}]
            lappend phases [Wrap [expr {$delay / ($end - $start)}]]
        }
        lappend means [Turns $phases]
    }
    expr {360.0 * [Turns $means]}
}

proc ::measure::duty_pct {t v level t0 t1} {
    Trace $t $v
    set level [Number level $level]
    lassign [Span $t0 $t1 $t] t0 t1
    lassign [Window $t $v $t0 $t1] t v

    set bounds [Periods signal [Crossings $t $v $level rise] $t0 $t1]
    set shifted [lmap value $v {expr {$value - $level}}]
    set sum 0.0
    foreach start [lrange $bounds 0 end-1] end [lrange $bounds 1 end] {
        set sum [expr {$sum + [TimeAbove $t $shifted $start $end] / ($end - $start)}]
    }
    expr {100.0 * $sum / ([llength $bounds] - 1)}
}

proc ::measure::swing_pp {t v t0 t1} {
    Trace $t $v
    lassign [Span $t0 $t1 $t] t0 t1
    lassign [Window $t $v $t0 $t1] t v

    set bounds [Periods signal [Crossings $t $v [Average $t $v] rise] $t0 $t1]
    set sum 0.0
    foreach cycle [Stats $t $v $bounds] {
        set sum [expr {$sum + [dict get $cycle max] - [dict get $cycle min]}]
    }
    expr {$sum / ([llength $bounds] - 1)}
}
