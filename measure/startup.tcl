# Envelope, settling and squegging during start-up

proc ::measure::envelope {t v {level 0}} {
    set bounds [cycles $t $v $level]
    set points {}
    foreach cycle [Stats $t $v $bounds] {
        dict with cycle {
            lappend points [list [expr {0.5 * ($start + $end)}] $max]
        }
    }
    return $points
}

proc ::measure::Envelope {points} {
    if {[catch {llength $points} count] || $count == 0} {
        Fail "envelope is empty or not a list"
    }
    set times {}
    set peaks {}
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2} {
            Fail "envelope entry \"$point\" is not a pair of time and peak"
        }
        lassign $point time peak
        lappend times [Number "envelope time" $time]
        lappend peaks [Number "envelope peak" $peak]
    }
    Increasing "envelope time" $times
    return [list $times $peaks]
}

proc ::measure::first_reach {points threshold} {
    lassign [Envelope $points] times peaks
    set threshold [Number threshold $threshold]
    foreach time $times peak $peaks {
        if {$peak >= $threshold} {
            return $time
        }
    }
    Fail "envelope never reaches $threshold, its largest peak is [tcl::mathfunc::max {*}$peaks]"
}

# A signal still outside the band at its last sample gives that sample's
# time, which fails any sensible limit instead of hiding the miss.
proc ::measure::settle_time {times values final tol} {
    Numbers times $times
    Numbers values $values
    if {[llength $times] == 0} {
        Fail "settle_time needs at least one sample"
    }
    if {[llength $times] != [llength $values]} {
        Fail "settle_time got [llength $times] times and [llength $values] values"
    }
    Increasing times $times
    set final [Number "final value" $final]
    set tol [Number tolerance $tol]
    if {$tol < 0} {
        Fail "tolerance must not be negative, got $tol"
    }

    set index [llength $values]
    while {$index > 0 && abs([lindex $values $index-1] - $final) <= $tol} {
        incr index -1
    }
    if {$index == [llength $values]} {
        return [lindex $times end]
    }
    return [lindex $times $index]
}

proc ::measure::squegs {points final} {
    lassign [Envelope $points] times peaks
    set final [Positive "final amplitude" $final]
    set high [expr {0.9 * $final}]
    set low [expr {0.5 * $final}]

    # Only a rise back above 90% arms the count for the next dip
    set count 0
    set armed 0
    foreach peak $peaks {
        if {$peak >= $high} {
            set armed 1
        } elseif {$armed && $peak < $low} {
            incr count
            set armed 0
        }
    }
    return $count
}

# Peak-to-peak of the envelope from time "from" on, over its mean, in percent
proc ::measure::ripple {points from} {
    lassign [Envelope $points] times peaks
    set from [Number "window start" $from]
    set window {}
    foreach time $times peak $peaks {
        if {$time >= $from} {
            lappend window $peak
        }
    }
    if {[llength $window] < 2} {
        Fail "envelope holds [llength $window] points from $from s on, at least 2 are needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
    if {$mean <= 0} {
        Fail "envelope mean from $from s on is $mean, not positive"
    }
    expr {100.0 * ([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]) / $mean}
}

# Smallest Vds - Vdsat of a device, on magnitudes so that one rule serves
# NMOS and PMOS
proc ::measure::triode_margin {vds vdsat} {
    Numbers vds $vds
    Numbers vdsat $vdsat
    if {[llength $vds] == 0} {
        Fail "triode_margin needs at least one sample"
    }
    if {[llength $vds] != [llength $vdsat]} {
        Fail "triode_margin got [llength $vds] values of Vds and [llength $vdsat] of Vdsat"
    }
    tcl::mathfunc::min {*}[lmap drain $vds saturation $vdsat {expr {abs($drain) - abs($saturation)}}]
}
