# Peak and trough excursions of a tank node

proc ::measure::excursions {t v} {
    Trace $t $v
    set bounds [Crossings $t $v [Average $t $v] rise]
    set whole [expr {[llength $bounds] - 1}]
    if {$whole < 3} {
        Fail "excursions need at least 3 whole cycles, found [expr {max($whole, 0)}]"
    }
    set stats [Stats $t $v $bounds]

    # Time-weighted mean over the whole cycles only
    set area 0.0
    foreach cycle $stats {
        dict with cycle {
            set area [expr {$area + $mean * ($end - $start)}]
        }
    }
    set level [expr {$area / ([lindex $bounds end] - [lindex $bounds 0])}]

    set peak 0.0
    set trough 0.0
    foreach cycle $stats {
        set peak [expr {$peak + [dict get $cycle max] - $level}]
        set trough [expr {$trough + $level - [dict get $cycle min]}]
    }
    set peak [expr {$peak / $whole}]
    set trough [expr {$trough / $whole}]

    set smaller [expr {min($peak, $trough)}]
    if {$smaller <= 0} {
        Fail "peak $peak and trough $trough about the mean leave no excursion to compare"
    }
    set asymmetry [expr {100.0 * abs($peak - $trough) / $smaller}]
    return [dict create mean $level peak $peak trough $trough \
            asym_pct $asymmetry cycles $whole]
}

proc ::measure::worst_asymmetry {results} {
    if {[catch {dict size $results} size] || $size == 0} {
        Fail "no excursion results to compare"
    }
    set worst {}
    dict for {node result} $results {
        if {[catch {dict get $result asym_pct} asymmetry]} {
            Fail "result of node \"$node\" has no asym_pct"
        }
        set asymmetry [Number "asym_pct of node $node" $asymmetry]
        if {$worst eq "" || $asymmetry > [lindex $worst 1]} {
            set worst [list $node $asymmetry]
        }
    }
    return $worst
}
