# Tank, varactor and start-up parameters of the real-number model

proc ::measure::Omega {frequency} {
    expr {2.0 * acos(-1) * [Positive frequency $frequency]}
}

proc ::measure::Complex {what pair} {
    if {[catch {llength $pair} count] || $count != 2} {
        Fail "$what is not a pair of real and imaginary parts: \"$pair\""
    }
    Numbers $what $pair
}

# Capacitance of an admittance read at one frequency
proc ::measure::admittance_capacitance {frequency imaginary} {
    set capacitance [expr {[Number "imaginary admittance" $imaginary] / [Omega $frequency]}]
    if {$capacitance <= 0} {
        Fail "the admittance at $frequency Hz is not capacitive ($imaginary S)"
    }
    return $capacitance
}

# Series inductance and resistance of a branch, from the admittance between
# the same two nodes with the branch in place and with it removed
proc ::measure::branch_impedance {frequency with without} {
    lassign [Complex "admittance with the branch" $with] with_re with_im
    lassign [Complex "admittance without the branch" $without] without_re without_im
    set re [expr {$with_re - $without_re}]
    set im [expr {$with_im - $without_im}]
    set magnitude [expr {$re ** 2 + $im ** 2}]
    if {$magnitude == 0} {
        Fail "the branch adds no admittance"
    }
    set resistance [expr {$re / $magnitude}]
    set inductance [expr {-$im / $magnitude / [Omega $frequency]}]
    if {$inductance <= 0 || $resistance < 0} {
        Fail [format "the branch is no lossy inductor: %.4g H and %.4g ohm" $inductance $resistance]
    }
    dict create inductance $inductance resistance $resistance
}

# Linear interpolation on a table; a voltage outside it fails
proc ::measure::Interpolate {volts values at} {
    set index [lsearch -sorted -real -bisect $volts $at]
    set last [expr {[llength $volts] - 1}]
    if {$index < 0 || ($index == $last && $at > [lindex $volts end])} {
        Fail [format "%.4g V lies outside the C-V table, %.4g to %.4g V" \
            $at [lindex $volts 0] [lindex $volts end]]
    }
    if {$index == $last} {
        return [lindex $values end]
    }
    set v0 [lindex $volts $index]
    set c0 [lindex $values $index]
    expr {$c0 + ([lindex $values $index+1] - $c0) * ($at - $v0) / ([lindex $volts $index+1] - $v0)}
}

# Large-signal capacitance of a C-V curve under a sinusoidal swing about
# its bias. The fundamental current of i = C(v) dv/dt with
# v = bias + swing sin(theta) gives the average of C over the cycle,
# weighted by 2 cos^2(theta), the square of the normalised dv/dt.
proc ::measure::large_signal_capacitance {volts capacitances bias swing {points 64}} {
    Numbers "C-V voltages" $volts
    Numbers "C-V capacitances" $capacitances
    if {[llength $volts] < 2 || [llength $volts] != [llength $capacitances]} {
        Fail "a C-V table needs at least 2 points and one capacitance per voltage, got [llength $volts] and [llength $capacitances]"
    }
    Increasing "C-V voltages" $volts
    set bias [Number bias $bias]
    set swing [Number swing $swing]
    if {$swing < 0} {
        Fail "swing must not be negative, got $swing"
    }
    if {![string is integer -strict $points] || $points < 4} {
        Fail "averaging needs at least 4 points, got \"$points\""
    }
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set theta [expr {2 * $pi * ($k + 0.5) / $points}]
        set at [expr {$bias - $swing * sin($theta)}]
        set sum [expr {$sum + [Interpolate $volts $capacitances $at] * 2 * cos($theta) ** 2}]
    }
    expr {$sum / $points}
}

# Resonance of a series-loss inductor across a capacitance, where the
# imaginary part of the tank's admittance is zero
proc ::measure::tank_frequency {inductance resistance capacitance} {
    set inductance [Positive inductance $inductance]
    set resistance [Number resistance $resistance]
    set capacitance [Positive capacitance $capacitance]
    set square [expr {1.0 / ($inductance * $capacitance) - ($resistance / $inductance) ** 2}]
    if {$square <= 0} {
        Fail "the tank is overdamped and does not resonate"
    }
    expr {sqrt($square) / (2.0 * acos(-1))}
}

# Capacitance to add to a tank so that it resonates at a frequency
proc ::measure::calibration_capacitance {frequency inductance resistance capacitance} {
    set omega [Omega $frequency]
    set inductance [Positive inductance $inductance]
    set resistance [Number resistance $resistance]
    set capacitance [Positive capacitance $capacitance]
    expr {1.0 / ($inductance * ($omega ** 2 + ($resistance / $inductance) ** 2)) - $capacitance}
}

# Offset of each band code's capacitance from a reference code's, read at
# the same tuning points. The bank and the varactors add, so a spread of
# the offset over the tuning points beyond the tolerance (relative to the
# reference capacitance) fails.
proc ::measure::bank_offsets {capacitances reference tolerance} {
    if {[catch {dict size $capacitances}] || ![dict exists $capacitances $reference]} {
        Fail "no capacitances of reference code $reference"
    }
    set base [Numbers "code $reference capacitances" [dict get $capacitances $reference]]
    if {[llength $base] == 0} {
        Fail "code $reference has no capacitances"
    }
    set tolerance [Number tolerance $tolerance]
    set offsets [dict create]
    dict for {code values} $capacitances {
        Numbers "code $code capacitances" $values
        if {[llength $values] != [llength $base]} {
            Fail "code $code has [llength $values] capacitances, code $reference has [llength $base]"
        }
        set differences [lmap value $values reference_value $base {expr {$value - $reference_value}}]
        set spread [expr {[tcl::mathfunc::max {*}$differences] - [tcl::mathfunc::min {*}$differences]}]
        if {$spread > $tolerance * [tcl::mathfunc::min {*}$base]} {
            Fail [format "code %s moves from code %s by %.4g to %.4g F over the tuning points, so bank and varactors do not add" \
                $code $reference [tcl::mathfunc::min {*}$differences] [tcl::mathfunc::max {*}$differences]]
        }
        dict set offsets $code [expr {[tcl::mathop::+ {*}$differences] / [llength $differences]}]
    }
    return $offsets
}

# Share of the tank node's swing that reaches the varactor gates, from the
# ratios of gate to node voltage in the small-signal run
proc ::measure::varactor_coupling {ratios} {
    Numbers "coupling ratios" $ratios
    if {[llength $ratios] == 0} {
        Fail "no coupling ratios"
    }
    foreach ratio $ratios {
        if {$ratio <= 0 || $ratio > 1} {
            Fail "coupling ratio $ratio lies outside 0 to 1"
        }
    }
    expr {[tcl::mathop::+ {*}$ratios] / double([llength $ratios])}
}

# Delayed exponential envelope, A (1 - exp(-(t - dead) / rise)), through
# the times at which it reaches 10% and 90% of its final value
proc ::measure::start_up_fit {t10 t90} {
    set t10 [Number "10% time" $t10]
    set t90 [Number "90% time" $t90]
    if {$t10 < 0 || $t90 <= $t10} {
        Fail "the 90% time ($t90 s) must follow the 10% time ($t10 s), which must not be negative"
    }
    set rise [expr {($t90 - $t10) / log(9.0)}]
    dict create dead [expr {$t10 - $rise * log(10.0 / 9.0)}] rise $rise
}

# Largest relative error of the model's values against the transistors', in
# percent, with the index of the point where it falls
proc ::measure::worst_error {model transistor} {
    Numbers "model values" $model
    Numbers "transistor values" $transistor
    if {[llength $model] == 0 || [llength $model] != [llength $transistor]} {
        Fail "got [llength $model] model values against [llength $transistor] transistor values"
    }
    set worst -1.0
    set index 0
    foreach value $model reference $transistor {
        if {$reference == 0} {
            Fail "transistor value at point $index is zero"
        }
        set error [expr {100.0 * abs($value - $reference) / abs($reference)}]
        if {$error > $worst} {
            set worst $error
            set where $index
        }
        incr index
    }
    dict create error_pct $worst index $where
}

# Small-signal tank sweep as the model bench writes it, the tuning voltage
# and the differential admittance a row, as a C-V table
proc ::measure::tank_sweep {path frequency} {
    set data [read_wrdata $path]
    if {[lindex [dict keys $data] 0] ne "vtune"} {
        Fail "\"$path\" does not start with a vtune column"
    }
    set capacitances [lmap imaginary [column $data y_im] {admittance_capacitance $frequency $imaginary}]
    dict create volts [column $data vtune] capacitances $capacitances
}

# The model's frequencies at points 0 to count - 1, from its figures
proc ::measure::model_frequencies {path count} {
    set figures [read_figures $path]
    set frequencies {}
    for {set index 0} {$index < $count} {incr index} {
        lappend frequencies [Positive "model frequency $index" [figure $figures frequency_$index]]
    }
    return $frequencies
}
