Huskel design review
====================

The plan was reviewed before any design work by reviewers who had no part in it,
working from the requirements and the plan alone. Each finding below was shown
with a failing case, the plan was fixed, and the table names the test or run
that now covers it. A second reading of the plan found the three cases at the
end. Figures quoted here name their run in the design notes.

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
