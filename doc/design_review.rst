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
       schematic holds 0.37 V per node at 1.05 mA at tt.
     - startup at every corner prints core_ma, amplitude_p_v, amplitude_n_v
       and the smallest Vds - Vdsat of MN and MP (triode_margin_mv), which the
       project's own row triode_margin gates at every corner.
   * - 2
     - The argument against squegging was backwards: at a fixed bias the
       class-C transconductance rises with amplitude, so the envelope outruns
       a slow bias loop.
     - serious
     - Cn and Cp of 1 pF, Rb of 1.5 kohm, and a gate coupling ratio near 0.6.
       A first cut with k near 0.75 squegged with a 100 ns period; the
       smaller coupling cap fixed it.
     - disturb at every corner (squegs and envelope overshoot after a
       common-mode step and a 10% iref step); no_squegging on startup.
   * - 3
     - Mismatch between the two bias loops moves the floating tank common
       mode out of the window.
     - serious
     - Common-mode loop in bias_p: rppd sense of the tank midpoint, a
       five-transistor OTA against an rppd vdd/2, steering up to 30% of
       IREF,P into vgp.
     - balance_mismatch (16 samples at tt and ss_cold); cm_loop_stability
       on disturb; the planted fault with the OTA inputs swapped.
   * - 4
     - The Leeson estimate missed the factor 2 of 2FkT/Ps and the noise of
       the reference mirrors.
     - serious
     - Leeson redone; the estimate adds pushing and FM terms.
     - phase_noise prints leeson_dbc and push_dbc beside l_1mhz_dbc at every
       corner.
   * - 5
     - ISF phase shifts smaller than the integrator's own phase error, and
       injections spilling into each other.
     - serious
     - One run per phase from a saved steady state, a zero-charge reference
       run, step capped at T/1000, phase read 20 cycles later.
     - tests/measure_noise.test (synthetic waveforms of known Gamma); the
       T/500 run by hand, recorded in the design notes.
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
       Tracking IREF with the supply is not built yet.
     - startup triode_margin_mv at every corner.
   * - 10
     - Bias noise reaching the frequency through the varactors is left out
       of the estimate.
     - serious
     - The estimate adds independent FM terms for IREF,N, IREF,P, vtune and
       each varactor gate bias.
     - phase_noise prints each FM term.
   * - 11
     - Capacitance-only extraction hides the tank wiring resistance that
       sets the loaded Q.
     - serious
     - Not built yet. The core layout must extract resistance on the tank
       nets, or add series resistance computed from the drawn routes, and
       that netlist also runs startup.
     - None yet: the layout is on the pending list.
