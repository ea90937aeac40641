# Model bench: the real-number model's frequency against short transistor runs

set root [pwd]
lappend auto_path [file join $root measure]
package require huskel_measure 1.0
source [file join $root benches phase_noise netlist.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set, so this command must run under signoff"
    }
    return $env(SIGNOFF_$name)
}

# Bench settings
set t_enable 5e-9
set step 5e-12
# The start-up run gives amp90, the final amplitude, frequency and supply
# current over its last 30 ns, and the state that every point restores.
set startup_stop 300e-9
set final_window 30e-9
# Each point settles from the restored state at code 1 and vdd/2, then its
# frequency is read over whole cycles of the read window. At tt every settle
# from 2 to 30 ns kept the frequency within 0.07% of a 150 ns run (design
# notes, settle comparison); 10 ns leaves room at corners where the swing
# moves more between codes.
set settle 10e-9
set read_window 5e-9
set settle_check {}
# C-V table for the large-signal average, past both rails by more than the
# largest gate swing
set sweep_step 0.025
set sweep_margin 0.5
# A bank code's offset may move by this share of the tank capacitance over
# the tuning points before the model's sum of bank and varactors fails.
set bank_tolerance 0.002
# Supply slope from operating points this far either side of vdd
set supply_step 0.05
# A point whose differential peak falls below this is reported as dead.
set amplitude_limit 0.1

# A settle comparison outside CI: --settle 80e-9 --settle-check "5e-9 10e-9 ..."
foreach {option value} $argv {
    switch -- $option {
        --settle {
            set settle $value
        }
        --settle-check {
            set settle_check $value
        }
        default {
            fail "unknown option $option"
        }
    }
}

set vdd [setting VDD]
set header [setting HEADER]
set netlist [setting NETLIST]
set folder [setting DIR]
set harness [file join $root benches macro_bench.spice]
set tune_points [list 0.1 [expr {$vdd / 2}] [expr {$vdd - 0.1}]]
set tune_names {low mid high}

# Start-up file
if {![info exists env(SPICE_USERINIT_DIR)]} {
    fail "SPICE_USERINIT_DIR is not set, so ngspice would miss the kit's OSDI models"
}
set channel [open [file join $env(SPICE_USERINIT_DIR) .spiceinit]]
set startup_file [read $channel]
close $channel
if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $startup_file]} {
    fail "the start-up file in $env(SPICE_USERINIT_DIR) does not hold ngspice to one thread"
}

# Cells
# The core comes from the sign-off netlist alone, because it becomes the
# extracted layout there. Other cells are taken from circuits/ when missing.
set defined [dict keys [dict get [netlist::load [list $header $netlist]] subckts]]
if {"core" ni $defined} {
    fail "$netlist holds no subcircuit core"
}
set extra {}
foreach cell {cml_buffer inductor} {
    if {$cell ni $defined} {
        lappend extra [file join $root circuits $cell.spice]
    }
}
set design [netlist::load [list $header $netlist {*}$extra $harness]]
set leaves [netlist::flatten $design]

# Nets
set tanks {xdut.tank_p xdut.tank_n}
set gates [dict create]
set varactors [dict create p {} n {}]
set bank {band0 band1}
set capacitors {}
set feeds {}
set inductors {}
foreach leaf $leaves {
    set path [dict get $leaf path]
    set model [dict get $leaf model]
    set nets [dict get $leaf nets]
    if {[regexp {^sg13_[lh]v_([np])mos$} $model -> type]} {
        lassign $nets drain gate source
        if {$drain in $tanks || $source in $tanks} {
            dict set gates $gate $type
        }
        if {$drain eq "vtune" && $source eq "vtune"} {
            lappend varactor_gates $gate
        }
        if {$gate in {band0 band1}} {
            lappend bank $drain $source
        }
    } elseif {[string match cap_* $model]} {
        lappend capacitors [lrange $nets 0 1]
    } elseif {$model eq "rppd"} {
        lappend feeds [lrange $nets 0 1]
    } elseif {[string match xdut.xind.* $path] && [string match l* [lindex [split $path .] end]]} {
        lappend inductors $leaf
    }
}
if {[lsort [dict values $gates]] ne {n p}} {
    fail "expected one NMOS and one PMOS gate net on the tank, found [dict size $gates]: [dict keys $gates]"
}
if {![info exists varactor_gates]} {
    fail "found no varactor, a MOS with source and drain on vtune"
}

# Each varactor gate belongs to the tank side that its coupling capacitor reaches
foreach gate [lsort -unique $varactor_gates] {
    foreach pair $capacitors {
        foreach tank $tanks side {p n} {
            if {$gate in $pair && $tank in $pair && $gate ni [dict get $varactors $side]} {
                dict lappend varactors $side $gate
            }
        }
    }
}
if {[llength [dict get $varactors p]] == 0 || [llength [dict get $varactors p]] != [llength [dict get $varactors n]]} {
    fail "expected as many varactor gates on each tank side, found $varactors"
}

# Gate-bias nets: the far end of the rppd from each pair gate
set biases [dict create]
foreach pair $feeds {
    lassign $pair first second
    foreach {gate bias} [list $first $second $second $first] {
        if {[dict exists $gates $gate] && $bias ni $tanks} {
            dict set biases [dict get $gates $gate] $bias
        }
    }
}
if {[dict size $biases] != 2} {
    fail "found the bias nets of [dict size $biases] of the two pair gates"
}

if {[llength $inductors] != 1} {
    fail "expected one inductor under xdut.xind, found [llength $inductors]"
}
set inductor_path [dict get [lindex $inductors 0] path]
set inductor_instance [join [lrange [split $inductor_path .] 0 end-1] .]
set inductor [dict get $design subckts inductor]

# Nets that a V source drives from ground, and the bank's own nets, which
# every point lets its operating point set for the new code
set driven {}
foreach element [dict get $design top] {
    if {[string match v* [dict get $element name]] && [lindex [dict get $element nets] 1] eq "0"} {
        lappend driven [lindex [dict get $element nets] 0]
    }
}
set bank [lsort -unique [lsearch -all -inline -not -exact $bank 0]]

# Simulation
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc code_bits {code} {
    list [expr {$code / 2}] [expr {$code % 2}]
}

proc macro_deck {name title code vtune body {before ""}} {
    global header netlist extra harness t_enable
    lassign [code_bits $code] band1 band0
    set text "* Huskel model bench: $title\n$before"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    foreach path $extra {
        append text ".include \"$path\"\n"
    }
    append text ".param t_enable=$t_enable band1=$band1 band0=$band0 vtune=$vtune noise_scale=1\n"
    append text ".include \"$harness\"\n$body.end\n"
    write_text $name.sp $text
}

# One ngspice at a time, each on one thread
proc simulate {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "ngspice stopped with an error on $name.sp, see $name.log"
    }
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(\merror\M|aborted|too small).*$} $log line]} {
        fail "$name.sp: $line"
    }
}

proc columns {path names} {
    if {[catch {measure::read_wrdata $path} data]} {
        fail $data
    }
    lmap name $names {
        if {[catch {measure::column $data $name} values]} {
            fail "$path: $values"
        }
        set values
    }
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Mean of a signal over whole cycles between the first and last bounds
proc cycle_mean {times values bounds} {
    dict get [lindex [measure::cycle_stats $times $values [list [lindex $bounds 0] [lindex $bounds end]]] 0] mean
}

cd $folder

# Start-up from enable
# The run starts from the disabled operating point, because ngspice takes the
# enable source's dc value there, which would leave the macro enabled.
set reference_vector "@iref\[current\] @rref\[i\] @cref\[i\]"
set vectors "v(en) v(xdut.tank_p) v(xdut.tank_n) i(vdd) reference"
set body ".control\nset wr_singlescale\nset wr_vecnames\nalter @ven\[dc\] = 0\n"
append body "save v(en) v(xdut.tank_p) v(xdut.tank_n) i(vdd) $reference_vector\n"
append body "tran $step $startup_stop 0 $step\n"
append body "let reference = @iref\[current\] + @rref\[i\] + @cref\[i\]\n"
append body "wrdata startup.dat $vectors\nwrnodev startup.ic\n.endc\n"
macro_deck startup "start-up from enable at code 1, vtune at vdd/2" 1 [lindex $tune_points 1] $body
simulate startup

lassign [columns startup.dat {time v(en) v(xdut.tank_p) v(xdut.tank_n) i(vdd) reference}] \
    time enable_wave tank_p tank_n supply reference
set difference [lmap p $tank_p n $tank_n {expr {$p - $n}}]
set end [lindex $time end]
set from [expr {$end - $final_window}]
set enable [lindex [measure::crossings $time $enable_wave [expr {$vdd / 2}] rise] 0]
if {$enable eq ""} {
    fail "en never rises in the start-up run"
}

set envelope [measure::envelope $time $difference]
set final_amplitude [mean [lmap point $envelope {
    expr {[lindex $point 0] >= $from ? [lindex $point 1] : [continue]}
}]]
if {$final_amplitude < $amplitude_limit} {
    fail [format "the start-up run ends at %.3g V differential peak, so it does not oscillate" $final_amplitude]
}
set t10 [expr {[measure::first_reach $envelope [expr {0.1 * $final_amplitude}]] - $enable}]
set t90 [expr {[measure::first_reach $envelope [expr {0.9 * $final_amplitude}]] - $enable}]
set start_up [measure::start_up_fit $t10 $t90]

set rises [measure::crossings {*}[measure::window $time $difference $from $end] 0 rise]
set f0 [measure::frequency $time $difference $from $end]
set macro_supply [lmap i $supply r $reference {expr {-$i - $r}}]
set supply_on [cycle_mean $time $macro_supply $rises]
set reference_current [cycle_mean $time $reference $rises]
set supply_off [cycle_mean $time $macro_supply [list 1e-9 [expr {$t_enable - 0.5e-9}]]]
set means [dict create]
foreach net $tanks wave [list $tank_p $tank_n] {
    dict set means $net [cycle_mean $time $wave $rises]
}

# Small-signal tank
# The inductor is replaced by an open and the pair is held off through its
# bias nets, with each tank node held at its mean through 10 Mohm. A
# differential test current gives the tank's admittance, and each varactor
# gate's voltage over its tank node's gives the share of the swing that
# reaches it.
proc tank_fixture {} {
    global biases tanks means vdd
    set text "VOFF_N [dict get $biases n] 0 dc 0\nVOFF_P [dict get $biases p] 0 dc $vdd\n"
    foreach tank $tanks side {p n} {
        append text "RHOLD_$side $tank hold_$side 10meg noisy=0\nVHOLD_$side hold_$side 0 dc [dict get $means $tank]\n"
    }
    append text "IADMIT xdut.tank_n xdut.tank_p dc 0 ac 1\n"
}

proc admittance_lets {} {
    global varactors
    set text "let y_re = real(1 / (v(xdut.tank_p) - v(xdut.tank_n)))\n"
    append text "let y_im = imag(1 / (v(xdut.tank_p) - v(xdut.tank_n)))\n"
    set names {y_re y_im}
    foreach side {p n} {
        set index 0
        foreach gate [dict get $varactors $side] {
            append text "let ratio_$side$index = real(v($gate) / v(xdut.tank_$side))\n"
            lappend names ratio_$side$index
            incr index
        }
    }
    list $text $names
}

lassign [admittance_lets] lets ratio_names
set open_inductor ".subckt inductor [dict get $inductor ports]\nROPEN [dict get $inductor ports] 1e15\n.ends inductor\n"
set body "[tank_fixture].control\n"
append body "echo \"vtune y_re y_im\" > tank_sweep.dat\n"
for {set k 0} {-$sweep_margin + $k * $sweep_step <= $vdd + $sweep_margin + 1e-9} {incr k} {
    set volts [format %.4f [expr {-$sweep_margin + $k * $sweep_step}]]
    append body "alter @vtune\[dc\] = $volts\nac lin 1 $f0 $f0\n$lets"
    append body "echo \"$volts \$&y_re \$&y_im\" >> tank_sweep.dat\ndestroy all\n"
}
append body "echo \"point code vtune $ratio_names\" > tank_codes.dat\n"
set index 0
foreach code {0 1 2 3} {
    lassign [code_bits $code] band1 band0
    append body "alter @vb1\[dc\] = [expr {$band1 * $vdd}]\nalter @vb0\[dc\] = [expr {$band0 * $vdd}]\n"
    foreach volts $tune_points {
        append body "alter @vtune\[dc\] = $volts\nac lin 1 $f0 $f0\n$lets"
        append body "echo \"$index $code $volts [join [lmap name $ratio_names {string cat {$&} $name}]]\" >> tank_codes.dat\ndestroy all\n"
        incr index
    }
}
append body ".endc\n"
macro_deck tank "small-signal tank with the inductor open and the pair off" 1 [lindex $tune_points 1] $body $open_inductor
simulate tank

# Inductor branch and supply slope
# The same fixture with the inductor in place gives the branch's own
# impedance as the difference of the two admittances. Operating points
# either side of vdd give the supply slope of everything but the pair,
# whose current the adaptive mirrors hold.
set body "[tank_fixture].control\nac lin 1 $f0 $f0\n[lindex [admittance_lets] 0]"
append body "echo \"y_re = \$&y_re\" > branch.txt\necho \"y_im = \$&y_im\" >> branch.txt\ndestroy all\n"
append body "save i(vdd) $reference_vector\n"
append body "echo \"vdd supply\" > supply.dat\n"
foreach sign {-1 1} {
    set level [expr {$vdd + $sign * $supply_step}]
    append body "alter @vdd\[dc\] = $level\nalter @voff_p\[dc\] = $level\nop\n"
    append body "let supply = -i(vdd) - @iref\[current\] - @rref\[i\]\necho \"$level \$&supply\" >> supply.dat\ndestroy all\n"
}
append body ".endc\n"
macro_deck branch "inductor branch and supply slope with the pair off" 1 [lindex $tune_points 1] $body
simulate branch

# Parameters
set code_columns [columns tank_codes.dat [list code vtune {*}$ratio_names]]
lassign $code_columns point_codes point_volts point_re point_im
set ratios [concat {*}[lrange $code_columns 4 end]]
if {[catch {
    set sweep [measure::tank_sweep tank_sweep.dat $f0]
    set sweep_volts [dict get $sweep volts]
    set cv_farads [dict get $sweep capacitances]
    set by_code [dict create]
    foreach code $point_codes im $point_im {
        dict lappend by_code [expr {int($code)}] [measure::admittance_capacitance $f0 $im]
    }
    set offsets [measure::bank_offsets $by_code 1 $bank_tolerance]
    set coupling [measure::varactor_coupling $ratios]
    set middle [lsearch -real -exact $point_codes 1]
    incr middle [lsearch -exact $tune_names mid]
    set without [list [lindex $point_re $middle] [lindex $point_im $middle]]
    set with [measure::read_figures branch.txt]
    set branch [measure::branch_impedance $f0 [list [measure::figure $with y_re] [measure::figure $with y_im]] $without]
} message]} {
    fail $message
}
set inductance [dict get $branch inductance]
set series_resistance [dict get $branch resistance]
lassign [columns supply.dat {vdd supply}] supply_levels supply_currents
set supply_slope [expr {([lindex $supply_currents 1] - [lindex $supply_currents 0]) / (2 * $supply_step)}]

# The C-V table holds code 1, so the bank adds each code's offset from it.
# The pair's large-signal capacitance is the one calibration: the start-up
# run's frequency at code 1 and vdd/2 against the passive tank there.
if {[catch {
    set varactor [measure::large_signal_capacitance $sweep_volts $cv_farads [lindex $tune_points 1] \
        [expr {$coupling * $final_amplitude / 2}]]
    set device_capacitance [measure::calibration_capacitance $f0 $inductance $series_resistance $varactor]
} message]} {
    fail $message
}

set parameters "# Huskel VCO model parameters at [setting CORNER], written by the model bench\n"
foreach {name value} [list corner_vdd $vdd inductance $inductance series_resistance $series_resistance \
        device_capacitance $device_capacitance varactor_coupling $coupling \
        final_amplitude $final_amplitude start_dead [dict get $start_up dead] \
        start_rise [dict get $start_up rise] reference_current $reference_current \
        supply_on $supply_on supply_slope $supply_slope supply_off $supply_off] {
    append parameters [format "%s %.10g\n" $name $value]
}
foreach code {0 1 2 3} {
    append parameters [format "bank %d %.10g\n" $code [dict get $offsets $code]]
}
foreach volts $sweep_volts farads $cv_farads {
    append parameters [format "cv %.6g %.10g\n" $volts $farads]
}
write_text huskel_vco.params $parameters

# Transistor points
# Each point restores the start-up run's last state with the new code and
# vtune. The inductor keeps its current through a copy whose source holds
# the saved voltage across it for the first 10 fs.
set channel [open startup.ic]
set text [read $channel]
close $channel
if {![regexp {Recorded at simulation time: (\S+)} $text -> recorded] || abs($recorded - $end) > 1e-15} {
    fail "startup.ic was not written at the end of the run"
}
set state [dict create]
foreach {-> net volts} [regexp -all -inline -line {^\.ic v\((\S+)\) = (\S+)$} $text] {
    dict set state $net $volts
}
set copy ".subckt inductor [dict get $inductor ports]\n"
foreach element [dict get $inductor elements] {
    set name [dict get $element name]
    set words [dict get $element words]
    if {[string match l* $name]} {
        set leaf [lsearch -inline -index 1 -exact $leaves $inductor_instance.$name]
        lassign [dict get $leaf nets] first second
        if {![dict exists $state $first] || ![dict exists $state $second]} {
            fail "no saved voltage on $first or $second across $inductor_instance.$name"
        }
        set held [expr {[dict get $state $first] - [dict get $state $second]}]
        append copy "[lreplace $words 2 2 ${name}_held]\n"
        append copy "v${name}_held ${name}_held [lindex $words 2] pwl(0 $held 10f 0)\n"
    } else {
        append copy "$words\n"
    }
}
append copy ".ends inductor\n"
set pins ""
dict for {net volts} $state {
    if {$net ni $driven && $net ni $bank && $net ne "vtune" && ![string match $inductor_instance.* $net]} {
        append pins ".ic v($net) = $volts\n"
    }
}

set keep_from [expr {[llength $settle_check] ? 0 : $settle - 1e-9}]
set stop [expr {$settle + $read_window}]
set points {}
set index 0
foreach code {0 1 2 3} {
    foreach volts $tune_points tune $tune_names {
        set name point_${code}_$tune
        set body "$pins.control\nset wr_singlescale\nset wr_vecnames\n"
        append body "alter @ven\[pwl\] = \[ 0 $vdd 1 $vdd \]\nsave v(xdut.tank_p) v(xdut.tank_n)\n"
        append body "tran $step $stop $keep_from $step\nwrdata $name.dat v(xdut.tank_p) v(xdut.tank_n)\n.endc\n"
        macro_deck $name "code $code, vtune $volts V, from the restored state" $code $volts $body $copy
        simulate $name
        lappend points [dict create name $name code $code tune $tune volts $volts]
        incr index
    }
}

proc point_reading {name from to} {
    lassign [columns $name.dat {time v(xdut.tank_p) v(xdut.tank_n)}] time tank_p tank_n
    set difference [lmap p $tank_p n $tank_n {expr {$p - $n}}]
    if {[catch {
        set frequency [measure::frequency $time $difference $from $to]
        set peaks [lmap point [measure::envelope {*}[measure::window $time $difference $from $to]] {lindex $point 1}]
    } message]} {
        fail "$name: $message"
    }
    list $frequency [tcl::mathfunc::min {*}$peaks]
}

set transistor {}
set amplitudes {}
foreach point $points {
    lassign [point_reading [dict get $point name] $settle $stop] frequency amplitude
    lappend transistor $frequency
    lappend amplitudes $amplitude
}

# Model
set lines ""
foreach point $points {
    append lines "[dict get $point code] [dict get $point volts] $vdd $reference_current\n"
}
write_text model_points.txt $lines
if {[catch {
    exec iverilog -g2012 -o model.vvp [file join $root model huskel_vco.sv] [file join $root benches model driver.sv] 2>@1
    exec vvp -n model.vvp +huskel_vco_parameters=huskel_vco.params +points=model_points.txt \
        +vdd=$vdd +iref=$reference_current > model.log 2>@1
} message]} {
    fail "the model did not run: $message"
}
set channel [open model.log]
set figures ""
foreach line [split [read $channel] \n] {
    if {[string match "* = *" $line]} {
        append figures "$line\n"
    }
}
close $channel
write_text model_figures.txt $figures
if {[catch {
    set model_figures [measure::read_figures model_figures.txt]
    set model [measure::model_frequencies model_figures.txt [llength $points]]
    set worst [measure::worst_error $model $transistor]
    set clocks {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend clocks [measure::figure $model_figures clock_$index]
    }
    set clock_error [dict get [measure::worst_error $clocks $model] error_pct]
} message]} {
    fail $message
}
# The clock's edges must follow the frequency output.
if {$clock_error > 0.01} {
    fail [format "the model's clock departs from its frequency output by %.3g%%" $clock_error]
}

# Figures
measure::report freq_error_pct [dict get $worst error_pct]
set where [lindex $points [dict get $worst index]]
measure::report worst_code [dict get $where code]
measure::report worst_vtune_v [dict get $where volts]
foreach point $points frequency $transistor value $model amplitude $amplitudes {
    set label code[dict get $point code]_[dict get $point tune]
    measure::report f_${label}_ghz [expr {$frequency * 1e-9}]
    measure::report model_${label}_ghz [expr {$value * 1e-9}]
    measure::report amplitude_${label}_v $amplitude
}
set dead [lmap amplitude $amplitudes {expr {$amplitude < $amplitude_limit ? 1 : [continue]}}]
measure::report dead_points [llength $dead]
measure::report supply_ma [expr {$supply_on * 1e3}]
measure::report model_supply_ma [measure::figure $model_figures supply_ma]
measure::report amplitude_v $final_amplitude
measure::report model_amplitude_v [measure::figure $model_figures amplitude_v]
measure::report amp90_ns [expr {$t90 * 1e9}]
measure::report model_amp90_ns [measure::figure $model_figures amp90_ns]
measure::report disabled_ua [expr {$supply_off * 1e6}]
measure::report inductance_nh [expr {$inductance * 1e9}]
measure::report series_ohm $series_resistance
measure::report varactor_coupling $coupling
measure::report device_ff [expr {$device_capacitance * 1e15}]
measure::report supply_slope_ma_per_v [expr {$supply_slope * 1e3}]

# Settle comparison: each candidate's frequencies against the long run's
foreach candidate $settle_check {
    set readings {}
    foreach point $points {
        lappend readings [lindex [point_reading [dict get $point name] $candidate [expr {$candidate + $read_window}]] 0]
    }
    set label [format %.0f [expr {$candidate * 1e9}]]
    measure::report settle_${label}ns_pct [dict get [measure::worst_error $readings $transistor] error_pct]
}

# CPU time of this command and its simulations
set channel [open /proc/self/stat]
set stat [read $channel]
close $channel
set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
set ticks [tcl::mathop::+ {*}[lrange $fields 11 14]]
puts stderr [format "model: %.1f CPU minutes at %s" [expr {$ticks / double([exec getconf CLK_TCK]) / 60}] [setting CORNER]]
