# Synthetic signals and a numeric matcher for the measure tests

set pi [expr {acos(-1)}]

# Steps fall between half and one and a half times step, so every seed
# gives its own uneven grid.
proc uneven_times {start stop step {seed 1}} {
    expr {srand($seed)}
    set times {}
    for {set time $start} {$time <= $stop} {set time [expr {$time + $step * (0.5 + rand())}]} {
        lappend times $time
    }
    return $times
}

proc indices {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# The expression is evaluated in the caller's scope with the sample
# time in the variable time, which it overwrites there.
proc sampled {times expression} {
    upvar 1 time time
    set values {}
    foreach time $times {
        lappend values [uplevel 1 [list expr $expression]]
    }
    return $values
}

proc write_wrdata {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names {    }]"
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set row ""
        foreach column $columns {
            append row [format "  %.8e" [lindex $column $index]]
        }
        puts $channel $row
    }
    close $channel
}

# Expected result {values tolerance}: numbers must agree within the
# tolerance, anything else exactly
proc within {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach want $values got $actual {
        if {[string is double -strict $want]} {
            if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch within within
