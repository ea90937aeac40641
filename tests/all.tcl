# Runs every tests/*.test, each in its own interpreter

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# Listed misses
set misses [dict create]
set channel [open [file join $here misses.txt]]
foreach line [split [read $channel] \n] {
    set hash [string first # $line]
    set name [string trim [expr {$hash < 0 ? $line : [string range $line 0 $hash-1]}]]
    if {$name ne ""} {
        dict set misses $name [string trim [expr {$hash < 0 ? "" : [string range $line $hash+1 end]}]]
    }
}
close $channel

# Wraps tcltest's test to record each outcome by name, because the file's
# own cleanupTests clears tcltest's counters before we could read them.
set recorder {
    package require tcltest 2.5
    namespace eval ::tally {
        variable total 0 passed 0 skipped 0 failed {}
    }
    rename ::tcltest::test ::tcltest::PlainTest
    proc ::tcltest::test {name args} {
        variable numTests
        array set before [array get numTests]
        try {
            uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
        } finally {
            incr ::tally::total [expr {$numTests(Total) - $before(Total)}]
            incr ::tally::passed [expr {$numTests(Passed) - $before(Passed)}]
            incr ::tally::skipped [expr {$numTests(Skipped) - $before(Skipped)}]
            if {$numTests(Failed) > $before(Failed)} {
                lappend ::tally::failed $name
            }
        }
    }
}

set total 0
set passed 0
set skipped 0
set failed {}
set broken {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set child [interp create]
    $child eval [list set argv $argv]
    $child eval [list set argc [llength $argv]]
    $child eval $recorder
    if {[catch {$child eval [list source $file]} message]} {
        puts "[file tail $file]: stopped with an error: $message"
        lappend broken [file tail $file]
    }
    incr total [$child eval {set ::tally::total}]
    incr passed [$child eval {set ::tally::passed}]
    incr skipped [$child eval {set ::tally::skipped}]
    lappend failed {*}[$child eval {set ::tally::failed}]
    interp delete $child
}

# Summary
puts [format "\n%s:\tTotal\t%d\tPassed\t%d\tSkipped\t%d\tFailed\t%d" \
    [file tail [info script]] $total $passed $skipped [llength $failed]]

set unexpected {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unexpected $name
    }
}
if {[llength $unexpected]} {
    puts "failed: [join $unexpected { }]"
}
foreach name [dict keys $misses] {
    if {$name ni $failed} {
        puts "listed miss $name did not fail this run"
    }
}
foreach file $broken {
    puts "error in $file"
}
puts "$passed passed, [llength $unexpected] failed"

exit [expr {[llength $unexpected] || [llength $broken]}]
