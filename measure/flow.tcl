# Slack, violations, cells and area from the band-select flow's reports

# Worst setup and hold slack in ns from a timing log of report_worst_slack
proc ::measure::flow_slack {path} {
    set slack [dict create]
    set number 0
    foreach line [split [ReadText $path] \n] {
        incr number
        if {![string match "worst slack*" $line]} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            Fail "$path:$number: not a worst slack line: \"$line\""
        }
        set check [expr {$kind eq "max" ? "setup" : "hold"}]
        if {[dict exists $slack $check]} {
            Fail "$path:$number: worst slack $kind is given twice"
        }
        dict set slack $check [Number "$path:$number: worst slack $kind" $value]
    }
    foreach check {setup hold} kind {max min} {
        if {![dict exists $slack $check]} {
            Fail "$path: no worst slack $kind"
        }
    }
    return $slack
}

# The detailed router's count after its last iteration. A log that stops
# before the router says it is complete fails, because its last count is
# not the final one.
proc ::measure::flow_violations {path} {
    set count ""
    set complete 0
    set number 0
    foreach line [split [ReadText $path] \n] {
        incr number
        if {[string match "*Number of violations*" $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $line -> count]} {
                Fail "$path:$number: not a violation count: \"$line\""
            }
            set complete 0
        } elseif {[regexp {^\[INFO DRT-0198\] Complete detail routing\.$} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        Fail "$path: no violation count"
    }
    if {!$complete} {
        Fail "$path: no completed detailed routing after the last violation count"
    }
    scan $count %d
}

# Logic cells and their area from report_cell_usage and report_design_area.
# Fill and tap cells are left out of the count, and the design area leaves
# out fill cells.
proc ::measure::flow_cells {path} {
    set area ""
    set rows [dict create]
    set total ""
    set inside 0
    set number 0
    foreach line [split [ReadText $path] \n] {
        incr number
        if {[string match "Design area*" $line]} {
            if {$area ne ""} {
                Fail "$path:$number: design area is given twice"
            }
            if {![regexp {^Design area (\S+) um\^2 \S+% utilization\.$} $line -> area]} {
                Fail "$path:$number: not a design area line: \"$line\""
            }
            set area [Positive "$path:$number: design area" $area]
        } elseif {[regexp {^Cell type report:\s+Count\s+Area$} $line]} {
            if {$total ne "" || $inside} {
                Fail "$path:$number: cell usage is given twice"
            }
            set inside 1
        } elseif {$inside} {
            if {![regexp {^\s+(\S.*?)\s+([0-9]+)\s+(\S+)$} $line -> type count type_area]} {
                Fail "$path:$number: not a cell usage row: \"$line\""
            }
            Number "$path:$number: area of $type" $type_area
            set count [scan $count %d]
            if {$type eq "Total"} {
                set total $count
                set inside 0
            } elseif {[dict exists $rows $type]} {
                Fail "$path:$number: $type is given twice"
            } else {
                dict set rows $type $count
            }
        }
    }
    if {$area eq ""} {
        Fail "$path: no design area"
    }
    if {$total eq ""} {
        Fail "$path: no cell usage total"
    }
    set sum [tcl::mathop::+ 0 {*}[dict values $rows]]
    if {$sum != $total} {
        Fail "$path: cell usage rows add up to $sum, not the total of $total"
    }

    set cells $total
    foreach type {{Fill cell} {Tap cell}} {
        if {[dict exists $rows $type]} {
            incr cells -[dict get $rows $type]
        }
    }
    if {$cells <= 0} {
        Fail "$path: no logic cells"
    }
    dict create cells $cells area $area
}
