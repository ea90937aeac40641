# Coverage of the band codes

proc ::measure::band_coverage {edges} {
    if {[catch {llength $edges} count]} {
        Fail "band edges are not a list"
    }
    if {$count < 2} {
        Fail "band coverage needs at least 2 codes, got $count"
    }
    set ranges {}
    foreach entry $edges {
        if {[catch {llength $entry} size] || $size != 3} {
            Fail "band entry \"$entry\" is not {code f_low f_high}"
        }
        lassign $entry code low high
        set low [Number "f_low of code $code" $low]
        set high [Number "f_high of code $code" $high]
        if {$low >= $high} {
            Fail "code $code has f_low $low Hz at or above f_high $high Hz"
        }
        if {[info exists seen($code)]} {
            Fail "code $code is listed twice"
        }
        set seen($code) 1
        lappend ranges [list $code $low $high]
    }

    # Ties on f_low are broken on f_high so input order never matters
    set ranges [lsort -real -index 1 [lsort -real -index 2 $ranges]]

    # Overlap of neighbours
    set overlap {}
    foreach lower [lrange $ranges 0 end-1] upper [lrange $ranges 1 end] {
        set gap [expr {[lindex $lower 2] - [lindex $upper 1]}]
        if {$overlap eq "" || $gap < $overlap} {
            set overlap $gap
        }
    }

    # Merged segments
    set segments {}
    lassign [lindex $ranges 0] - start stop
    foreach range [lrange $ranges 1 end] {
        lassign $range - low high
        if {$low <= $stop} {
            set stop [expr {max($stop, $high)}]
        } else {
            lappend segments [list $start $stop]
            set start $low
            set stop $high
        }
    }
    lappend segments [list $start $stop]

    set longest [lindex $segments 0]
    foreach segment [lrange $segments 1 end] {
        if {[lindex $segment 1] - [lindex $segment 0] > [lindex $longest 1] - [lindex $longest 0]} {
            set longest $segment
        }
    }
    return [dict create cover_low [lindex $longest 0] cover_high [lindex $longest 1] \
            min_overlap $overlap]
}

# One band point over its read window: the frequency, the smallest cycle
# peak, and how far the frequency and the mean cycle peak move between the
# window's halves, each over its value on the whole window
proc ::measure::band_point {t v t0 t1} {
    Trace $t $v
    lassign [Span $t0 $t1 $t] t0 t1
    set middle [expr {0.5 * ($t0 + $t1)}]

    # frequency
    lassign [Window $t $v $t0 $t1] t v
    set frequency [frequency $t $v]
    set drift [expr {abs([frequency $t $v $middle $t1] - [frequency $t $v $t0 $middle]) / $frequency}]

    # cycle peaks, each in the half that holds the middle of its cycle
    set first {}
    set second {}
    foreach point [envelope $t $v] {
        lassign $point time peak
        if {$time < $middle} {
            lappend first $peak
        } else {
            lappend second $peak
        }
    }
    if {[llength $first] == 0 || [llength $second] == 0} {
        Fail "window $t0 s to $t1 s holds no whole cycle in one of its halves"
    }
    set peaks [concat $first $second]
    set mean [expr {[tcl::mathop::+ {*}$peaks] / double([llength $peaks])}]
    if {$mean <= 0} {
        Fail "mean cycle peak from $t0 s to $t1 s is $mean V, not positive"
    }
    set swing_drift [expr {abs([tcl::mathop::+ {*}$second] / double([llength $second])
            - [tcl::mathop::+ {*}$first] / double([llength $first])) / $mean}]

    dict create frequency $frequency drift $drift smallest [tcl::mathfunc::min {*}$peaks] \
            swing_drift $swing_drift
}

# Smallest Vds - Vdsat over a band point's read window and every device, each
# device given as a pair of Vds and Vdsat lists on the time grid t, and how
# far that smallest margin moves between the window's halves
proc ::measure::band_margin {t devices t0 t1} {
    if {[catch {llength $devices} count] || $count == 0} {
        Fail "band_margin needs at least one device"
    }
    foreach device $devices {
        if {[catch {llength $device} size] || $size != 2} {
            Fail "device entry is not a pair of Vds and Vdsat lists"
        }
        lassign $device vds vdsat
        Trace $t $vds
        Trace $t $vdsat
    }
    lassign [Span $t0 $t1 $t] t0 t1
    set middle [expr {0.5 * ($t0 + $t1)}]

    set halves {}
    foreach {from to} [list $t0 $middle $middle $t1] {
        set margins {}
        foreach device $devices {
            lassign $device vds vdsat
            lassign [Window $t $vds $from $to] - drains
            lassign [Window $t $vdsat $from $to] - saturations
            lappend margins [triode_margin $drains $saturations]
        }
        lappend halves [tcl::mathfunc::min {*}$margins]
    }
    lassign $halves first second
    dict create margin [expr {min($first, $second)}] move [expr {abs($second - $first)}]
}
