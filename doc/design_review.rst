Huskel design review
====================

The plan was reviewed before any design work by reviewers who had no part in it,
working from the requirements and the plan alone. Each finding below was shown
with a failing case, the plan was fixed, and the table names the test or run
that now covers it. A second reading of the plan found cases 9 to 11. The
review of the first transistor-level cut found cases 12 to 22, and the plan
that answers them (design notes, "Revision 2 plan") was read by one more
reviewer with no part in it, from the specification and that plan alone,
who found cases 23 to 31 by hand calculation and small decks of their
own. The plan for class C, the divider and the band-select logic (design
notes, "Class C in fact") was read by one more reviewer from the
specification and that plan alone, who found cases 34 to 41. A reading of
the phase-noise bench against a sine run at 1 MHz found case 42. Figures
quoted here name their run in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - 0.30 V per node is not class C at 1.0 mA: the first harmonic is at
       least pi/2 times the DC current, so the swing is 0.35 to 0.40 V and
       the devices sat in triode at ss_cold.
     - serious
     - Swing window restated as vdd - 2A >= Vov,pk(MN) + Vov,pk(MP). The
       schematic holds 0.31 V and 0.34 V per node at 1.0 mA at tt (design
       notes, triode margin).
     - startup at every corner prints core_ma, amplitude_p_v, amplitude_n_v
       and the smallest Vds - Vdsat of MN and MP (triode_margin_mv), which the
       project's own row triode_margin gates at every corner.
   * - 2
     - The argument against squegging was backwards: at a fixed bias the
       class-C transconductance rises with amplitude, so the envelope outruns
       a slow bias loop.
     - serious
     - Rb of 1.5 kohm and a gate coupling ratio near 0.6: a first cut with
       k near 0.75 squegged with a 100 ns period, and the smaller coupling
       cap fixed it. Cn and Cp are 0.5 pF, not 1 pF, because the envelope
       rang at ss_cold with 1 pF.
     - disturb at every corner (squegs and envelope overshoot after a
       common-mode step and a 10% iref step); no_squegging on startup.
   * - 3
     - Mismatch between the two bias loops moves the floating tank common
       mode out of the window.
     - serious
     - Common-mode loop in bias_p: rppd sense of the tank midpoint, a
       degenerated five-transistor OTA against an rppd vdd/2, integrating on
       3 pF and steering 0 to about 60 uA into vgp through a PMOS.
     - balance_mismatch (16 samples at tt and ss_cold) and cm_loop_stability
       on disturb. A planted fault on the loop (its OTA inputs swapped) is not
       built yet; the one planted fault so far is in the band bank.
   * - 4
     - The Leeson estimate missed the factor 2 of 2FkT/Ps and the noise of
       the reference mirrors.
     - serious
     - Leeson redone; the estimate adds pushing and FM terms. The first
       estimate showed the reference mirror's noise was the largest term, and
       the IREF,N mirror is now degenerated and filtered (design notes).
     - phase_noise prints leeson_dbc and push_dbc beside l_1mhz_dbc at every
       corner.
   * - 5
     - ISF phase shifts smaller than the integrator's own phase error, and
       injections spilling into each other.
     - serious
     - One run per phase from a saved steady state, a zero-charge reference
       run, step capped at T/1000, phase read 20 cycles later.
     - tests/measure_noise.test (synthetic waveforms of known Gamma); the
       T/500 run outside CI, recorded in the design notes.
   * - 6
     - Varactor swing counted before its series coupling cap, leaving a
       possible hole in the band at wcs.
     - serious
     - Varactor swing counted at the node; 240 um x 0.35 um behind 2.4 pF.
     - band at every corner prints each code's edges and min_overlap_mhz.
   * - 7
     - The start-up kick died before the core had gain, so amp90 timed
       rounding error.
     - serious
     - Every transient bench drives tank_p with a seeded trrandom current at
       the tank's thermal level from t = 0.
     - startup at tt with 1, 10 and 100 times that level, by hand, recorded
       in the design notes.
   * - 8
     - Planted faults and the simulation rate were under-costed.
     - minor
     - Four corners, faults aimed at short rows, rate measured.
     - The CPU and wall time of one whole sign-off run, in the design notes.
   * - 9
     - Nothing lowers the amplitude at 1.08 V, and no row checks for triode.
     - serious
     - Vds - Vdsat of MN and MP is gated at every corner (triode_margin).
       Tracking IREF with the supply is not built: the miss is at 1.32 V,
       not 1.08 V, where the schematic keeps a margin (design notes).
     - startup triode_margin_mv at every corner.
   * - 10
     - Bias noise reaching the frequency through the varactors is left out
       of the estimate.
     - serious
     - The estimate adds independent FM terms for IREF,N, IREF,P, vtune and
       each varactor gate bias, each from its own stepped runs, and scales
       the vtune and varactor terms to the steepest segment of a seven-point
       tuning sweep. The varactor feeds went from 20 kohm to 2.5 kohm.
     - phase_noise prints each FM term, its slope and tuning_ratio.
   * - 11
     - Capacitance-only extraction hides the tank wiring resistance that
       sets the loaded Q.
     - serious
     - Not built yet. The core layout must extract resistance on the tank
       nets, including the bank and varactor branches, or add series
       resistance computed from the drawn routes and vias, and that netlist
       also runs startup. The rule stands in the core layout's entry on the
       pending list.
     - None yet: the layout is on the pending list.
   * - 12
     - Start-up depends on what en did before: en low for 100 ns after
       400 ns of oscillation left the tank at vdd 440 ns after the second
       enable, because the 200 kohm and 1 pF delay that timed the filter
       bypass was not reset by the disable.
     - serious
     - The bypass window is timed by a copy of IREF,N charging a MIM
       timer, which an NMOS empties whenever en is low.
     - sequence at every corner, row reenable_startup (amp90 after the
       second enable, at most 300 ns).
   * - 13
     - Start-up depends on when the reference arrives: iref ramping in
       100 to 300 ns after enable left nothing oscillating 940 ns after
       enable, because the bypass closed before the bias existed.
     - serious
     - The timer is charged from the reference itself, so the window
       cannot close before the bias is there.
     - sequence at every corner, row late_reference_startup (amp90 from
       the end of the reference ramp, at most 300 ns).
   * - 14
     - The bias loops ring without end with ff devices against wcs
       passives at 1.32 V and -20 C, at 108 MHz, which the squeg count
       cannot see.
     - serious
     - A series rppd with Cn and with Cp puts a damping zero below the
       limit cycle, a small MIM straight on each bias node takes the f0
       ripple, and vgn and vgp reach their pins through 20 kohm.
     - startup at every corner, row envelope_ripple (at most 2%); the
       crossing ff_wcs_cold run by make crossings, recorded in the design
       notes.
   * - 15
     - The amplitude does not follow the swing window: 0.29 V per node at
       ss_hot to 0.44 V at ff_cold, MN 12 mV into triode at ff_cold and
       133 mV at the ff and wcs crossing.
     - serious
     - Triode-sensing units beside the pair (an MN unit from gn to tank_n,
       an MP unit from gp to tank_p) pull their bias nodes back as the pair
       nears triode.
     - triode_margin on startup at every corner; the crossings.
   * - 16
     - A replica built from thresholds moves the core current the wrong
       way, because ff at 85 C and 1.08 V needs about 30% less current
       than ss there.
     - serious
     - No threshold replica is used; the sensing units see the pair's own
       gate and drain voltages.
     - As 15, and the crossing ff_hot_low.
   * - 17
     - Triode was judged at one band point, while Rp grows as f squared and
       the swing is largest at code 0 and the top of the tuning range.
     - serious
     - band reads the margin at each of its eight points from bench
       replicas of MN and MP driven by the core's own node voltages.
     - band at every corner, row triode_margin_band (at least 0 mV).
   * - 18
     - Phase noise is set by bias FM: at ss_hot the white part was
       -117.0 dBc/Hz and the FM terms summed to -109.1 dBc/Hz.
     - serious
     - Tuning range cut, PMOS varactor units at staggered gate biases from
       a tap string fed by the reference, 5 Mohm rhigh gate feeds with a
       start-up bypass. The second attempt on the row, which it meets on
       the schematic at every corner (-113.4 dBc/Hz at ss_hot).
     - phase_noise at every corner with each term printed.
   * - 19
     - A bias loop slowed below 1 MHz to filter noise would squeg and miss
       the 400 ns settling rows.
     - serious
     - The adaptive loops stay fast; the damping zero sits near 60 MHz.
     - startup settling rows and envelope_ripple at every corner.
   * - 20
     - CI would run past its budget: 337 CPU minutes measured before the
       sequence, model and extracted runs.
     - serious
     - Shorter simulated times and fewer points where a figure allows,
       each checked once against its long form outside CI.
     - The wall and CPU time of the final CI run on 8 cores and of a run
       pinned to 2 cores, in the design notes.
   * - 21
     - The supply tunes the oscillator (-220 MHz/V at tt), because the
       varactor gates were biased from vdd.
     - minor
     - The varactor gates are biased from a tap string fed by a copy of
       the reference current.
     - disturb prints pushing_mhz_per_v at every corner.
   * - 22
     - The disabled macro draws 47 uA; the 0.5 pF probe on vgn equals Cn;
       tank_n swings 30 mV more than tank_p.
     - minor
     - en switches off the vdd/2 reference and the buffer's input divider;
       20 kohm to each observation pin; the fixed MIM split balances the
       two swings.
     - startup prints disabled_ua, mn_margin_mv and mp_margin_mv.
   * - 23
     - The start-up timer measures charge, not the reference: a reference
       ramp much longer than the window, or a dropout with en high, closes
       or leaves the window closed before the bias is back.
     - serious
     - Not built: the datasheet states the start-up sequence that holds
       (the reference within its ramp time of enable, and no dropout with
       en high).
     - sequence runs the 200 ns ramp at every corner. A slow ramp and a
       dropout are not benched, and the limit is a datasheet condition.
   * - 24
     - Staggered NMOS varactor taps below vdd cannot reach the upper half
       of the tuning range.
     - serious
     - PMOS varactor units, whose transitions sit near their tap plus
       about 0.4 V, so taps of 0.06 to 0.48 V spread them over the range.
     - band and the phase-noise tuning sweep at every corner.
   * - 25
     - Gate leakage into a Mohm feed, doubled by the swing, shifts the gate
       bias slowly and adds shot noise.
     - serious
     - PMOS units leak least in their transition, where their tuning gain
       is: 3.6 nA at ff, 85 C with the unit in transition, against 14 nA
       fully on. The estimate counts the noisiest gate of each side.
     - Hand runs of one unit at ff and 85 C in the design notes;
       phase_noise at every corner.
   * - 26
     - A triode-sensing unit that switches on at the triode edge cannot
       hold a positive margin unless its current is tiny.
     - serious
     - The units are longer than the pair's fingers (0.35 um NMOS, 0.25 um
       PMOS), whose threshold falls with length, so they wake before the pair
       reaches triode.
     - triode_margin and triode_margin_band at every corner; the crossings.
   * - 27
     - The CI run time had no per-bench budget.
     - serious
     - Per-bench cuts, each checked against its long form (design notes,
       run time).
     - The 8-core CI run and the 2-core run, both recorded.
   * - 28
     - The varactor gates settle slowly through a weak transmission gate at
       ss, 1.08 V and -20 C.
     - minor
     - NMOS bypass switches with 20 kohm in series, from a tap string
       carrying half of IREF,N.
     - sequence and band at every corner.
   * - 29
     - The 20 kohm and 0.5 pF on the observation pins still load the bias
       node near the 108 MHz limit cycle.
     - minor
     - Kept at 20 kohm; the ripple row holds at every corner with the
       bench's probe.
     - envelope_ripple at every corner.
   * - 30
     - A supply step read within a few hundred ns misses the slow pushing
       through the Mohm feeds.
     - minor
     - The disturb figure is stated as the fast pushing; the taps follow
       the reference, so the slow part is the tap string's output
       resistance alone.
     - disturb pushing_mhz_per_v at every corner.
   * - 31
     - Tap tolerance (rppd within 10%) is missing from the range budget.
     - minor
     - The taps are rppd like the rest of the bias, so they track the
       passive corner; band runs at wcs and bcs.
     - band at every corner.
   * - 32
     - On the extracted core with the tank-route loss, code 3 at ss_hot
       barely oscillates, and the band bench finds no value there.
     - major
     - Bank switches doubled to 4 um fingers and the coupling ratio raised
       about 10%, with the fixed MIMs re-centred and the core redrawn: the
       net conductance at code 3 and ss_hot went from +0.05 to -0.42 mS
       (design notes, start-up gain of the lowest band).
     - band and the start_gain deck at ss_hot on the redrawn extracted core;
       band at every corner in CI.
   * - 33
     - At the ff_hot_low crossing the band's largest-swing point leaves MN
       or MP 11 mV into triode, and 32.6 mV after the coupling ratio was
       raised for case 32.
     - minor
     - Not fixed yet; listed on the pending list.
     - band at ff_hot_low through benches/crossings.toml, outside CI.
   * - 34
     - A width estimate that treats the device as off below threshold
       ignores the subthreshold tail: 2.4 times the width at 0.16 V of gate
       swing gives about 195 degrees of conduction and 140 to 155 mV of
       adaptive action at ss_hot, not 170 to 200 mV.
     - serious
     - Sized from the kit's device curves at each corner, combining width
       (8 um fingers, twice the width) with gate swing (k of 0.60 to 0.65),
       with IREF,N raised to 12/6 of iref for ss_cold. The pair now sits
       below threshold at every corner, and adaptive_action still misses at
       ss_cold (design notes, "Class C in fact").
     - startup at every corner prints conduction_deg, both current angles
       and both gate biases against threshold; the project's row class_c
       and adaptive_action.
   * - 35
     - Picking the band code nearest the channel at vdd/2 can choose a code
       that cannot reach it, because f(vdd/2) sits 21 to 28 MHz above the
       middle of each code's range at ss_cold.
     - serious
     - The band-select logic counts each code at both ends of the tuning
       range and keeps the largest margin. The overlaps on the extracted
       core are smaller than planned (8.9 MHz inside the ISM band at
       ss_hot), so the datasheet asks for a 4 us window, which keeps at
       least 2.95 MHz.
     - band_select_failures: the testbench around the model with each
       corner's parameter file, a target in the middle of every overlap,
       three ISM channels and one 2 MHz inside an overlap's end over 2 and
       4 us, each checking the kept code's true margin against 2.75 MHz
       and the best code's. The planted fault band_select_falling_assumed
       (each code's range taken as if the frequency always fell) is caught
       by it.
   * - 36
     - The second divide-by-two loads one quadrature phase by 10 to 15 fF,
       4 to 9 degrees against a 2-degree row.
     - serious
     - An identical dummy of its clock input on the other phase: a copy of
       the f0/4 divide-by-two clocked from Q, its outputs unused.
     - divider_quadrature at tt (I against Q at 2.15, 2.48 and 2.75 GHz,
       into the mixer-switch fixture) and divider_quadrature_mismatch over
       16 fixed-seed mismatch samples.
   * - 37
     - A tail-less CML latch driven straight from the buffer does not switch
       at ff_cold.
     - serious
     - The latches keep their tails, 200 uA mirrored from nref.
     - divider_swing at every corner (I and Q into the mixer-switch fixture
       at 2.48 GHz) and divider_division at 2.15 to 2.75 GHz.
   * - 38
     - The CI budget was set against a quiet machine only, and the run took
       211 CPU minutes beside other runs.
     - serious
     - 150 CPU minutes on a quiet machine, a CPU estimate for each new
       bench, and the band codes stepped within one transient for each
       tuning end (compared once with the 120 ns and 320 ns forms in the
       design notes; the class-C pair's slower bias loops spend the time
       saved on longer settles).
     - The CI run's wall and CPU time, recorded in the design notes: 67.5
       minutes and 133 CPU minutes pinned to two cores on a quiet machine
       (CI run of commit 2854a44), 73.2 minutes and 144.7 CPU minutes
       with the divider's benches (CI run of commit 98f903e), and 73.5
       minutes and 143.1 CPU minutes with the band-select logic's
       testbench, reset test, flow and fault (CI run of commit 7c545c3).
   * - 39
     - Scaling the coupling caps and the gates moves the series load on
       tank_p and tank_n by different amounts, so the fixed MIMs must give
       back more, and unequally.
     - minor
     - The fixed MIM units went from 15.15 and 15.1 um to 14.3 and 13.5 um,
       and the drawn tank stays inside its row's window at every corner.
     - tank_resonance on the drawn core, clock_centre, band_low and
       band_high at every corner.
   * - 40
     - Scaling Cc at a fixed Rb slows the gate feeds to 2.2 and 4.5 ns.
     - minor
     - Rb set again, to 610 and 700 ohm: at 1.0 and 1.16 kohm the amplitude
       loop rang at about 165 MHz on the extracted core.
     - envelope_ripple and disturb at every corner.
   * - 41
     - With en high and no clock yet, a CML divider can run on its own at
       an unrelated rate.
     - minor
     - The logic counts only after the macro's start-up time and a settling
       time after every code or vtune change.
     - The divider_start bench prints how often I rises before the clock
       (free_rises, up to 16 at ff_cold after power-up), and divider_start
       holds the first division within 20 ns of the first clock rise. On
       the logic's side, band_select_failures holds the late-start case: a
       290 ns start-up with the search started at enable, the stand-in
       divider running on its own until the clock, and settling shorter
       than the start-up, which a copy of the logic without its start-up
       wait fails.
   * - 42
     - Bias FM read from a step at 40 to 80 ns is five to fifty times
       smaller than at 1 MHz, where the estimate then misses -112 dBc/Hz.
     - serious
     - A 7.5 kohm, 5.4 pF hold on each varactor gate.
     - phase_noise at every corner.
