# Figures beyond the rows for the datasheet, read from the benches' printed
# figures in one sign-off run's folder (build/signoff/huskel).
# Usage: tclsh doc/scripts/figures.tcl RUN_FOLDER "RUN LABEL"

if {$argc != 2} {
    puts stderr "usage: tclsh doc/scripts/figures.tcl RUN_FOLDER LABEL"
    exit 2
}
lassign $argv run label
source [file join [file dirname [info script]] runs.tcl]
set corners {tt ss_cold ss_hot ff_cold}

# name = value lines of a bench's figures at one corner
proc figures {run bench corner} {
    foreach file {post.log command.log} {
        set path [file join $run spec $bench $corner $file]
        if {[file isfile $path]} break
    }
    if {![file isfile $path]} {
        puts stderr "no figures of $bench at $corner under $run"
        exit 1
    }
    return [run_figures $path]
}

proc value {figures name {scale 1} {format %.3g}} {
    if {![dict exists $figures $name]} {
        puts stderr "figure $name is missing"
        exit 1
    }
    return [format $format [expr {[dict get $figures $name] * $scale}]]
}

foreach corner $corners {
    foreach bench {startup disturb band phase_noise model} {
        set data($bench,$corner) [figures $run $bench $corner]
    }
}

puts "### Class C\n"
puts "The conduction angle is the part of the cycle in which a core device's"
puts "gate-source voltage exceeds its own threshold, read from the startup bench's"
puts "replicas of MN and MP over whole cycles of the last 50 ns. Under 180 degrees"
puts "the steady gate bias sits below threshold. The current above 5% of its peak"
puts "flows for longer, because the subthreshold tail carries current below"
puts "threshold.\n"
puts "| Corner | MN, MP conduction (degrees) | MN, MP gate bias against threshold (mV) | MN, MP current above 5% of peak (degrees) | Core current (mA) |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    set start $data(startup,$corner)
    puts "| $corner | [value $start mn_conduction_deg 1 %.1f], [value $start mp_conduction_deg 1 %.1f] | [value $start mn_gate_bias_mv 1 %.1f], [value $start mp_gate_bias_mv 1 %.1f] | [value $start mn_current_deg 1 %.1f], [value $start mp_current_deg 1 %.1f] | [value $start core_ma 1 %.3f] |"
}

puts "\n### Supply, disabled current and pushing\n"
puts "| Corner | Supply power (mW) | Core current (mA) | Disabled current, iref excluded (uA) | Supply pushing (MHz/V) | Differential amplitude (V) |"
puts "|---|---|---|---|---|---|"
foreach corner $corners {
    puts "| $corner | [value $data(startup,$corner) power_mw 1 %.2f] | [value $data(startup,$corner) core_ma 1 %.3f] | [value $data(startup,$corner) disabled_ua] | [value $data(disturb,$corner) pushing_mhz_per_v 1 %.1f] | [value $data(startup,$corner) amplitude_diff_v 1 %.3f] |"
}

puts "\n### Tuning gain per band code\n"
puts "Mean gain from vtune = 0.1 V to vdd - 0.1 V, from the band bench's end points (MHz/V).\n"
puts "| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Smallest overlap of adjacent codes (MHz) |"
puts "|---|---|---|---|---|---|"
foreach corner $corners {
    set channel [open [file join $run spec band $corner run.sp]]
    set deck [read $channel]
    close $channel
    if {![regexp -line {^\.param vdd=(\S+)$} $deck -> vdd($corner)]} {
        puts stderr "the band deck at $corner gives no vdd"
        exit 1
    }
    set band $data(band,$corner)
    set gains {}
    foreach code {0 1 2 3} {
        set low [dict get $band f_code${code}_low_ghz]
        set high [dict get $band f_code${code}_high_ghz]
        lappend gains [format %.0f [expr {($high - $low) * 1e3 / ($vdd($corner) - 0.2)}]]
    }
    puts "| $corner | [join $gains { | }] | [value $band min_overlap_mhz] |"
}

puts "\n### Phase-noise terms at 1 MHz (estimate)\n"
puts "| Corner | L(1 MHz) | White (ISF) | Leeson check | Bias and tuning FM | of which IREF,N | IREF,P | vtune | varactor gates, p and n | f0 (GHz) | Gamma rms |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set noise $data(phase_noise,$corner)
    puts "| $corner | [value $noise l_1mhz_dbc 1 %.1f] | [value $noise white_dbc 1 %.1f] | [value $noise leeson_dbc 1 %.1f] | [value $noise push_dbc 1 %.1f] | [value $noise push_iref_n_dbc 1 %.1f] | [value $noise push_iref_p_dbc 1 %.1f] | [value $noise push_vtune_dbc 1 %.1f] | [value $noise push_varactor_p_dbc 1 %.1f], [value $noise push_varactor_n_dbc 1 %.1f] | [value $noise f0_ghz 1 %.4f] | [value $noise gamma_rms 1 %.3f] |"
}

puts "\nFrequency against each bias current at 1 MHz, read from a sine of that"
puts "current at 1 MHz, and the phase of the frequency against the current.\n"
puts "| Corner | IREF,N (kHz/uA) | IREF,N phase (degrees) | IREF,P (kHz/uA) | IREF,P phase (degrees) |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    set noise $data(phase_noise,$corner)
    puts "| $corner | [value $noise slope_iref_n_offset_khz_per_ua 1 %.1f] | [value $noise phase_iref_n_offset_deg 1 %.0f] | [value $noise slope_iref_p_offset_khz_per_ua 1 %.1f] | [value $noise phase_iref_p_offset_deg 1 %.0f] |"
}

puts "\n### Model against the transistors\n"
puts "| Corner | Frequency error, worst of 12 points (%) | Supply current, transistors and model (mA) | Amplitude, transistors and model (V) | amp90, transistors and model (ns) |"
puts "|---|---|---|---|---|"
foreach corner $corners {
    set model $data(model,$corner)
    puts "| $corner | [value $model freq_error_pct 1 %.3f] | [value $model supply_ma 1 %.3f] and [value $model model_supply_ma 1 %.3f] | [value $model amplitude_v 1 %.3f] and [value $model model_amplitude_v 1 %.3f] | [value $model amp90_ns 1 %.1f] and [value $model model_amp90_ns 1 %.1f] |"
}
puts "\nGenerated by doc/scripts/figures.tcl from the benches' figures of the $label."
