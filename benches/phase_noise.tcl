# Phase noise at 1 MHz offset, an estimate from the ISF and .noise densities

set root [pwd]
lappend auto_path [file join $root measure]
package require huskel_measure 1.0
source [file join $root benches phase_noise netlist.tcl]

proc fail {message} {
    puts stderr "phase_noise: $message"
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
set t_enable 1e-9
set kick_start 15e-9
# The steady run starts from the operating point with en high, where the
# bias already sits at its starting values, and the envelope settles within
# about 150 ns of the kick. Ending it at 200 ns moved the gate slopes by up
# to 8%, because a gate step applied at another phase of the cycle injects
# another charge (design notes, phase-noise bench for two cores).
set settle_time 250e-9
set settle_step 4e-12
set steady_window 50e-9
set steady_limit 0.01
set phases 16
set charge_fraction 0.01
set pulse_edge 1e-12
set pulse_flat 4e-12
# T/500 gave Gamma rms within 0.01% of T/1000 (design notes, phase-noise
# step check). T/125 with the phase read 10 cycles after the injection
# instead of 20 moved Gamma rms by under 0.2% (design notes, phase-noise
# bench for two cores).
set step_divider 125
set lead_cycles 1.5
set delay_cycles 10
set read_cycles 3.2
set offset 1e6
set noise_factor 2
# Gate steps, bias sines and tuning points run at a fixed step with the
# trapezoidal rule: the truncation-error control is switched off by a large
# trtol and the tank's noise source is stopped, because its samples are
# breakpoints, and a varying step varies the carrier's numerical phase error,
# which reads as FM. The trapezoidal rule leaves the carrier undamped at that
# step (design notes, "Bias FM at the offset").
set fixed_step ".option method=trap trtol=1000\n"
set quiet "alter @inoise\[trrandom\] = \[ 2 1 0 0 0 \]\n"
# The gates are stepped both ways by 10 mV and read from 15 ns. At 10 ps the
# gate slopes read within 0.2% of 4 ps gear steps.
set gate_step 10e-12
set gate_window {15e-9 27e-9}
set voltage_step 10e-3
# Each bias current's FM at the offset itself: a sine of 1 uA at the offset
# from the restored state, the carrier's phase fitted over one period of it
# after 200 ns, with the varactor gates free to move as they do at that
# offset. At 33 ps the slope reads about 5% below a 4 ps run fitted over
# three periods, 2 uA read 2% above 1 uA, and starting the fit 100 ns later
# moved it by under 0.1% on the held gates.
set sine_amplitude 1e-6
set sine_step 33e-12
set sine_settle 200e-9
set parallel 1
# The tuning curve is read at seven points from 0.1 V to vdd - 0.1 V, each
# settled for 30 ns from the restored state, and the FM terms of vtune and
# the varactor gates are scaled to its steepest segment. At 16 ps the ratio
# read within 0.1% of 8 ps gear steps.
set tune_points 7
set tune_step 16e-12
set tune_window {30e-9 42e-9}

# The step-cap check outside CI runs with --step-divider 500, --parallel 2
# trades CPU time for wall time, and --offset reads the estimate at another
# offset for the datasheet's plot, whose figures keep their 1 MHz names
foreach {option value} $argv {
    switch -- $option {
        --step-divider {
            set step_divider $value
        }
        --offset {
            if {![string is double -strict $value] || $value <= 0} {
                fail "--offset needs a positive frequency in Hz, got \"$value\""
            }
            set offset $value
        }
        --parallel {
            set parallel $value
        }
        default {
            fail "unknown option $option"
        }
    }
}

set vdd [setting VDD]
set kelvin [expr {[setting TEMP] + 273.15}]
set header [setting HEADER]
set netlist [setting NETLIST]
set folder [setting DIR]
set harness [file join $root benches macro_bench.spice]
set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

# Start-up file
# signoff points ngspice at its own start-up file, which must load the
# kit's OSDI models and hold ngspice to one thread.
if {![info exists env(SPICE_USERINIT_DIR)]} {
    fail "SPICE_USERINIT_DIR is not set, so ngspice would miss the kit's OSDI models"
}
set channel [open [file join $env(SPICE_USERINIT_DIR) .spiceinit]]
set startup [read $channel]
close $channel
if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $startup]
        || ![regexp {psp103\.osdi} $startup]} {
    fail "the start-up file in $env(SPICE_USERINIT_DIR) does not set num_threads=1 and load psp103"
}
if {[regexp -nocase {\mklu\M} $startup]} {
    fail "the start-up file turns KLU on, which breaks .noise"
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

# Devices
set tanks {xdut.tank_p xdut.tank_n}
set mos {}
set resistors {}
set capacitors {}
set inductors {}
foreach leaf $leaves {
    set path [dict get $leaf path]
    set model [dict get $leaf model]
    if {[string match xdut.xcore.* $path]} {
        if {[regexp {^sg13_[lh]v_([np])mos$} $model -> type]} {
            dict set leaf type $type
            lappend mos $leaf
        } elseif {$model eq "rppd"} {
            lappend resistors $leaf
        } elseif {[string match cap_* $model]} {
            lappend capacitors $leaf
        }
    } elseif {[string match xdut.xind.* $path] && [string match l* [lindex [split $path .] end]]} {
        lappend inductors $leaf
    }
}

# Pair devices have a channel terminal on the tank, grouped by nets so that
# fingers share one fixture.
set pairs [dict create]
foreach leaf $mos {
    lassign [dict get $leaf nets] drain gate source bulk
    if {$drain in $tanks || $source in $tanks} {
        dict lappend pairs [list [dict get $leaf model] {*}[dict get $leaf nets]] $leaf
    }
}
set gates [dict create]
dict for {key members} $pairs {
    dict set gates [lindex $key 2] [dict get [lindex $members 0] type]
}
if {[lsort [dict values $gates]] ne {n p}} {
    fail "expected one NMOS and one PMOS gate net on the cross-coupled pair, found [dict size $gates] gate nets: [dict keys $gates]"
}
set gate_of [dict create]
dict for {gate type} $gates {
    dict set gate_of $type $gate
}

# Gate-bias resistors, from each gate net to its bias net
set biases [dict create]
set feeds [dict create]
foreach leaf $resistors {
    lassign [dict get $leaf nets] first second
    foreach {gate bias} [list $first $second $second $first] {
        if {[dict exists $gates $gate]} {
            dict set biases $gate $bias
            dict lappend feeds [list rppd {*}[dict get $leaf nets]] $leaf
        }
    }
}
if {[dict size $biases] != 2} {
    fail "found gate-bias resistors on [dict size $biases] of the two pair gate nets"
}

# Varactor gates: MOS with source and drain on vtune, listed by the tank side
# that their coupling capacitor reaches. The vtune slope is taken from the
# gate slopes, which needs the bulk on vtune too.
set varactors [dict create]
foreach leaf $mos {
    lassign [dict get $leaf nets] drain gate source bulk
    if {$drain eq "vtune" && $source eq "vtune"} {
        if {$bulk ne "vtune"} {
            fail "varactor [dict get $leaf path] has its bulk on $bulk, not on vtune"
        }
        foreach capacitor $capacitors {
            set nets [lrange [dict get $capacitor nets] 0 1]
            if {$gate in $nets} {
                foreach tank $tanks side {p n} {
                    if {$tank in $nets} {
                        if {![dict exists $varactors $side] || $gate ni [dict get $varactors $side]} {
                            dict lappend varactors $side $gate
                        }
                    }
                }
            }
        }
    }
}
if {[lsort [dict keys $varactors]] ne {n p}} {
    fail "expected a varactor gate net coupled to each tank node, found: $varactors"
}

# Hold nodes: nets joined to a varactor gate by a resistor and held by a
# capacitor to ground. A gate step moves them with the gate, as a change of
# the gate's bias would; stepped alone, the gate would share its step with
# the hold capacitor within the read window.
set holds [dict create]
set gate_nets [concat {*}[dict values $varactors]]
foreach leaf $resistors {
    lassign [dict get $leaf nets] first second
    foreach {gate other} [list $first $second $second $first] {
        if {$gate ni $gate_nets} {
            continue
        }
        foreach capacitor $capacitors {
            set nets [lrange [dict get $capacitor nets] 0 1]
            set known [expr {[dict exists $holds $gate] && $other in [dict get $holds $gate]}]
            if {$other in $nets && "0" in $nets && !$known} {
                dict lappend holds $gate $other
            }
        }
    }
}

# Bias devices: every MOS and rppd of the core but the pair and its gate-bias
# resistors. Any of them that drives current noise into vgn or vgp moves the
# core current as IREF,N or IREF,P would: the sensing device's own noise is
# corrected by the loop into the core, 12 times larger. A gate-bias
# resistor's slow noise is not, because the sensing device shares the gate
# net with the core device, so the loop cancels it; its noise at f0 is in the
# ISF part. A device between a tank node and a bias net (the triode sensing
# units) drives the tank and the bias net alike, so it counts in both.
set excluded [lmap leaf [concat {*}[dict values $pairs] {*}[dict values $feeds]] {
    lassign [dict get $leaf nets] drain gate source
    set sensing [expr {[dict get $leaf model] ne "rppd"
        && ($drain in [dict values $biases] || $source in [dict values $biases])}]
    expr {$sensing ? [continue] : [dict get $leaf path]}
}]
set chain {}
foreach leaf [concat $mos $resistors] {
    set path [dict get $leaf path]
    if {$path ni $excluded} {
        lappend chain $path
    }
}
if {[llength $chain] == 0} {
    fail "found no bias devices in the core"
}

if {[llength $inductors] != 1} {
    fail "expected one inductor under xdut.xind, found [llength $inductors]"
}
set inductor_path [dict get [lindex $inductors 0] path]
set inductor_current "l.$inductor_path#branch"

# Simulation
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc macro_deck {name title body {before ""}} {
    global header netlist extra harness t_enable
    set text "* Huskel phase noise: $title\n$before"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    foreach path $extra {
        append text ".include \"$path\"\n"
    }
    append text ".param t_enable=$t_enable band1=0 band0=1 vtune=\{vdd/2\} noise_scale=1\n"
    append text ".include \"$harness\"\n$body.end\n"
    write_text $name.sp $text
}

proc Launch {name} {
    global running
    set channel [open |[list ngspice -b $name.sp 2>@1] r]
    fconfigure $channel -blocking 0
    set log [open $name.log w]
    fileevent $channel readable [list Collect $name $channel $log]
    incr running
}

proc Collect {name channel log} {
    global running status
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status($name) [catch {close $channel} message]
    incr running -1
}

# Runs ngspice in batch mode on each deck, at most two at once
proc simulate {names} {
    global running status
    set running 0
    foreach name $names {
        while {$running >= $::parallel} {
            vwait running
        }
        Launch $name
    }
    while {$running > 0} {
        vwait running
    }
    foreach name $names {
        set channel [open $name.log]
        set log [read $channel]
        close $channel
        if {$status($name)} {
            fail "ngspice stopped with an error on $name.sp, see $name.log"
        }
        if {[regexp -line -nocase {^.*(\merror\M|aborted|too small).*$} $log line]} {
            fail "$name.sp: $line"
        }
    }
}

# Small wrdata tables from .ac and .noise, which may hold one row, or the
# first rows of a longer one
proc table {path {count -1}} {
    if {[catch {open $path} channel]} {
        fail "no table $path"
    }
    set lines {}
    while {($count < 0 || [llength $lines] <= $count) && [gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path has a row of [llength $values] values under [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                fail "$path holds \"$value\" under $name"
            }
            dict lappend table $name $value
        }
    }
    if {[dict size $table] == 0 || [llength [lindex [dict values $table] 0]] == 0} {
        fail "$path holds no rows"
    }
    return $table
}

proc value {path name} {
    set table [table $path 1]
    if {![dict exists $table $name]} {
        fail "$path has no column $name"
    }
    lindex [dict get $table $name] 0
}

# Linear interpolation of a sampled signal
proc sample {times values at} {
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0 || $index >= [llength $times] - 1} {
        fail "time $at s lies outside the saved waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    return [expr {$v0 + ([lindex $values $index+1] - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

cd $folder

# Steady state
# Nets that the fixtures and checks need, saved over the last part of the run
set nets [lsort -unique [concat $tanks vtune {*}[dict values $varactors] \
    {*}[lmap leaf [concat {*}[dict values $pairs] {*}[dict values $feeds]] {dict get $leaf nets}]]]
set nets [lsearch -all -inline -not -exact $nets 0]
set vectors [concat [lmap net $nets {string cat v( $net )}] [list $inductor_current]]

set stop $settle_time
# A differential kick shortens the start from noise
set body "IKICK xdut.tank_n xdut.tank_p pulse(0 1m $kick_start 50p 50p 400p)\n"
append body ".control\nset wr_singlescale\nset wr_vecnames\n"
append body "alter @ven\[pwl\] = \[ 0 $vdd 1 $vdd \]\nsave $vectors\n"
append body "tran $settle_step $stop [expr {$stop - $steady_window - 10e-9}] $settle_step\n"
append body "wrdata steady.dat $vectors\nwrnodev steady.ic\n.endc\n"
macro_deck steady "steady state from the operating point with en high, band code 1, vtune at vdd/2" $body
simulate steady

set data [measure::read_wrdata steady.dat]
set time [measure::column $data time]
set wave [dict create]
foreach net $nets {
    dict set wave $net [measure::column $data v($net)]
}
set difference [lmap p [dict get $wave xdut.tank_p] n [dict get $wave xdut.tank_n] {expr {$p - $n}}]
set end [lindex $time end]
set f0 [measure::frequency $time $difference [expr {$end - $steady_window}] $end]
set period [expr {1.0 / $f0}]
set omega [expr {2 * $pi * $f0}]
set rises [measure::crossings {*}[measure::window $time $difference [expr {$end - $steady_window}] $end] 0 rise]
set cycles [measure::cycle_stats $time $difference $rises]
set peaks [lmap cycle $cycles {dict get $cycle max}]
set amplitude [expr {[tcl::mathop::+ {*}$peaks] / [llength $peaks]}]
set spread [expr {([tcl::mathfunc::max {*}$peaks] - [tcl::mathfunc::min {*}$peaks]) / $amplitude}]
if {$spread > $steady_limit} {
    fail [format "the envelope still moves by %.2f%% over the last %g ns of %g ns" \
        [expr {100 * $spread}] [expr {$steady_window * 1e9}] [expr {$stop * 1e9}]]
}

# Means over whole cycles
set whole [list [lindex $rises 0] [lindex $rises end]]
set means [dict create]
foreach net $nets {
    dict set means $net [dict get [lindex [measure::cycle_stats $time [dict get $wave $net] $whole] 0] mean]
}
# The tank has no other DC path, so the inductor carries MP's mean current
set saved_current [measure::column $data $inductor_current]
set core_current [dict get [lindex [measure::cycle_stats $time $saved_current $whole] 0] mean]

# Terminal voltages at each phase of the last whole cycle
set phase_start [lindex $rises end-1]
set phase_volts {}
for {set k 0} {$k < $phases} {incr k} {
    set at [expr {$phase_start + $k * $period / $phases}]
    set volts [dict create 0 0.0]
    foreach net $nets {
        dict set volts $net [sample $time [dict get $wave $net] $at]
    }
    lappend phase_volts $volts
}

# Restored state
# PSP's internal nodes make uic start every gate from 0 V, so the restored
# runs solve an operating point with every node pinned by .ic instead. The
# inductor is then a short, so a copy of it carries a source that holds its
# saved voltage at the operating point and falls to zero in the first 10 fs.
# The inductor's inner nodes stay free, which leaves its current to its own
# series resistance as in the saved state.
set channel [open steady.ic]
set text [read $channel]
close $channel
if {![regexp {Recorded at simulation time: (\S+)} $text -> recorded] || abs($recorded - $end) > 1e-15} {
    fail "steady.ic was not written at the end of the run"
}
set driven {}
foreach element [dict get $design top] {
    if {[string match v* [dict get $element name]] && [lindex [dict get $element nets] 1] eq "0"} {
        lappend driven [lindex [dict get $element nets] 0]
    }
}
set state [dict create]
foreach {-> net volts} [regexp -all -inline -line {^\.ic v\((\S+)\) = (\S+)$} $text] {
    dict set state $net $volts
}
set inductor_instance [join [lrange [split $inductor_path .] 0 end-1] .]
set inductor [dict get $design subckts inductor]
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
proc pins {{overrides {}}} {
    global state driven inductor_instance
    set text ""
    dict for {net volts} [dict merge $state $overrides] {
        if {$net ni $driven && ![string match $inductor_instance.* $net]} {
            append text ".ic v($net) = $volts\n"
        }
    }
    return $text
}
set delay [expr {$end - [lindex $rises end]}]

# Waveforms are kept from the time "from" on
proc restored_deck {name title elements control vectors step length from {overrides {}} {written {}}} {
    global copy vdd inductor_current
    set body "[pins $overrides]$elements.control\nset wr_singlescale\nset wr_vecnames\n"
    append body "alter @ven\[pwl\] = \[ 0 $vdd 1 $vdd \]\n$control"
    append body "save $vectors $inductor_current\n"
    append body "tran $step $length $from $step\n"
    if {$written eq ""} {
        append body "wrdata $name.dat $vectors $inductor_current\n.endc\n"
    } else {
        dict for {vector expression} $written {
            append body "let $vector = $expression\n"
        }
        append body "wrdata $name.dat [dict keys $written]\n.endc\n"
    }
    macro_deck $name $title $body $copy
}

proc noise_check {name} {
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    if {![string match "*Using SPARSE*" $log] || [string match "*KLU*" $log]} {
        fail "$name.sp did not run on the Sparse solver, and KLU breaks .noise"
    }
}

# Tank admittance and inductance
# The pair is held off through its bias nets, so the admittance is the
# loaded tank's own. Its real part counts every passive loss, and a passive
# network's Norton noise is 4kT times that conductance, so the thermal noise
# of the inductor, the rppd biases and the switches is all in 4kT/Rp.
set body ""
dict for {gate type} $gates {
    set bias [dict get $biases $gate]
    append body "VOFF_$type $bias 0 dc [expr {$type eq "n" ? 0 : $vdd}]\n"
}
foreach tank $tanks side {p n} {
    append body "RHOLD_$side $tank hold_$side 10meg noisy=0\nVHOLD_$side hold_$side 0 dc [dict get $means $tank]\n"
}
append body "IADMIT xdut.tank_n xdut.tank_p dc 0 ac 1\nXLTEST ltest 0 inductor\nILTEST 0 ltest dc 0 ac 1\n"
append body ".control\nset wr_singlescale\nset wr_vecnames\nac lin 1 $f0 $f0\n"
append body "let z_re = real(v(xdut.tank_p) - v(xdut.tank_n))\nlet z_im = imag(v(xdut.tank_p) - v(xdut.tank_n))\n"
append body "let l_re = real(v(ltest))\nlet l_im = imag(v(ltest))\nwrdata passive.dat z_re z_im l_re l_im\n.endc\n"
macro_deck passive "tank admittance with the pair held off" $body
simulate passive

set z_re [value passive.dat z_re]
set z_im [value passive.dat z_im]
set conductance [expr {$z_re / ($z_re ** 2 + $z_im ** 2)}]
if {$conductance <= 0} {
    fail "the tank with the pair off shows no loss at $f0 Hz"
}
set rp [expr {1.0 / $conductance}]
set inductance [expr {[value passive.dat l_im] / $omega}]
set c_diff [expr {1.0 / ($omega ** 2 * $inductance)}]
# Loaded Q from the admittance with the pair off, Rp over omega L
set q_loaded [expr {$rp / ($omega * $inductance)}]

# The ISF and the noise densities share one convention: a floating current
# into tank_p and out of tank_n, against the differential capacitance and
# the differential amplitude.
set qmax [expr {$c_diff * $amplitude}]
set charge [expr {$charge_fraction * $qmax}]

# Bias at the cycle means
# With vgn, vgp and both tank nodes held at their means, the .noise summary
# gives each device's share of the current noise into each bias source, and
# the open nets show the noise of vtune and the varactor gates. The gate
# nets' impedance at f0 comes from the same operating point.
set body ""
dict for {gate type} $gates {
    set bias [dict get $biases $gate]
    append body "VFORCE_$type $bias 0 dc [dict get $means $bias]\nHSENSE_$type sense_$type 0 VFORCE_$type 1\n"
    append body "IGATE_$type 0 $gate dc 0 ac 1\n"
}
foreach tank $tanks side {p n} {
    append body "VFORCE_t$side $tank 0 dc [dict get $means $tank]\n"
}
append body "VNOISE noise_in 0 dc 0 ac 1\nRNOISE noise_in 0 1k noisy=0\n"
append body ".control\nset wr_singlescale\nset wr_vecnames\n"
# Each varactor gate has its own feed, so each is read on its own
set outputs [dict create iref_n v(sense_n) iref_p v(sense_p) vtune v(vtune)]
dict for {side gate_nets} $varactors {
    set index 0
    foreach net $gate_nets {
        dict set outputs varactor_${side}_$index v($net)
        incr index
    }
}
dict for {source output} $outputs {
    append body "noise $output vnoise lin 1 $offset $offset 1\nwrdata bias_$source.dat onoise_spectrum\n"
    if {[string match iref_* $source]} {
        append body "print all > bias_$source.txt\n"
    }
}
append body "ac lin 1 $f0 $f0\n"
foreach type {n p} {
    set gate [dict get $gate_of $type]
    append body "let gate_${type}_re = real(v($gate))\nlet gate_${type}_im = imag(v($gate))\n"
}
append body "wrdata bias_gates.dat gate_n_re gate_n_im gate_p_re gate_p_im\n.endc\n"
macro_deck bias "noise of the bias, vtune and varactor gates at the cycle means" $body

# Devices at each phase
# Each device sits alone between DC sources at the voltages of its nets at
# that phase. Its current noise is read through a 1 ohm CCVS on one source,
# at 1 MHz and at f0, and the ratio of output to input noise is its gm.
set text "* Huskel phase noise: device noise at each phase\n.include \"$header\"\n"
set control ".control\nset wr_singlescale\nset wr_vecnames\n"
set fixtures {}
set index 0
foreach group [concat [dict values $pairs] [dict values $feeds]] {
    set first [lindex $group 0]
    set terminal_nets [dict get $first nets]
    set kind [expr {[dict get $first model] eq "rppd" ? "feed" : "pair"}]
    if {$kind eq "pair"} {
        set terminals {d g s b}
        set input g
        set sensed [expr {[lindex $terminal_nets 0] in $tanks ? "d" : "s"}]
    } else {
        set terminals {a b n}
        set input b
        set sensed a
    }
    for {set k 0} {$k < $phases} {incr k} {
        set label ${kind}${index}_$k
        foreach terminal $terminals net $terminal_nets {
            set volts [dict get [lindex $phase_volts $k] $net]
            append text "v${label}_$terminal ${label}_$terminal 0 dc $volts[expr {$terminal eq $input ? " ac 1" : ""}]\n"
        }
        set member 0
        foreach leaf $group {
            append text "x${label}_$member [lmap terminal $terminals {string cat $label _ $terminal}] [dict get $leaf model] [dict get $leaf params]\n"
            incr member
        }
        append text "h$label sense_$label 0 v${label}_$sensed 1\n"
        append control "noise v(sense_$label) v${label}_$input lin 2 $offset $f0\nsetplot previous\n"
        append control "wrdata device_$label.dat onoise_spectrum inoise_spectrum\n"
    }
    lappend fixtures [dict create kind $kind index $index nets $terminal_nets group $group]
    incr index
}

# rppd must be noisy in .noise, so each gate-bias resistor is also checked
# against 4kT/R with 0.1 V across it.
foreach fixture $fixtures {
    if {[dict get $fixture kind] ne "feed"} {
        continue
    }
    set label check[dict get $fixture index]
    lassign [dict get $fixture nets] first second bulk
    set middle [dict get $means $first]
    append text "v${label}_a ${label}_a 0 dc [expr {$middle + 0.05}]\nv${label}_b ${label}_b 0 dc [expr {$middle - 0.05}] ac 1\n"
    append text "v${label}_n ${label}_n 0 dc [dict get [lindex $phase_volts 0] $bulk]\n"
    set leaf [lindex [dict get $fixture group] 0]
    append text "x$label ${label}_a ${label}_b ${label}_n rppd [dict get $leaf params]\nh$label sense_$label 0 v${label}_a 1\n"
    append control "op\nlet ${label}_ohm = 0.1 / abs(i(v${label}_a))\nprint ${label}_ohm\n"
    append control "noise v(sense_$label) v${label}_b lin 1 $f0 $f0\nwrdata device_$label.dat onoise_spectrum\n"
}
write_text devices.sp "$text$control.endc\n.end\n"

# Injections
# Every run carries all the injection sources, at zero charge but for its
# own phase, so that the reference and each injection share breakpoints.
# The restored state takes its first cycle to settle onto the finer step,
# and that settling is the same in the reference as in every injection.
set step [expr {$period / $step_divider}]
set first_injection [expr {$lead_cycles * $period - $delay}]
set read_start [expr {$first_injection + (1 + $delay_cycles) * $period}]
set read_stop [expr {$read_start + $read_cycles * $period}]
set pulse [expr {$charge / ($pulse_flat + $pulse_edge)}]
set injections {}
set runs reference
for {set k 0} {$k < $phases} {incr k} {
    lappend runs $k
}
foreach k $runs {
    set elements ""
    for {set j 0} {$j < $phases} {incr j} {
        set start [expr {$first_injection + $j * $period / $phases - $pulse_edge - $pulse_flat / 2}]
        set height [expr {$j eq $k ? $pulse : 0}]
        append elements "IINJ$j xdut.tank_n xdut.tank_p pulse(0 $height $start $pulse_edge $pulse_edge $pulse_flat)\n"
    }
    set name [expr {$k eq "reference" ? "inject_reference" : [format inject_%02d $k]}]
    restored_deck $name "injection at phase $k of $phases" $elements "" \
        "v(xdut.tank_p) v(xdut.tank_n)" $step [expr {$read_stop + $period / 4}] 0
    lappend injections $name
}

# Gate slopes
# The varactor gates are stepped both ways from the restored state, every
# gate of one side together, through their .ic and those of their holds.
# One-sided gate steps misread the gate slopes by over 1% at ss_cold (design
# notes, phase-noise bench for two cores).
set fm_vectors [join [lmap net [concat xdut.tank_p xdut.tank_n {*}[dict values $varactors]] {
    string cat v( $net )
}]]
set gate_runs {}
foreach side {p n} {
    foreach sign {1 -1} {
        set name gate_${side}_[expr {$sign > 0 ? "up" : "down"}]
        set overrides {}
        foreach gate [dict get $varactors $side] {
            foreach net [concat $gate [expr {[dict exists $holds $gate] ? [dict get $holds $gate] : {}}]] {
                dict set overrides $net [expr {[dict get $state $net] + $sign * $voltage_step}]
            }
        }
        lassign $gate_window from length
        restored_deck $name "varactor gates of side $side stepped [expr {$sign > 0 ? "up" : "down"}]" \
            $fixed_step $quiet $fm_vectors $gate_step $length [expr {$from - 1e-9}] $overrides
        lappend gate_runs $name
    }
}

# Bias currents at the offset
# IREF,N feeds vgn and IREF,P sinks from vgp
set currents {iref_n iref_p}
set sine_runs {}
# The run goes 1 ns past the fit window, because wrdata rounds the last time
set sine_stop [expr {$sine_settle + 1.0 / $offset}]
foreach source $currents {
    set bias [dict get $biases [dict get $gate_of [string index $source end]]]
    set nodes [expr {$source eq "iref_n" ? "0 $bias" : "$bias 0"}]
    restored_deck sine_$source "$source modulated at $offset Hz" \
        "${fixed_step}ISINE $nodes dc 0 sin(0 $sine_amplitude $offset 0 0 0)\n" $quiet \
        "v(xdut.tank_p) v(xdut.tank_n)" $sine_step [expr {$sine_stop + 1e-9}] [expr {$sine_settle - 1e-9}] {} \
        {difference {v(xdut.tank_p) - v(xdut.tank_n)}}
    lappend sine_runs sine_$source
}

# Tuning sweep
set tune_runs {}
set tune_voltages {}
for {set k 0} {$k < $tune_points} {incr k} {
    set voltage [expr {0.1 + $k * ($vdd - 0.2) / ($tune_points - 1)}]
    lappend tune_voltages $voltage
    lassign $tune_window from length
    restored_deck tune_$k "vtune at $voltage V" $fixed_step "${quiet}alter @vtune\[dc\] = $voltage\n" \
        $fm_vectors $tune_step $length [expr {$from - 1e-9}]
    lappend tune_runs tune_$k
}

simulate [concat bias devices $injections $gate_runs $sine_runs $tune_runs]
noise_check bias
noise_check devices

# The reference and injection runs start where the steady state ended. They
# keep their waveforms from t = 0; the FM and tuning runs, which keep theirs
# from later on, restore the same state through the same inductor copy.
set current_scale [tcl::mathfunc::max {*}[lmap value $saved_current {expr {abs($value)}}]]
foreach name $injections {
    set start [value $name.dat $inductor_current]
    if {abs($start - [lindex $saved_current end]) > 1e-3 * $current_scale} {
        fail "$name starts with $start A in the inductor, not the saved [lindex $saved_current end] A"
    }
}

# ISF
proc difference {path} {
    set data [measure::read_wrdata $path]
    list [measure::column $data time] [lmap p [measure::column $data v(xdut.tank_p)] \
        n [measure::column $data v(xdut.tank_n)] {expr {$p - $n}}]
}
lassign [difference inject_reference.dat] t_reference v_reference
set shifts {}
foreach name [lrange $injections 1 end] {
    lappend shifts [measure::phase_shift $t_reference $v_reference {*}[difference $name.dat] $read_start $read_stop]
}
set gammas [measure::isf $shifts $charge $qmax]

# Device noise, referred to the floating tank current
# A noise current between nets x and y adds (w(y) - w(x))/2 of itself to the
# floating current, with w = 1 on tank_p, -1 on tank_n and 0 elsewhere, so a
# device from one tank node to a rail counts a quarter of its density.
proc weight {net} {
    expr {$net eq "xdut.tank_p" ? 1 : $net eq "xdut.tank_n" ? -1 : 0}
}

proc spectrum {path} {
    set data [table $path]
    if {![dict exists $data onoise_spectrum]} {
        fail "$path has no onoise_spectrum"
    }
    list [dict get $data onoise_spectrum] \
        [expr {[dict exists $data inoise_spectrum] ? [dict get $data inoise_spectrum] : {}}]
}

set impedance [dict create]
foreach type {n p} {
    set re [value bias_gates.dat gate_${type}_re]
    set im [value bias_gates.dat gate_${type}_im]
    dict set impedance $type [expr {hypot($re, $im)}]
}

set tank_density [expr {4 * $boltzmann * $kelvin * $conductance}]
set densities [lrepeat $phases $tank_density]
set flickers [lrepeat $phases 0.0]
set transconductance [dict create]
foreach fixture $fixtures {
    if {[dict get $fixture kind] ne "pair"} {
        continue
    }
    lassign [dict get $fixture nets] drain gate source
    set factor [expr {(([weight $source] - [weight $drain]) / 2.0) ** 2}]
    dict set referral $gate $factor
    for {set k 0} {$k < $phases} {incr k} {
        lassign [spectrum device_pair[dict get $fixture index]_$k.dat] output input
        lassign $output low high
        set white [expr {$high ** 2}]
        lset densities $k [expr {[lindex $densities $k] + $factor * $white}]
        lset flickers $k [expr {[lindex $flickers $k] + $factor * max($low ** 2 - $white, 0)}]
        set gm [expr {$low / [lindex $input 0]}]
        if {[dict exists $transconductance $gate $k]} {
            set gm [expr {$gm + [dict get $transconductance $gate $k]}]
        }
        dict set transconductance $gate $k $gm
    }
}

# A gate-bias resistor's current into its gate net meets the gate node's
# impedance at f0, and the pair device turns the voltage into drain noise.
# Its passive path into the tank is already in 4kT/Rp.
foreach fixture $fixtures {
    if {[dict get $fixture kind] ne "feed"} {
        continue
    }
    lassign [dict get $fixture nets] gate other
    if {![dict exists $gates $gate]} {
        set gate $other
    }
    set gain [expr {[dict get $impedance [dict get $gates $gate]] ** 2 * [dict get $referral $gate]}]
    for {set k 0} {$k < $phases} {incr k} {
        lassign [spectrum device_feed[dict get $fixture index]_$k.dat] output
        set white [expr {[lindex $output 1] ** 2}]
        lset densities $k [expr {[lindex $densities $k] + [dict get $transconductance $gate $k] ** 2 * $gain * $white}]
    }

    set label check[dict get $fixture index]
    set channel [open devices.log]
    set log [read $channel]
    close $channel
    if {![regexp -line "^${label}_ohm = (\\S+)$" $log -> ohms]} {
        fail "devices.log holds no resistance for $label"
    }
    set ratio [expr {[lindex [lindex [spectrum device_$label.dat] 0] 0] ** 2 * $ohms / (4 * $boltzmann * $kelvin)}]
    if {$ratio < 0.8 || $ratio > 2.0} {
        fail [format "rppd noise in .noise is %.2f times 4kT/R, so its noise is not modelled" $ratio]
    }
}

# Flicker is taken as stationary at its mean over the phases
set flicker [expr {[tcl::mathop::+ {*}$flickers] / $phases}]

# FM terms
proc fm_reading {name window} {
    global varactors
    lassign $window fm_settle fm_stop
    set data [measure::read_wrdata $name.dat]
    set time [measure::column $data time]
    set difference [lmap p [measure::column $data v(xdut.tank_p)] \
        n [measure::column $data v(xdut.tank_n)] {expr {$p - $n}}]
    set reading [dict create frequency [measure::frequency $time $difference $fm_settle $fm_stop]]
    set rises [measure::crossings {*}[measure::window $time $difference $fm_settle $fm_stop] 0 rise]
    set whole [list [lindex $rises 0] [lindex $rises end]]
    # a side's gates are read as their average
    foreach side {p n} {
        set sum 0.0
        foreach net [dict get $varactors $side] {
            set sum [expr {$sum + [dict get [lindex [measure::cycle_stats $time [measure::column $data v($net)] $whole] 0] mean]}]
        }
        dict set reading $side [expr {$sum / [llength [dict get $varactors $side]]}]
    }
    return $reading
}

set runs {}
foreach side {p n} {
    set from [fm_reading gate_${side}_down $gate_window]
    set to [fm_reading gate_${side}_up $gate_window]
    lappend runs [lmap key {frequency p n} {expr {[dict get $to $key] - [dict get $from $key]}}]
}
set gate_slopes [measure::gate_slopes $runs]
set slopes [dict create varactor_p [lindex $gate_slopes 0] varactor_n [lindex $gate_slopes 1]]

# Slopes at the offset, with the gates' own movement in them
set sine_phases [dict create]
foreach source $currents {
    set data [measure::read_wrdata sine_$source.dat]
    lassign [measure::fm_response [measure::column $data time] [measure::column $data difference] \
        $offset 0 $sine_settle $sine_stop] in_phase quadrature
    dict set slopes $source [expr {hypot($in_phase, $quadrature) / $sine_amplitude}]
    dict set sine_phases $source [expr {atan2($quadrature, $in_phase) * 180 / $pi}]
}

# Every varactor terminal but the gate sits on vtune, so with the gates held
# vtune moves the frequency by minus the sum of the gate slopes. The stepped
# vtune runs that this replaces read from 2.7% less to 0.8% more (design
# notes, phase-noise bench for two cores).
dict set slopes vtune [expr {-([lindex $gate_slopes 0] + [lindex $gate_slopes 1])}]

# The bias currents count the bias devices alone, each device's share
# being its own entry in the .noise summary.
proc chain_density {file} {
    global chain
    set channel [open $file]
    set text [read $channel]
    close $channel
    set parts [dict create]
    foreach {-> name density} [regexp -all -inline -line {^onoise_(\S+) = (\S+)$} $text] {
        dict set parts $name $density
    }
    set sum 0.0
    foreach path $chain {
        set names [lsort -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} \
            [lsearch -all -inline -glob [dict keys $parts] "n.$path.*"]]
        if {[llength $names] == 0} {
            fail "$path has no entry in the .noise summary $file"
        }
        set sum [expr {$sum + [dict get $parts [lindex $names 0]] ** 2}]
    }
    return $sum
}

set sources [dict create]
foreach source {iref_n iref_p vtune varactor_p varactor_n} {
    if {[string match iref_* $source]} {
        dict set sources $source [chain_density bias_$source.txt]
    } elseif {$source eq "vtune"} {
        dict set sources $source [expr {[lindex [lindex [spectrum bias_$source.dat] 0] 0] ** 2}]
    } else {
        # A side's gates move the frequency with slopes of one sign, whose sum
        # the stepped run gives. The sum of their squares is no larger than
        # the square of that sum, so the side's term is bounded by its
        # noisiest gate taken with the whole side's slope.
        set side [string index $source end]
        set worst 0.0
        for {set index 0} {$index < [llength [dict get $varactors $side]]} {incr index} {
            set density [expr {[lindex [lindex [spectrum bias_${source}_$index.dat] 0] 0] ** 2}]
            set worst [expr {max($worst, $density)}]
        }
        dict set sources $source $worst
    }
}
set centre_density [measure::fm_density $slopes $sources]

# The varactors set the tuning slope and both gate slopes alike, so all three
# scale with the tuning curve's steepest segment over its centre chord.
set tune_frequencies [lmap name $tune_runs {dict get [fm_reading $name $tune_window] frequency}]
set tuning_ratio [measure::steepest_ratio $tune_voltages $tune_frequencies [expr {$vdd / 2}]]
foreach source {vtune varactor_p varactor_n} {
    dict set slopes $source [expr {$tuning_ratio * [dict get $slopes $source]}]
}
set push_density [measure::fm_density $slopes $sources]
set zeros [lrepeat $phases 0.0]

# Figures
set core_power [expr {$vdd * $core_current}]
set signal_power [expr {$amplitude ** 2 / (2 * $rp)}]
set total [measure::phase_noise $gammas $densities $qmax $offset $flicker $push_density]
measure::report l_1mhz_dbc $total
measure::report l_centre_dbc [measure::phase_noise $gammas $densities $qmax $offset $flicker $centre_density]
measure::report fom_dbc [measure::fom $total $f0 [expr {$core_power * 1e3}]]
measure::report f0_ghz [expr {$f0 / 1e9}]
measure::report offset_hz $offset
measure::report gamma_rms [measure::gamma_rms $gammas]
measure::report gamma_dc [measure::gamma_dc $gammas]
measure::report white_dbc [measure::phase_noise $gammas $densities $qmax $offset]
measure::report leeson_dbc [measure::leeson $noise_factor [expr {$kelvin - 273.15}] $signal_power $q_loaded $f0 $offset]
measure::report push_dbc [measure::phase_noise $gammas $zeros $qmax $offset 0 $push_density]
dict for {source density} $sources {
    set term [measure::fm_density [dict create $source [dict get $slopes $source]] [dict create $source $density]]
    measure::report push_${source}_dbc [measure::phase_noise $gammas $zeros $qmax $offset 0 $term]
}
# Bias slopes at the offset: magnitude, and the phase of the frequency
# against the current
foreach source $currents {
    measure::report slope_${source}_offset_khz_per_ua [expr {[dict get $slopes $source] * 1e-9}]
    measure::report phase_${source}_offset_deg [dict get $sine_phases $source]
}
# vtune and varactor slopes at the steepest point of the tuning curve
foreach source {vtune varactor_p varactor_n} {
    measure::report slope_${source}_mhz_per_v [expr {[dict get $slopes $source] * 1e-6}]
}
measure::report tuning_ratio $tuning_ratio
# Tuning points by index, from 0.1 V (0) to vdd - 0.1 V (6)
set index 0
foreach frequency $tune_frequencies {
    measure::report tune_${index}_ghz [expr {$frequency / 1e9}]
    incr index
}
measure::report core_ma [expr {$core_current * 1e3}]
measure::report amplitude_mv [expr {$amplitude * 1e3}]
measure::report q_loaded $q_loaded

# CPU time of this command and its simulations
set channel [open /proc/self/stat]
set stat [read $channel]
close $channel
set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
set ticks [tcl::mathop::+ {*}[lrange $fields 11 14]]
puts stderr [format "phase_noise: %.1f CPU minutes at %s" [expr {$ticks / double([exec getconf CLK_TCK]) / 60}] [setting CORNER]]
