# Sequence figures: start-up after a short disable and from a late reference
lappend auto_path [pwd]
package require huskel_measure 1.0

set run $env(SIGNOFF_DIR)
set vdd [measure::Number SIGNOFF_VDD $env(SIGNOFF_VDD)]
set data [measure::read_wrdata [file join $run sequence.dat]]
set times [measure::read_figures [file join $run sequence_times.txt]]
foreach {name column} {
    t time  en v(en)  tank_p v(xdut.tank_p)  tank_n v(xdut.tank_n)  vgn v(vgn)  vgp v(vgp)
    fast v(xdut.xcore.fast)
} {
    set $name [measure::column $data $column]
}
set diff [lmap p $tank_p n $tank_n {expr {$p - $n}}]

# A case whose final amplitude is below half the first start's is not
# oscillating, and below this floor the first start is not either.
set dead_floor 0.1

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc between {points from to} {
    lmap point $points {
        set time [lindex $point 0]
        expr {$time >= $from && $time <= $to ? $point : [continue]}
    }
}

# enable edges, checked against the deck's sequence
set edges [measure::crossings $t $en [expr {$vdd / 2}] rise]
set planned [lmap name {first_enable_s reenable_s late_enable_s} {measure::figure $times $name}]
if {[llength $edges] != [llength $planned]} {
    error "en rises [llength $edges] times, the sequence has [llength $planned] enables"
}
foreach edge $edges plan $planned {
    if {abs($edge - $plan) > 1e-9} {
        error "en rises at $edge s, the sequence enables at $plan s"
    }
}

# cases: name, start of the count, end of its run
# The late reference counts from the end of its ramp, which is its arrival.
set cases [list \
    first [lindex $edges 0] [measure::figure $times disable_s] \
    reenable [lindex $edges 1] [measure::figure $times late_disable_s] \
    reference [measure::figure $times arrival_s] [lindex $t end]]

set envelope [measure::envelope $t $diff]
set closes [measure::crossings $t $fast [expr {$vdd / 2}] fall]
set bounds [measure::cycles $t $diff]
set problems {}
foreach {case from to} $cases {
    set final_from [expr {$to - 100e-9}]
    if {$final_from <= $from} {
        error "the $case case runs [expr {($to - $from) * 1e9}] ns, which leaves no final window"
    }
    set points [between $envelope $from $to]
    set amplitude($case) [mean [lmap point [between $points $final_from $to] {lindex $point 1}]]
    set amp90($case) [expr {[measure::first_reach $points [expr {0.9 * $amplitude($case)}]] - $from}]
    set squegs($case) [measure::squegs $points $amplitude($case)]

    # The window closes once after each enable; the late reference's may
    # close before its arrival, which the figure shows as negative.
    set edge [lindex $edges [lsearch -exact {first reenable reference} $case]]
    set close [lmap time $closes {expr {$time > $edge && $time < $to ? $time : [continue]}}]
    if {[llength $close] == 1} {
        set window($case) [expr {[lindex $close 0] - $from}]
    } else {
        lappend problems "the start-up window closes [llength $close] times in the $case case"
    }

    # bias nodes on the cycle mean
    set inside [lmap bound $bounds {expr {$bound >= $from && $bound <= $to ? $bound : [continue]}}]
    foreach node {vgn vgp} {
        set cycles [measure::cycle_stats $t [set $node] $inside]
        set middles [lmap cycle $cycles {expr {0.5 * ([dict get $cycle start] + [dict get $cycle end])}}]
        set means [lmap cycle $cycles {dict get $cycle mean}]
        set last [lmap middle $middles value $means {expr {$middle >= $final_from ? $value : [continue]}}]
        set final($case,$node) [mean $last]
        set settle($case,$node) [expr {[measure::settle_time $middles $means $final($case,$node) 5e-3] - $from}]
    }
}

foreach case {first reenable reference} {
    measure::report ${case}_amp90_ns [expr {$amp90($case) * 1e9}]
    measure::report ${case}_vgn_settle_ns [expr {$settle($case,vgn) * 1e9}]
    measure::report ${case}_vgp_settle_ns [expr {$settle($case,vgp) * 1e9}]
    measure::report ${case}_squegs $squegs($case)
    if {[info exists window($case)]} {
        measure::report ${case}_window_ns [expr {$window($case) * 1e9}]
    }
    measure::report ${case}_amplitude_v $amplitude($case)
    measure::report ${case}_vgn_final_v $final($case,vgn)
    measure::report ${case}_vgp_final_v $final($case,vgp)
}
foreach case {reenable reference} {
    measure::report ${case}_amplitude_ratio [expr {$amplitude($case) / $amplitude(first)}]
}

# A dead case or a window that does not close once fails the run, and the
# figures above stay in the log.
if {$amplitude(first) < $dead_floor} {
    lappend problems [format "the first start reaches only %.3f V differential, so the macro does not oscillate" $amplitude(first)]
}
foreach case {reenable reference} {
    if {$amplitude($case) < 0.5 * $amplitude(first)} {
        lappend problems [format "the %s case ends at %.3f V differential against %.3f V after the first start, so it does not oscillate" \
            $case $amplitude($case) $amplitude(first)]
    }
}
if {[llength $problems]} {
    error [join $problems \n]
}
