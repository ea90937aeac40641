# Impulse sensitivity and phase noise

proc ::measure::Nearest {times time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return 0
    }
    if {$index < [llength $times] - 1
            && [lindex $times $index+1] - $time < $time - [lindex $times $index]} {
        incr index
    }
    return $index
}

# A run whose crossings come earlier than the reference's has advanced,
# so its shift is positive.
proc ::measure::phase_shift {t_ref v_ref t_run v_run t0 t1} {
    Trace $t_ref $v_ref
    Trace $t_run $v_run
    set t0 [Number "window start" $t0]
    set t1 [Number "window end" $t1]
    set reference [Crossings {*}[Window $t_ref $v_ref $t0 $t1] 0.0 rise]
    set run [Crossings {*}[Window $t_run $v_run $t0 $t1] 0.0 rise]
    if {[llength $reference] < 3 || [llength $run] < 3} {
        Fail "phase shift needs at least 3 rising crossings in each run, found [llength $reference] in the reference and [llength $run] in the run"
    }

    # Pair crossings that are each other's nearest
    set pairs {}
    set paired_reference {}
    set paired_run {}
    set index 0
    foreach time $reference {
        set match [Nearest $run $time]
        if {[Nearest $reference [lindex $run $match]] == $index} {
            lappend pairs [expr {$time - [lindex $run $match]}]
            lappend paired_reference $index
            lappend paired_run $match
        }
        incr index
    }

    # Only a crossing at either end of the window may go unpaired
    foreach what {reference run} crossings [list $reference $run] \
            paired [list $paired_reference $paired_run] {
        for {set index 1} {$index < [llength $crossings] - 1} {incr index} {
            if {$index ni $paired} {
                Fail "$what crossing at [lindex $crossings $index] s has no partner in the other run"
            }
        }
    }
    if {[llength $pairs] < 3} {
        Fail "only [llength $pairs] crossings could be paired, at least 3 are needed"
    }

    set frequency [expr {([llength $reference] - 1)
            / ([lindex $reference end] - [lindex $reference 0])}]
    set offset [expr {[tcl::mathop::+ {*}$pairs] / [llength $pairs]}]
    return [expr {2.0 * acos(-1) * $frequency * $offset}]
}

proc ::measure::isf {shifts charge qmax} {
    Numbers "phase shifts" $shifts
    if {[llength $shifts] == 0} {
        Fail "no phase shifts"
    }
    set charge [Number "injected charge" $charge]
    if {$charge == 0} {
        Fail "injected charge is zero"
    }
    set qmax [Positive qmax $qmax]
    set gammas {}
    foreach shift $shifts {
        lappend gammas [expr {$shift * $qmax / $charge}]
    }
    return $gammas
}

proc ::measure::Gammas {gammas} {
    Numbers "ISF values" $gammas
    if {[llength $gammas] == 0} {
        Fail "no ISF values"
    }
    return $gammas
}

proc ::measure::gamma_rms {gammas} {
    set sum 0.0
    foreach gamma [Gammas $gammas] {
        set sum [expr {$sum + $gamma * $gamma}]
    }
    return [expr {sqrt($sum / [llength $gammas])}]
}

proc ::measure::gamma_dc {gammas} {
    return [expr {[tcl::mathop::+ 0.0 {*}[Gammas $gammas]] / [llength $gammas]}]
}

proc ::measure::phase_noise {gammas densities qmax offset {flicker_density 0} {push_density 0}} {
    Gammas $gammas
    Numbers "noise densities" $densities
    if {[llength $densities] != [llength $gammas]} {
        Fail "[llength $gammas] ISF values but [llength $densities] noise densities"
    }
    foreach density [list {*}$densities $flicker_density $push_density] {
        if {[Number "noise density" $density] < 0} {
            Fail "noise density $density is negative"
        }
    }
    set qmax [Positive qmax $qmax]
    set offset [Positive offset $offset]

    set scale [expr {2.0 * $qmax**2 * (2.0 * acos(-1) * $offset)**2}]
    set white 0.0
    foreach gamma $gammas density $densities {
        set white [expr {$white + $gamma**2 * $density}]
    }
    set white [expr {$white / [llength $gammas] / $scale}]
    set flicker [expr {[gamma_dc $gammas]**2 * $flicker_density / $scale}]
    set pushing [expr {$push_density / (2.0 * $offset**2)}]

    set total [expr {$white + $flicker + $pushing}]
    if {$total <= 0} {
        Fail "phase noise has no noise to sum (white, flicker and pushing are all zero)"
    }
    return [expr {10.0 * log10($total)}]
}

proc ::measure::leeson {noise_factor temp_c signal_power_w q f0 offset} {
    set noise_factor [Number "noise factor" $noise_factor]
    if {$noise_factor < 1} {
        Fail "noise factor must be at least 1, got $noise_factor"
    }
    set kelvin [expr {[Number temperature $temp_c] + 273.15}]
    if {$kelvin <= 0} {
        Fail "temperature $temp_c C is below absolute zero"
    }
    set power [Positive "signal power" $signal_power_w]
    set q [Positive "tank Q" $q]
    set f0 [Positive f0 $f0]
    set offset [Positive offset $offset]

    set boltzmann 1.380649e-23
    return [expr {10.0 * log10(2.0 * $noise_factor * $boltzmann * $kelvin / $power
            * ($f0 / (2.0 * $q * $offset))**2)}]
}

proc ::measure::fom {l_dbc f0 power_mw} {
    set l_dbc [Number "phase noise" $l_dbc]
    set f0 [Positive f0 $f0]
    set power_mw [Positive power $power_mw]
    return [expr {$l_dbc - 20.0 * log10($f0 / 1e6) + 10.0 * log10($power_mw)}]
}

# Slopes of frequency against the two varactor gate voltages. Each gate run
# is {df dg1 dg2}: the frequency change between its up and down steps and
# the changes of both gate voltages, the first run stepping gate 1 and the
# second gate 2.
proc ::measure::gate_slopes {gate_runs} {
    if {[catch {llength $gate_runs} count] || $count != 2} {
        Fail "gate slopes need two gate runs, got \"$gate_runs\""
    }
    foreach run $gate_runs {
        Numbers "gate run" $run
        if {[llength $run] != 3} {
            Fail "a gate run holds df, dg1 and dg2, got \"$run\""
        }
    }
    lassign [lindex $gate_runs 0] f1 g11 g12
    lassign [lindex $gate_runs 1] f2 g21 g22
    set determinant [expr {double($g11) * $g22 - double($g12) * $g21}]
    if {abs($determinant) <= 1e-6 * abs(double($g11) * $g22)} {
        Fail "the gate runs do not move their own gates apart from each other"
    }
    list [expr {($f1 * $g22 - $f2 * $g12) / $determinant}] \
        [expr {($g11 * $f2 - $g21 * $f1) / $determinant}]
}

# Steepest tuning slope over the centre slope. Frequencies are read at
# increasing tuning voltages, one of them the centre, where the FM terms are
# measured. Each segment between neighbours gives a slope, and the centre
# slope is the chord across the centre's two neighbours.
proc ::measure::steepest_ratio {voltages frequencies centre} {
    Numbers "tuning voltages" $voltages
    Numbers frequencies $frequencies
    set centre [Number centre $centre]
    set count [llength $voltages]
    if {$count < 3} {
        Fail "the steepest slope needs at least 3 tuning points, got $count"
    }
    if {[llength $frequencies] != $count} {
        Fail "[llength $frequencies] frequencies for $count tuning points"
    }
    set middle -1
    for {set index 0} {$index < $count} {incr index} {
        set voltage [lindex $voltages $index]
        if {$index > 0 && $voltage <= [lindex $voltages $index-1]} {
            Fail "tuning voltages must rise, but $voltage follows [lindex $voltages $index-1]"
        }
        if {abs($voltage - $centre) <= 1e-9} {
            set middle $index
        }
    }
    if {$middle <= 0 || $middle >= $count - 1} {
        Fail "the centre $centre V is not an inner tuning point of $voltages"
    }
    set chord [expr {([lindex $frequencies $middle+1] - [lindex $frequencies $middle-1])
        / double([lindex $voltages $middle+1] - [lindex $voltages $middle-1])}]
    if {$chord == 0} {
        Fail "the frequency does not change across the centre"
    }
    set steepest 0.0
    for {set index 1} {$index < $count} {incr index} {
        set slope [expr {([lindex $frequencies $index] - [lindex $frequencies $index-1])
            / double([lindex $voltages $index] - [lindex $voltages $index-1])}]
        set steepest [expr {max($steepest, abs($slope))}]
    }
    return [expr {$steepest / abs($chord)}]
}

# FM noise in Hz^2/Hz: each source's slope squared times its own density
proc ::measure::fm_density {slopes densities} {
    foreach what {slopes densities} {
        if {[catch {dict size [set $what]}]} {
            Fail "$what is not a dictionary"
        }
    }
    if {[lsort [dict keys $slopes]] ne [lsort [dict keys $densities]]} {
        Fail "slopes for [lsort [dict keys $slopes]] but densities for [lsort [dict keys $densities]]"
    }
    set sum 0.0
    dict for {source slope} $slopes {
        set slope [Number "slope of $source" $slope]
        set density [Number "density of $source" [dict get $densities $source]]
        if {$density < 0} {
            Fail "density of $source is negative: $density"
        }
        set sum [expr {$sum + $slope ** 2 * $density}]
    }
    return $sum
}

# Frequency modulation at one modulating frequency, read from the rising zero
# crossings of a carrier between t0 and t1. The crossings count whole cycles,
# and the cycle count is fitted with a cubic for the slow drift of the
# carrier and a sine and cosine at the modulating frequency and at twice it,
# whose phase is zero at start. Over a single period the cubic is far from
# orthogonal to the second harmonic, which a slightly nonlinear response
# carries, so without its own terms that harmonic leaks into the reading.
# The result is {in_phase quadrature} in Hz at the modulating frequency: the
# carrier's frequency moves by in_phase sin(2 pi fm (t - start)) + quadrature
# cos(2 pi fm (t - start)), so a source current I sin(2 pi fm (t - start))
# gives a slope of in_phase / I in phase with it.
proc ::measure::fm_response {t v modulation start t0 t1} {
    Trace $t $v
    set modulation [Positive "modulating frequency" $modulation]
    set start [Number "modulation start" $start]
    lassign [Span $t0 $t1 $t] t0 t1
    # A window of exactly one period may come out a rounding error short
    if {($t1 - $t0) * $modulation < 1 - 1e-9} {
        Fail "the fit window of [expr {$t1 - $t0}] s holds less than one period of $modulation Hz"
    }
    set rises [Crossings {*}[Window $t $v $t0 $t1] 0.0 rise]
    set count [llength $rises]
    if {$count < 20} {
        Fail "frequency modulation needs at least 20 rising crossings, found $count"
    }

    # A missing or doubled crossing would shift every later cycle count
    set intervals {}
    for {set index 1} {$index < $count} {incr index} {
        lappend intervals [expr {[lindex $rises $index] - [lindex $rises $index-1]}]
    }
    set median [lindex [lsort -real $intervals] [expr {[llength $intervals] / 2}]]
    set index 1
    foreach interval $intervals {
        if {abs($interval - $median) > 0.25 * $median} {
            Fail "the cycle ending at [lindex $rises $index] s lasts [expr {$interval / $median}] times the median cycle"
        }
        incr index
    }

    # Normal equations of the least-squares fit, in units of the modulating
    # period about the window's middle so that the polynomial stays scaled
    set omega [expr {2.0 * acos(-1) * $modulation}]
    set middle [expr {0.5 * ($t0 + $t1)}]
    set size 8
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    set cycle 0
    foreach time $rises {
        set x [expr {$modulation * ($time - $middle)}]
        set angle [expr {$omega * ($time - $start)}]
        set basis [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}] \
            [expr {sin($angle)}] [expr {cos($angle)}] [expr {sin(2 * $angle)}] [expr {cos(2 * $angle)}]]
        for {set row 0} {$row < $size} {incr row} {
            set value [lindex $basis $row]
            lset vector $row [expr {[lindex $vector $row] + $value * $cycle}]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $value * [lindex $basis $column]}]
            }
        }
        incr cycle
    }
    set solution [Solve $matrix $vector]

    # The count's sine and cosine, a and b cycles, are a frequency of
    # omega (a cos - b sin)
    set a [lindex $solution 4]
    set b [lindex $solution 5]
    list [expr {-$omega * $b}] [expr {$omega * $a}]
}

# Gaussian elimination with partial pivoting
proc ::measure::Solve {matrix vector} {
    set size [llength $vector]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0} {
            Fail "the fit is singular"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $best]
            lset vector $best $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}
