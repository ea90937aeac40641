# Crossings, cycles and windows of sampled signals

proc ::measure::Window {t v t0 t1} {
    if {$t0 > $t1} {
        Fail "window starts at $t0 s after it ends at $t1 s"
    }

    # Bisection finds the last sample at or before each end
    set first [lsearch -sorted -real -bisect $t $t0]
    if {$first < 0 || [lindex $t $first] < $t0} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $t $t1]

    set count [expr {$last - $first + 1}]
    if {$count < 2} {
        Fail "window $t0 s to $t1 s holds [expr {max($count, 0)}] samples, at least 2 are needed"
    }
    return [list [lrange $t $first $last] [lrange $v $first $last]]
}

proc ::measure::window {t v t0 t1} {
    Trace $t $v
    Window $t $v [Number "window start" $t0] [Number "window end" $t1]
}

# A sample exactly at the level counts as above it, so a signal that only
# touches the level gives a rise and a fall at the same time.
proc ::measure::Crossings {t v level edge} {
    set times {}
    set t_previous [lindex $t 0]
    set v_previous [lindex $v 0]
    set above [expr {$v_previous >= $level}]
    foreach t_sample [lrange $t 1 end] v_sample [lrange $v 1 end] {
        set now [expr {$v_sample >= $level}]
        if {$now != $above} {
            if {($now && $edge ne "fall") || (!$now && $edge ne "rise")} {
                lappend times [expr {$t_previous + ($level - $v_previous)
                        * ($t_sample - $t_previous) / ($v_sample - $v_previous)}]
            }
            set above $now
        }
        set t_previous $t_sample
        set v_previous $v_sample
    }
    return $times
}

proc ::measure::Edge {edge} {
    if {$edge ni {rise fall both}} {
        Fail "edge must be rise, fall or both, got \"$edge\""
    }
    return $edge
}

proc ::measure::crossings {t v level edge} {
    Trace $t $v
    Crossings $t $v [Number level $level] [Edge $edge]
}

# Trapezoid mean over the whole trace
proc ::measure::Average {t v} {
    set area 0.0
    set t_previous [lindex $t 0]
    set v_previous [lindex $v 0]
    foreach t_sample [lrange $t 1 end] v_sample [lrange $v 1 end] {
        set area [expr {$area + 0.5 * ($t_sample - $t_previous) * ($v_sample + $v_previous)}]
        set t_previous $t_sample
        set v_previous $v_sample
    }
    return [expr {$area / ([lindex $t end] - [lindex $t 0])}]
}

proc ::measure::frequency {t v {t0 {}} {t1 {}}} {
    Trace $t $v
    if {$t0 ne "" || $t1 ne ""} {
        if {$t0 eq ""} {
            set t0 [lindex $t 0]
        }
        if {$t1 eq ""} {
            set t1 [lindex $t end]
        }
        lassign [Window $t $v [Number "window start" $t0] [Number "window end" $t1]] t v
    }

    set rises [Crossings $t $v [Average $t $v] rise]
    set count [llength $rises]
    if {$count < 3} {
        Fail "frequency needs at least 3 rising crossings of the mean, found $count"
    }
    return [expr {($count - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

proc ::measure::cycles {t v {level 0}} {
    Trace $t $v
    set rises [Crossings $t $v [Number level $level] rise]
    if {[llength $rises] < 2} {
        Fail "found [llength $rises] rising crossings of $level, a whole cycle needs 2"
    }
    return $rises
}

# Linear interpolation between samples index - 1 and index, where index
# is the first sample at or after time
proc ::measure::Between {t v index time} {
    set t_after [lindex $t $index]
    if {$t_after == $time || $index == 0} {
        return [lindex $v $index]
    }
    set t_before [lindex $t $index-1]
    set v_before [lindex $v $index-1]
    return [expr {$v_before + ([lindex $v $index] - $v_before)
            * ($time - $t_before) / ($t_after - $t_before)}]
}

proc ::measure::Stats {t v bounds} {
    set count [llength $t]
    set index 0
    set stats {}
    foreach start [lrange $bounds 0 end-1] end [lrange $bounds 1 end] {
        while {[lindex $t $index] < $start} {
            incr index
        }
        set t_previous $start
        set v_previous [Between $t $v $index $start]
        set high $v_previous
        set low $v_previous
        set area 0.0

        # Samples inside the cycle
        if {[lindex $t $index] == $start} {
            incr index
        }
        while {$index < $count && [lindex $t $index] < $end} {
            set t_sample [lindex $t $index]
            set v_sample [lindex $v $index]
            set area [expr {$area + 0.5 * ($t_sample - $t_previous) * ($v_sample + $v_previous)}]
            set high [expr {max($high, $v_sample)}]
            set low [expr {min($low, $v_sample)}]
            set t_previous $t_sample
            set v_previous $v_sample
            incr index
        }

        # Closing bound
        set v_end [Between $t $v $index $end]
        set area [expr {$area + 0.5 * ($end - $t_previous) * ($v_end + $v_previous)}]
        set high [expr {max($high, $v_end)}]
        set low [expr {min($low, $v_end)}]

        lappend stats [dict create start $start end $end \
                mean [expr {$area / ($end - $start)}] max $high min $low]
    }
    return $stats
}

# Cycle bounds for a trace's time grid: at least one whole cycle, inside it
proc ::measure::Bounds {t bounds} {
    Numbers "cycle bounds" $bounds
    if {[llength $bounds] < 2} {
        Fail "cycle bounds hold [llength $bounds] times, a whole cycle needs 2"
    }
    Increasing "cycle bounds" $bounds
    if {[lindex $bounds 0] < [lindex $t 0] || [lindex $bounds end] > [lindex $t end]} {
        Fail "cycle bounds [lindex $bounds 0] s to [lindex $bounds end] s reach outside the trace, [lindex $t 0] s to [lindex $t end] s"
    }
    return $bounds
}

proc ::measure::cycle_stats {t v bounds} {
    Trace $t $v
    Bounds $t $bounds
    Stats $t $v $bounds
}
