# Waveform measurements for the Huskel benches

namespace eval ::measure {
    variable here [file dirname [file normalize [info script]]]
    variable largest 1.7976931348623157e308
}

# Checks shared by every measurement

proc ::measure::Fail {message} {
    return -code error -errorcode {MEASURE} "measure: $message"
}

proc ::measure::ReadText {path} {
    if {![file exists $path]} {
        Fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::measure::Number {what value} {
    variable largest
    if {![string is double -strict $value] || $value != $value
            || abs($value) > $largest} {
        Fail "$what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc ::measure::Positive {what value} {
    set value [Number $what $value]
    if {$value <= 0} {
        Fail "$what must be positive, got $value"
    }
    return $value
}

proc ::measure::Numbers {what values} {
    variable largest
    if {[catch {llength $values}]} {
        Fail "$what is not a list"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value
                || abs($value) > $largest} {
            Fail "$what holds \"$value\" at index $index, which is not a finite number"
        }
        incr index
    }
    return $values
}

proc ::measure::Increasing {what values} {
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        if {$value <= $previous} {
            Fail "$what is not strictly increasing at index $index ($previous then $value)"
        }
        set previous $value
    }
}

proc ::measure::Trace {t v} {
    Numbers time $t
    Numbers signal $v
    set count [llength $t]
    if {$count != [llength $v]} {
        Fail "time has $count samples but the signal has [llength $v]"
    }
    if {$count < 2} {
        Fail "a trace needs at least 2 samples, got $count"
    }
    Increasing time $t
}

# A read window from t0 to t1, as two numbers in order, and inside the time
# grid t when one is given
proc ::measure::Span {t0 t1 {t {}}} {
    set t0 [Number "window start" $t0]
    set t1 [Number "window end" $t1]
    if {$t0 >= $t1} {
        Fail "window starts at $t0 s, not before its end at $t1 s"
    }
    if {[llength $t] && ($t0 < [lindex $t 0] || $t1 > [lindex $t end])} {
        Fail "window $t0 s to $t1 s reaches outside the trace, [lindex $t 0] s to [lindex $t end] s"
    }
    return [list $t0 $t1]
}

# Sign-off output

proc ::measure::report {name value} {
    if {$name eq "" || [regexp {[\s=]} $name]} {
        Fail "figure name \"$name\" is empty or holds a space or \"=\""
    }
    set value [Number "figure $name" $value]
    puts [format "%s = %.6g" $name $value]
}

namespace eval ::measure {
    foreach part {wrdata waveform startup conduction balance band noise figures disturb model divider testbench flow} {
        source [file join $here $part.tcl]
    }
    unset part
}

package provide huskel_measure 1.0
