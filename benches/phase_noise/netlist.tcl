# Flat view of the macro's SPICE, with nets named as ngspice names them

namespace eval ::netlist {}

proc ::netlist::Fail {message} {
    return -code error -errorcode {NETLIST} "netlist: $message"
}

# Logical lines, with continuations joined and comments dropped
proc ::netlist::Lines {path} {
    if {[catch {open $path r} channel]} {
        Fail "cannot open \"$path\": $channel"
    }
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        regsub {\s[;$].*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                Fail "\"$path\" starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuits and top-level elements of the files and everything they include.
# Kit libraries (.lib) are left out, so their devices stay leaves.
proc ::netlist::load {paths} {
    set design [dict create subckts {} top {}]
    foreach path $paths {
        Read $path design
    }
    return $design
}

proc ::netlist::Read {path designName} {
    upvar 1 $designName design
    set directory [file dirname [file normalize $path]]
    set subckt ""
    set control 0
    foreach line [Lines $path] {
        set words [regexp -all -inline {\S+} [string map {( " " ) " " , " "} [string tolower $line]]]
        set keyword [lindex $words 0]
        if {$control} {
            if {$keyword eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -- $keyword {
            .control {
                set control 1
            }
            .include - .inc {
                set target [string trim [lindex [regexp -inline {^\S+\s+(.*)$} $line] 1] {"' }]
                if {[file pathtype $target] ne "absolute"} {
                    set target [file join $directory $target]
                }
                Read $target design
            }
            .subckt {
                set subckt [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                dict set design subckts $subckt [dict create ports $ports elements {}]
            }
            .ends {
                set subckt ""
            }
            default {
                if {[string index $keyword 0] eq "."} {
                    continue
                }
                set element [Element $line]
                if {$subckt eq ""} {
                    dict lappend design top $element
                } else {
                    dict with design subckts $subckt {
                        lappend elements $element
                    }
                }
            }
        }
    }
}

# An element as name, nets, model, parameter words and all its words. Only X,
# M and two-terminal elements are told apart, which is all that is looked for.
proc ::netlist::Element {line} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set name [lindex $words 0]
    set plain {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [llength $params]} {
            lappend params $word
        } else {
            lappend plain $word
        }
    }
    switch -- [string index $name 0] {
        x {
            set nets [lrange $plain 0 end-1]
            set model [lindex $plain end]
        }
        m {
            set nets [lrange $plain 0 3]
            set model [lindex $plain 4]
        }
        default {
            set nets [lrange $plain 0 1]
            set model ""
        }
    }
    dict create name $name nets $nets model $model params $params words $words
}

# Leaves of the hierarchy under the top-level elements. Each leaf has its
# path (xdut.xcore.xpair.xmn), model, nets and parameter words.
proc ::netlist::flatten {design} {
    set leaves {}
    foreach element [dict get $design top] {
        Flatten $design $element "" {} leaves
    }
    return $leaves
}

proc ::netlist::Net {prefix map net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    if {$net eq "0" || $prefix eq ""} {
        return $net
    }
    return $prefix.$net
}

proc ::netlist::Flatten {design element prefix map leavesName} {
    upvar 1 $leavesName leaves
    set name [dict get $element name]
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    set nets [lmap net [dict get $element nets] {Net $prefix $map $net}]
    set model [dict get $element model]

    if {[string index $name 0] eq "x" && [dict exists $design subckts $model]} {
        set ports [dict get $design subckts $model ports]
        if {[llength $ports] != [llength $nets]} {
            Fail "$path has [llength $nets] nets but $model has [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        foreach child [dict get $design subckts $model elements] {
            Flatten $design $child $path $inner leaves
        }
        return
    }
    lappend leaves [dict create path $path model $model nets $nets \
        params [dict get $element params]]
}
