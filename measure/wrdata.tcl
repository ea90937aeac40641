# Tables written by ngspice wrdata

proc ::measure::read_wrdata {path} {
    if {![file isfile $path]} {
        Fail "no waveform file \"$path\""
    }
    if {[catch {open $path r} channel]} {
        Fail "cannot open \"$path\": $channel"
    }
    set text [read $channel]
    close $channel

    if {[string trim $text] eq ""} {
        Fail "\"$path\" is empty"
    }

    set lines {}
    set numbers {}
    set row 0
    set blank 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            if {[llength $lines] > 0 && $blank == 0} {
                set blank $row
            }
            continue
        }
        if {$blank} {
            Fail "\"$path\" has a blank line $blank inside its table"
        }
        lappend lines $line
        lappend numbers $row
    }

    # Header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            Fail "\"$path\" has no header line of vector names (line [lindex $numbers 0] starts with numbers)"
        }
    }
    if {[llength $names] < 2} {
        Fail "\"$path\" header has [llength $names] name, a scale and at least one vector are needed"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        foreach name $names {
            if {[incr seen($name)] == 2} {
                Fail "\"$path\" names column \"$name\" twice"
            }
        }
    }
    set width [llength $names]
    if {[llength $lines] < 3} {
        Fail "\"$path\" has [expr {[llength $lines] - 1}] data rows, at least 2 are needed"
    }

    # Rows
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\s*${number}(?:\\s+${number}){[expr {$width - 1}]}\\s*\$"
    set format [string repeat "%g " $width]
    set previous {}
    foreach line [lrange $lines 1 end] row [lrange $numbers 1 end] {
        if {![regexp $pattern $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                Fail "\"$path\" line $row has [llength $fields] fields, the header has $width (truncated file?)"
            }
            foreach field $fields {
                if {![regexp "^${number}\$" $field]} {
                    Fail "\"$path\" line $row has a non-numeric field \"$field\""
                }
            }
        }

        # scan reads 010 as ten, where expr would take it as octal
        set values [scan $line $format]
        set time [lindex $values 0]
        if {$previous ne "" && $time <= $previous} {
            Fail "\"$path\" line $row: [lindex $names 0] $time does not follow $previous"
        }
        set previous $time
        set index 0
        foreach value $values {
            lappend column($index) $value
            incr index
        }
    }

    # A run killed while writing leaves its last line without a newline,
    # and a number cut short there can still have the right field count.
    if {[string index $text end] ne "\n"} {
        Fail "\"$path\" does not end with a newline, so its last row may be cut short"
    }

    # Values such as 1e999 pass the pattern but overflow
    set data [dict create]
    set index 0
    foreach name $names {
        dict set data $name [Numbers "column $name of \"$path\"" $column($index)]
        incr index
    }
    return $data
}

proc ::measure::column {data name} {
    if {[catch {dict size $data}]} {
        Fail "waveform data is not a dictionary of columns"
    }
    if {![dict exists $data $name]} {
        Fail "no column \"$name\" in the waveform data, it holds: [join [dict keys $data] {, }]"
    }
    set values [dict get $data $name]
    if {[llength $values] == 0} {
        Fail "column \"$name\" is empty"
    }
    return $values
}
