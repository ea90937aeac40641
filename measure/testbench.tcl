# Failures, misses and cases from the band-select testbench's log

proc ::measure::CaseName {where name} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        Fail "$where: \"$name\" is no case name"
    }
    return $name
}

# Listed misses, one "name # reason" a line
proc ::measure::testbench_misses {path} {
    set misses [dict create]
    set number 0
    foreach line [split [ReadText $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+#\s*(\S.*)$} $line -> name reason]} {
            Fail "$path:$number: not a \"name # reason\" line: \"$line\""
        }
        CaseName $path:$number $name
        if {[dict exists $misses $name]} {
            Fail "$path:$number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# Cases of one run, in order, each with its checks, failed checks and
# figures. Every line must be understood, every case needs a check and one
# result, and the end line must close the log with the number of cases.
proc ::measure::testbench_log {path {expected ""}} {
    set order {}
    set cases [dict create]
    set current ""
    set ended 0
    set number 0
    foreach line [split [ReadText $path] \n] {
        incr number
        set where $path:$number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            Fail "$where: a line after the end line: \"$line\""
        }
        if {[regexp {^case (\S+) target=[0-9]+ window=[0-9]+ reference_mhz=(\S+)$} $line -> name reference]} {
            CaseName $where $name
            Positive "$where: reference" $reference
            if {$current ne ""} {
                CaseClosed $path $current [dict get $cases $current]
            }
            if {[dict exists $cases $name]} {
                Fail "$where: case $name runs twice"
            }
            dict set cases $name [dict create checks 0 failed 0 results 0 figures [dict create]]
            lappend order $name
            set current $name
        } elseif {[regexp {^check (\S+) (pass|fail) \S} $line -> name outcome]} {
            Current $where $current $name
            Tally cases $name checks
            if {$outcome eq "fail"} {
                Tally cases $name failed
            }
        } elseif {[regexp {^result (\S+) band=([0-3xXzZ]) no_code=([01xXzZ]) margin=(-?[0-9]+|[xXzZ]) search_us=(\S+)$} \
                $line -> name band no_code margin search]} {
            Current $where $current $name
            Number "$where: search time" $search
            Tally cases $name results
        } elseif {[regexp {^figure (\S+) (search_time_us|margin_mhz) (\S+)$} $line -> name figure value]} {
            Current $where $current $name
            if {[dict exists $cases $name figures $figure]} {
                Fail "$where: $figure of case $name is given twice"
            }
            dict set cases $name figures $figure [Number "$where: $figure" $value]
        } elseif {[regexp {^truth (\S+) code=[0-3] low_tune_mhz=(\S+) high_tune_mhz=(\S+) reach_low_mhz=(\S+) reach_high_mhz=(\S+)$} \
                $line -> label low high reach_low reach_high]} {
            Numbers "$where: truth" [list $low $high $reach_low $reach_high]
        } elseif {[regexp {^end cases=([0-9]+)$} $line -> count]} {
            if {$current ne ""} {
                CaseClosed $path $current [dict get $cases $current]
            }
            if {$count != [llength $order]} {
                Fail "$where: the end line gives $count cases but the log holds [llength $order]"
            }
            set ended 1
        } else {
            Fail "$where: not understood: \"$line\""
        }
    }
    if {!$ended} {
        Fail "$path: the log stops before its end line"
    }
    if {$expected ne "" && $expected != [llength $order]} {
        Fail "$path: [llength $order] cases ran, $expected were asked for"
    }
    dict create order $order cases $cases
}

proc ::measure::Tally {variable name key} {
    upvar 1 $variable cases
    dict set cases $name $key [expr {[dict get $cases $name $key] + 1}]
}

proc ::measure::Current {where current name} {
    if {$name ne $current} {
        Fail "$where: a line of case $name inside case \"$current\""
    }
}

proc ::measure::CaseClosed {path name record} {
    if {[dict get $record checks] == 0} {
        Fail "$path: case $name has no check"
    }
    if {[dict get $record results] != 1} {
        Fail "$path: case $name has [dict get $record results] result lines, not 1"
    }
}

# Failed checks outside the listed misses, listed cases that failed, and
# the worst of each figure over every run
proc ::measure::testbench_summary {logs misses} {
    set seen [dict create]
    set failures 0
    set missed 0
    set notes {}
    set values [dict create search_time_us {} margin_mhz {}]
    foreach log $logs {
        foreach name [dict get $log order] {
            if {[dict exists $seen $name]} {
                Fail "case $name runs twice"
            }
            dict set seen $name 1
            set record [dict get $log cases $name]
            set failed [dict get $record failed]
            if {[dict exists $misses $name]} {
                if {$failed} {
                    incr missed
                } else {
                    lappend notes "listed miss $name passed"
                }
            } else {
                incr failures $failed
            }
            dict for {figure value} [dict get $record figures] {
                dict lappend values $figure $value
            }
        }
    }
    foreach name [dict keys $misses] {
        if {![dict exists $seen $name]} {
            Fail "listed miss $name is no case of these runs"
        }
    }
    set summary [dict create failures $failures misses $missed cases [dict size $seen] notes $notes]
    if {[llength [dict get $values search_time_us]]} {
        dict set summary search_time_us [tcl::mathfunc::max {*}[dict get $values search_time_us]]
    }
    if {[llength [dict get $values margin_mhz]]} {
        dict set summary worst_margin_mhz [tcl::mathfunc::min {*}[dict get $values margin_mhz]]
    }
    return $summary
}
