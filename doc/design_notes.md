# Huskel design notes

These notes record what failed on the way to the first transistor-level cut, why,
and what we changed. Every figure names the run that made it. Runs named
"hand run" are ngspice decks built from the startup bench with the live circuits,
run outside CI at tt; runs named "signoff sim" are `signoff sim signoff/huskel.toml
BENCH --corner CORNER` on the schematic, and the whole-run figures come from
`signoff run signoff/huskel.toml`. Nothing here comes from an extracted layout yet.

## Design failures

**The macro never biased.** The first deck held every node at its disabled value
after enable. The iref pin went into bias_n but nothing joined it to the reference
diode, so the pin floated to 51 V behind the bench's current source. The diode now
sits on iref, and a 2 kohm rppd feeds nref from it, which also keeps the f0 ripple
of the mirror gates off the pin.

**Oscillation at 2.9 GHz.** The first tank ran at 2.95 GHz at band code 1 (hand run
at tt, 300 ns). The budget's 0.80 pF of device capacitance per node was not there:
with 96 um and 192 um core devices behind coupling caps, the node carried about
2.0 pF in all against the 2.84 pF that 2.44 GHz needs with 3 nH. The fixed MIM went
from 24 um and 21 um squares to 34 um and 31.5 um, which put code 1 at 2.444 GHz.

**cparasitic is unusable.** The PDK's cparasitic multiplies by cap_cpara, which no
corner file defines, so ngspice stops. The estimated wire loads in core.spice are
plain capacitors, marked as estimates.

**Squegging at 0.7 mA.** With the gate coupling ratio near 0.75 (0.6 pF and 1.2 pF
coupling caps) and IREF,N cut to 58 uA, the envelope ran to the rails, collapsed
and restarted every 100 ns (hand run at tt, 300 ns): the differential peak swung
between 0.27 V and 1.06 V. The 1.5 kohm Rb behind a large coupling cap loads the
tank hard, and the bias node lagged the envelope, as the review's finding on
squegging warned. Smaller coupling caps (14 um and 20 um squares, k near 0.6) made
the loop settle (hand runs at 0.7 mA and 1.0 mA). Cutting Rb to 500 ohm also
settled it, but lowered the loaded Q, so we kept 1.5 kohm.

**Too little adaptive action.** At 1.0 mA the steady Vg,p - Vg,n exceeded its value
before oscillation by only 126 mV (hand run at tt, 300 ns). The starting bias is
set by M1n and M1p in parallel with the sensing devices, so we cut both diodes from
4 um to 1 um. The starting bias rose, and the same run gave 174 mV.

**Common-mode error of 28 mV.** The first common-mode loop fed the five-transistor
OTA's output current straight into vgp. Its loop gain was near one, so the tank
midpoint sat 28 mV above vdd/2 at tt (signoff sim startup at tt, before the
change), and MP dipped 31 mV into triode at its conduction peak. Moving IREF,P by
three fingers moved the midpoint by 100 mV, which is about 4 mV per uA of IREF,P.

**Common-mode loop ringing and offset.** The next cut integrated the OTA output on
1 pF and drove an NMOS sink beside a fixed 58 uA. It rang with a 45 ns period, with
55% overshoot after a 50 uA common-mode step at tt, and kept an 18 mV error at tt
and 29 to 34 mV at ff_cold (signoff sim disturb at tt, ss_cold and ff_cold). The
error was the OTA's own systematic offset: the integrator idled at 0.39 V while
the mirror diode sat at 0.67 V, and the two halves of the OTA saw different drain
voltages. The loop's crossover, near 50 MHz by hand, sat too close to the tank's
common-mode pole. We now degenerate the OTA with 6 kohm per side, integrate on
3 pF to vdd, and steer with a PMOS source into vgp that is twice the OTA load, so
the integrator idles near the diode voltage. The fixed sink went back to 83 uA.
The same disturb runs then gave an overshoot of 1.0%, 0.3% and 1.1% and a final
error within 0.6 mV at tt, ss_cold and ff_cold. A slower integrator (6 pF) was
worse, because the midpoint had not recovered before the iref step.

**Envelope ringing at ss_cold.** With Cn and Cp at 1 pF the envelope rang at about
80 MHz at ss_cold, between 0.41 V and 0.73 V differential peak, and never settled,
so vgn and vgp never stayed within 5 mV (signoff sim startup at ss_cold, and hand
runs of 700 ns at ss_cold). Halving both to 0.5 pF settled it within 0.4%; a
2 kohm damping resistor in series with each also worked, and 2 pF was worse. The
architecture's 1 pF is replaced by 0.5 pF, and the f0 ripple on the bias nodes
grows accordingly.

**Phase noise set by the bias, not the tank.** The first estimate gave
-106.4 dBc/Hz at tt (signoff sim phase_noise at tt, commit 6b9af18), and the whole
run of the same commit gave -108.95 to -105.45 dBc/Hz over the four corners. The
tank's own white part was -121.0 dBc/Hz; the FM terms set the figure: -108.3 from
IREF,N, -115.7 and -114.2 from the two varactor gates, -120.5 from vtune's 1 kohm
source. The core current is 12 x IREF,N, and the frequency moved by 330 kHz per uA
of IREF,N, so the 16 pA/rtHz of the reference chain at 1 MHz (the reference diode,
its 2 kohm feed, the NMOS mirror and both PMOS, in about equal shares) became
5.4 Hz/rtHz of frequency noise. The 20 kohm varactor feeds put 17 nV/rtHz on each
varactor gate, as finding 10 of the design review table warned. The fix:

- the PMOS mirror that makes IREF,N gets 2.4 kohm source resistors (0.2 V), and
  the output device's gate is filtered by 1 Mohm and a 4 pF MIM (a 40 kHz pole),
  which removes the noise of everything before it;
- a transmission gate shorts the filter resistor for 147 ns after enable at tt
  (119 ns at ff_cold, 178 ns at ss_hot), timed by a 200 kohm and 1 pF delay, so
  the filter does not slow the start-up;
- the varactor feeds go from 20 kohm to 2.5 kohm, which costs about 4% of the
  tank's Rp through the coupling divider (the loaded Q, Rp over omega L with the
  pair off, fell from 9.89 to 9.49 in signoff sim phase_noise at tt);
- IREF,N goes from 10/6 to 11/6 of iref, because the degenerated mirror gave
  0.94 mA where the old one gave 1.03 mA (signoff sim startup at tt).

A first filter used 12 pF of PMOS gate. It leaked 14 to 28 nA, a 7 to 14 mV
error across the resistor (hand op run at tt and ss_cold), and took longer to slew
down from vdd than the fast-settling window, so the core current settled at
0.81 mA and amp90 rose to 153 ns (signoff sim startup at tt). The MIM fixed both.
With the new bias at 0.94 mA the estimate was -112.8 dBc/Hz at tt (signoff sim
phase_noise at tt, a working copy at 0.94 mA just before commit 1db2cbd). The phase-noise bench
now also counts every bias device that drives noise into vgn or vgp, not only the
reference chain: the sensing device M4's own noise is corrected by the loop into
the core, 12 times larger, and its flicker noise, 5.2 pA/rtHz at 1 MHz, is now
the largest part of the IREF,N term.

The switch samples pbias as it opens. pbias wanders by about 8 mV peak to peak
at tt, so the filter node is left up to 4 mV off pbias's mean at tt and ff_cold
and 1.6 mV at ss_hot, and relaxes to it with the filter's 4 us time constant
(hand runs of the startup deck to 800 ns at tt, ff_cold and ss_hot, saving the
delay, pbias and filter nodes). Read every 100 ns, vgn stays within 0.5 mV from 200 ns to 800 ns at
ff_cold, so the slow tail is far inside the 5 mV settling band, but it is a slow
frequency drift of well under 1 MHz for the synthesizer's loop to absorb.

**Phase noise at the steepest tuning point.** The bias FM terms were first read
at vtune = vdd/2 alone. The bench now reads the tuning curve at seven points from
0.1 V to vdd - 0.1 V and scales the vtune and varactor terms by its steepest
segment over the centre slope, 1.57 at tt and 1.42 at ss_hot. The estimate is
then -111.1 dBc/Hz at tt (-112.7 at the centre) and -108.4 dBc/Hz at ss_hot
(-109.6 at the centre), from signoff sim phase_noise at each corner on the
circuits and benches of commit 221d694. The largest terms at tt are the IREF,N
pushing (-115.9), the two varactor gates (-119.4 and -119.2) and vtune's source
(-117.5), against a white part of -120.1. The row stays on the pending list with
one fix recorded.

**Balance samples not settled.** In the whole run of commit 6b9af18, 5 of the 32
mismatch samples of balance gave no value: the post found the tank common mode
still moving, from 717 mV to 605 mV over the 90 to 200 ns window at tt sample 4.
Mismatch leaves the common-mode loop a larger error to remove after start-up,
and 200 ns was too short. The bench now runs 400 ns and reads the last 100 ns,
and all 16 samples at tt then gave 1.65 to 2.86% (signoff sim balance at tt with
16 samples, on the circuits of commit 1db2cbd).

**Bias loops ringing at ff with wcs passives.** With ff devices against wcs
passives at 1.32 V and -20 C, the envelope and both bias loops formed a limit
cycle at 108 MHz: the differential amplitude swung between 0.48 V and 1.01 V and
vgn between 0.373 V and 0.469 V without end, and MN went 133 mV into triode. The
squeg count missed it, because the envelope never fell below half its mean. Cn
and Cp each got a series rppd and a small MIM straight on the bias node, and vgn
and vgp now reach their pins through 20 kohm (see "Damped bias loops" below).
The same crossing then settled with 0.09% envelope ripple (signoff sim startup at
ff_wcs_cold on the circuits of commit 6ab56a9).

**The lowest band dead at ss_hot on the extracted core.** In the CI run of
commit 27d7081 band code 3 at ss_hot held 0.084 V of differential peak at
vtune = 0.1 V and decayed at vdd - 0.1 V, so the band rows had no value there.
The bank switches' channel loss and the inductor's lower parallel resistance at
the low band used up the pair's negative conductance, which the start_gain deck
put at -0.03 and +0.05 mS. The bank switches were doubled to 4 um fingers and
the coupling ratio raised about 10%, with the fixed MIMs re-centred, which gave
-0.51 and -0.42 mS and every code oscillating at ss_hot (see "Start-up gain of
the lowest band").

**Triode units at the pair's own length did nothing.** The first triode-sensing
units used the pair's 0.13 um channel. At ff_cold, band code 0 and vtune at
vdd - 0.1 V, where the swing is largest, 16 um of NMOS unit carried only 3.7 uA
on average and MN stayed 37 mV into triode, and 48 um carried 4.9 uA and left
MN 7 mV and MP 12 mV into triode (hand runs of 400 ns). The unit's threshold,
raised further by its source sitting on the tank node, sat beyond the point
where PSP's Vdsat meets MN's Vds, so it only woke once MN was already in
triode. The kit's NMOS threshold falls with channel length (at ff, -20 C and a
source 0.24 V above the substrate, 0.425 V at 0.13 um and 0.304 V at 0.35 um,
from a hand operating-point run), so a longer unit moves the onset ahead of
MN's triode edge. See "Triode margin" for the lengths tried.

## Swing budget against the schematic

The passive tank, with the core disabled, showed 441 ohm differential at 2.437 GHz
(AC hand run at tt, band code 1, vtune = 0.6 V, with the 20 kohm varactor feeds),
as the budget planned. In oscillation the core settled at about 1.05 mA with
0.35 V and 0.39 V per node (signoff sim startup at tt, before the phase-noise fix).
That is the class-C first harmonic near 1.6 times the DC current into the loaded
tank, and it left almost no margin in the window vdd - 2A >= Vdsat(MN) + Vdsat(MP)
at 1.2 V. With the 2.5 kohm feeds the phase-noise bench reads a loaded Q of 9.49
(Rp over omega L with the pair off) at tt, and the core settles at 1.00 mA with
0.31 V and 0.34 V per node (startup in the whole run of commit 2bf3177). The project's own row triode_margin
gates the smallest Vds - Vdsat of MN and MP at every corner.

## Phase-noise step check

The ISF runs cap the step at T/1000. The same bench at T/500 gave Gamma rms
0.73391 and a white part of -120.14 dBc/Hz at tt, against 0.73396 and
-120.14 dBc/Hz at T/1000 (signoff sim phase_noise at tt, the first with the
command's --step-divider 500 on commit 2bf3177, the second on commit 221d694,
whose circuits are the same). The difference, under 0.01%, is far inside the
architecture's 5%. The injections then went to T/250, which left the estimate at ss_hot
unchanged to 0.01 dB (see "Cuts for two cores"), and now run at T/125 with the
phase read 10 cycles after the injection (see "Phase-noise bench for two
cores").

## Start-up from the thermal current

Every transient bench drives tank_p with a seeded Gaussian current at the tank's
thermal level, 6.1 pA/rtHz in 20 ps samples. Scaling that current shows that amp90
times the growth from noise and not a numerical kick (signoff sim startup at tt,
`--at noise_scale=10` and `=100`, on the circuits of the common-mode fix):

| Noise current | amp90_ns |
|---|---|
| 1 x (6.1 pA/rtHz) | 37.02 |
| 10 x | 33.33 |
| 100 x | 29.64 |

amp90 falls by 3.69 ns per decade in both steps, as growth from noise should, and
the other start-up figures do not move.

The filtered IREF,N mirror of the phase-noise fix changed this. Its filter node
slews down from vdd during the fast-settling window, so the core current ramps
up over some tens of ns, and the same three runs on the circuits of commit
b4e538a (the 1 x figure from startup at tt in the CI run of commit 4abad87, whose
circuits are the same; the others signoff sim startup at tt with noise_scale 10
and 100) give:

| Noise current | amp90_ns |
|---|---|
| 1 x (6.1 pA/rtHz) | 77.38 |
| 10 x | 72.45 |
| 100 x | 74.02 |

amp90 no longer falls with the noise: the bias ramp sets it, and the envelope's
growth from noise finishes well inside it. The spread of 5 ns between the runs
is the envelope's approach to 90% under different noise, not a trend. Neither a
numerical kick nor the noise level sets amp90, which stays a quarter of its 300 ns
limit.

## Adaptive action

The adaptive_action row asks for 150 mV at every corner. Before the phase-noise
fix, ss_cold (1.08 V, -20 C) gave 128.9 mV, while tt gave 169.9 mV and ff_cold
227.0 mV (signoff sim startup at each corner, circuits of the common-mode fix), and
the whole run of commit 6b9af18 added 109.6 mV at ss_hot. At the slow corners the
devices sit near threshold, the amplitude is 0.27 V per node, and the gates see
only k A = 0.17 V of swing. Four attempts are recorded here, each a startup run at
tt, ss_cold and ff_cold:

1. M1n and M1p cut from 4 um to 1 um, raising the starting bias: 126 mV to 174 mV
   at tt, 129 mV at ss_cold. Kept.
2. M4 and M3 sensing the full tank swing through their own 0.1 pF coupling caps
   and 10 kohm feeds, as the architecture's swing budget describes: the core
   current fell to 0.74 mA at tt and the action fell to 141 mV at tt and 107 mV at
   ss_cold. Dropped.
3. Gate coupling raised from k near 0.6 to near 0.68 (17 um and 24 um caps): 212 mV
   at tt and 163 mV at ss_cold, but the envelope modulates without end (vgn and
   vgp never settle, 99 squegs at ss_cold). Dropped.
4. The same coupling with Cn and Cp cut to 0.25 pF, to speed the bias loop: 165 mV
   at ss_cold, but vgn and vgp still never settle at any of the three corners.
   Dropped.

The phase-noise fix then cost about 23 mV at every corner: 146.3 mV at tt,
104.8 mV at ss_cold, 87.1 mV at ss_hot and 203.3 mV at ff_cold (startup in the
whole run of commit 2bf3177, whose band and phase-noise benches ran out of time,
as below). The 2.5 kohm varactor feeds load the tank by about 4%, and the
steady differential amplitude at tt fell from 0.73 V to 0.67 V (signoff sim
phase_noise at tt, before the fix and after it at T/500), so the gates see less
swing to rectify. We keep the fix, because the phase-noise row is the radio's
and the adaptive action is the means to it, and the row stays on the pending list
with 87.1 mV.

The triode units of revision 2 cost more: 113.4 mV at tt, 81.2 mV at ss_cold,
62.5 mV at ss_hot and 159.4 mV at ff_cold (signoff sim startup at each corner
on the circuits of commit 7335a72). They lower the amplitude wherever the window
is wide (see "Triode margin"), and their gate area lowers the coupling ratio, so
the gates rectify less swing. The row stays on the pending list.

## Triode margin

The project's own row triode_margin gates the smallest Vds - Vdsat of MN and MP at
every corner. With the common-mode loop holding the midpoint within 4 mV of vdd/2,
ss_cold had 41 mV to spare, tt missed by 11.8 mV (MN) and ff_cold by 53.0 mV (MN),
where the core ran at 1.17 mA with 0.43 V and 0.47 V per node (signoff sim startup
at each corner). Two attempts are recorded:

1. MN and MP 1.5 times wider, with M4, M3 and the coupling caps scaled to match,
   to lower the peak overdrive. The envelope then modulated without end at every
   corner. Dropped.
2. The phase-noise fix above, which lowered the amplitude: the margin is now
   30.7 mV at tt, 85.2 mV at ss_cold, 74.4 mV at ss_hot and -12.0 mV at ff_cold,
   where the core runs at 1.15 mA with 0.40 V and 0.44 V per node (startup in the
   whole run of commit 2bf3177). Kept.

Tracking IREF with the supply, which the design review suggests for 1.08 V
(finding 9), does not help here, because the miss is at 1.32 V, where the fast
devices and the best-case tank give the largest swing. The row stayed on the
pending list with -12.0 mV.

The third attempt holds the amplitude by the devices' own approach to triode.
An NMOS unit with its gate on gn, its source on tank_n and its drain on vgn
conducts when gn - tank_n nears a threshold, which is MN's triode condition, and
its mean current takes part of IREF,N away from M4, so the core current falls by
12 times that current. A PMOS unit on gp, tank_p and vgp does the same for MP;
at steady state the common-mode loop absorbs its current, so it acts mainly on
fast excursions of MP. The fixed MIM also moved from 34 um and 31.5 um squares
to 33 um and 32.5 um, because tank_n swung about 30 mV more than tank_p and MN
had that much less margin than MP. At ff_cold, band code 1, the first units
(4 um and 8 um at 0.13 um) with the old split left MN at -6.8 mV and MP at
+27.6 mV, and 16 um units with the MIM at two 32.75 um squares gave +12.6 mV and
+11.6 mV (hand runs of 500 ns), which is the split doing the work. The steps on
the units, all at ff_cold, band code 0 and
vtune at vdd - 0.1 V, where the swing is largest (hand runs of 350 to 400 ns):

| NMOS unit | PMOS unit | MN margin | MP margin | NMOS unit current |
|---|---|---|---|---|
| 16 um, 0.13 um | 16 um, 0.13 um | -37.1 mV | -37.1 mV | 3.7 uA |
| 48 um, 0.13 um | 48 um, 0.13 um | -7.4 mV | -11.9 mV | 4.9 uA |
| 24 um, 0.18 um | 24 um, 0.18 um | -10.6 mV | -15.5 mV | 7.5 uA |
| 16 um, 0.25 um | 16 um, 0.25 um | -7.1 mV | -13.1 mV | 9.1 uA |
| 16 um, 0.5 um | 16 um, 0.25 um | 8.1 mV | -2.3 mV | 10.7 uA |
| 32 um, 0.35 um | 16 um, 0.25 um | 26.5 mV | 11.7 mV | 12.3 uA |

These ran with the fixed MIM at two 32.75 um squares. The last row is the cut we
keep, with the MIM at 33 um and 32.5 um to bring MP's margin up to MN's. On the
circuits of commit 7335a72 (signoff sim startup at each corner, the crossings
through benches/crossings.toml):

| Corner | MN margin | MP margin | Core current | Amplitude per node (p, n) | Envelope ripple | Adaptive action |
|---|---|---|---|---|---|---|
| tt | 84.1 mV | 74.1 mV | 0.972 mA | 0.298, 0.301 V | 0.10% | 113.4 mV |
| ss_cold | 120.6 mV | 119.1 mV | 0.793 mA | 0.230, 0.232 V | 0.11% | 81.2 mV |
| ss_hot | 121.0 mV | 104.0 mV | 0.854 mA | 0.210, 0.212 V | 0.11% | 62.5 mV |
| ff_cold | 57.1 mV | 51.7 mV | 1.100 mA | 0.382, 0.384 V | 0.10% | 159.4 mV |
| ss_bcs_cold | 101.9 mV | 101.6 mV | 0.980 mA | 0.348, 0.351 V | 0.10% | 140.0 mV |
| ff_wcs_cold | 82.9 mV | 78.8 mV | 1.128 mA | 0.352, 0.356 V | 0.08% | 161.9 mV |
| ff_hot_low | 41.7 mV | 23.2 mV | 0.971 mA | 0.273, 0.275 V | 0.11% | 87.9 mV |

The row triode_margin now holds at every corner and at all three crossings,
and the two margins sit within 20 mV of each other.

The band bench reads the same replicas at each of its eight points. At
ff_hot_low it misses the row triode_margin_band at code 0 with vtune at
vdd - 0.1 V, where the swing is largest (signoff sim band at ff_hot_low on the
circuits of commit 7335a72):

| Code | Margin, vtune 0.1 V | Margin, vtune vdd - 0.1 V |
|---|---|---|
| 0 | 6.5 mV | -16.5 mV |
| 1 | 26.8 mV | 2.1 mV |
| 2 | 56.5 mV | 28.0 mV |
| 3 | 81.5 mV | 48.3 mV |

At ff_cold the same point gave 26.5 mV (MN) and 11.7 mV (MP) in the last hand run
of the table above. The band bench has not run at the four CI corners, nor at
ss_bcs_cold and ff_wcs_cold, on this cut, and its runs still start from enable. The miss at ff_hot_low is listed
here; a unit whose offset follows MN's overdrive, as below, would also give
the narrow window more margin. The price is amplitude where the window
is wide. The unit senses gn - tank_n against its own threshold, while MN enters
triode when its Vds meets PSP's Vdsat, which lies well below Vgs - Vth at the
fast corners' large overdrive and close to it at the slow corners' small one.
The 120 mV offset that the fast corners need therefore makes the unit act about
100 mV before triode at ss_cold, where the core current falls to 0.79 mA and the
amplitude to 0.23 V per node with 119 mV of margin left unused. The NMOS unit's 11 um^2 of gate on gn
also lowers the coupling ratio. A sensing unit whose offset follows MN's
overdrive would keep the slow corners' amplitude, and that is the next step for
the adaptive-action and phase-noise rows.

## Damped bias loops

Each adaptive loop integrates the difference between its mirror current and the
sensing device's rectified current on Cn (or Cp), and the envelope answers the
bias with 2 Rp C = 1.25 ns. At ff against wcs passives the loop gain is highest
and the two formed the 108 MHz limit cycle described above. We put a zero under
it and keep the low-frequency capacitance, so the loop stays as fast as before:

| Part | Value | Reason |
|---|---|---|
| XRDN, XRDP | 6 kohm rppd (1 um by 23 um) in series with the 0.5 pF Cn and Cp | zero at 53 MHz, an octave below the limit cycle |
| XCSN, XCSP | 0.1 pF MIM (8 um square) straight on vgn and vgp | takes the f0 current pulses of M4, M3 and the triode units, and sets the pole at 320 MHz |
| XROVN, XROVP | 20 kohm rppd from the inner bias nets to the vgn and vgp pins | the bench's 0.5 pF probe sits behind a 16 MHz pole and cannot move the loop |

The phase lead of the zero and pole pair peaks near their geometric mean, 130 MHz,
which is where the limit cycle sat. A loop slowed below 1 MHz instead would
squeg (the review's finding 19), so the total capacitance stays 0.6 pF.

The damping was sized at the fastest crossing and checked at the slow corners,
where the loops are slowest (signoff sim startup on the circuits of commit
7335a72; ripple_pct is the peak-to-peak of the cycle-by-cycle differential
amplitude over the last 100 ns, over its mean):

| Corner | ripple_pct | vgn settled | vgp settled | Squegs |
|---|---|---|---|---|
| ff_wcs_cold | 0.083 | 139.7 ns | 94.9 ns | 0 |
| ss_cold | 0.106 | 143.7 ns | 137.1 ns | 0 |
| ss_hot | 0.111 | 139.2 ns | 138.8 ns | 0 |

The crossing's first run with the damping (commit 6ab56a9) still had triode units
at 0.13 um, which were shown above to do almost nothing, and it settled with
0.092% ripple where the first cut rang at 108 MHz, so the damping alone removed
the limit cycle. The final cut was not run with the series resistors shorted.

The phase-noise bench finds the triode units among the devices with a channel
terminal on the tank, so their noise at each phase is counted into the tank
like the pair's. Their drains sit on the bias nets, so they also count among
the bias devices whose noise moves the core current, as M4 does. The same run
estimated -111.7 dBc/Hz at tt (-111.1 on the first cut), with a white part of
-119.3 dBc/Hz (-120.1) and an IREF,N pushing term of -119.8 dBc/Hz (-115.9),
because the IREF,N slope fell to 185 kHz/uA. At the cycle
means the NMOS unit is off, and its share of the IREF,N term is 0.012 pA/rtHz
at 1 MHz against M4's 6.7 pA/rtHz (signoff sim phase_noise at tt on the
circuits of commit 7335a72).

## Triode margin from replicas

The extracted core renumbers its devices, so the benches no longer read Vds and
Vdsat from the pair itself. The startup and band decks include a replica of MN
and one of MP (benches/triode_probe.spice), whose gate, drain and supply
terminals are driven by voltage-controlled copies of gn, tank_n, gp, tank_p and
vdd. The copies draw nothing from the core, and the replicas carry exactly the
pair's model and sizes, which a tcltest checks against the pair's netlist.

The replica and the pair's own operating point agree to the printed 0.01 mV:

| Hand run (500 ns, band code 1, vtune at vdd/2) | MN, replica | MN, pair | MP, replica | MP, pair |
|---|---|---|---|---|
| tt, working copy with 16 um units at 0.13 um | 50.82 mV | 50.82 mV | 43.44 mV | 43.44 mV |
| ff_cold, same working copy | 12.55 mV | 12.55 mV | 11.60 mV | 11.60 mV |
| ff_cold, circuits of commit 6ab56a9 | -6.81 mV | -6.81 mV | 27.60 mV | 27.60 mV |

Note that in a mismatch run the replicas take their own draws, so they would
no longer copy the pair. No bench that reads them runs mismatch samples.

## Run time

One whole `signoff run signoff/huskel.toml` of commit 6b9af18 on this machine (8
cores, AMD EPYC) took 43 min 14 s of wall time and 255 CPU minutes (15,233 s user
and 89 s system, from /usr/bin/time), while one or two design runs shared the
machine: 35 min 23 s for the specification rows and 7 min 50 s for the planted
fault. With eight benches at once, each ngspice run had about one core, and the
startup bench's 1.22 us took 601 to 644 s at each corner, so the rate was about
8.5 CPU minutes per simulated microsecond. Alone on the machine the same bench
ran at about 3.3 CPU minutes per microsecond (signoff sim startup at tt). Either
rate is well above the plan's 2, and the phase-noise bench alone took 20 to
21 CPU minutes a corner. The next whole run, of commit 2bf3177, ran while three
design runs shared the machine, and its band and phase_noise benches ran past
their 20 and 30 minute time-outs, so none of its band or phase-noise rows has a
value. The time-outs are now about twice each bench's loaded wall time.

The CI run of commit 4abad87 (`bash .ci/run` in a fresh clone with an empty HOME,
nothing else running) took 50 min 26 s of wall time and 337 CPU minutes (20,134 s
user and 96 s system): 43 min for the specification rows and 7 min 23 s for the
planted fault. The startup bench took 619 to 662 s a corner with eight benches
at once, about 8.7 CPU minutes per simulated microsecond, and the phase-noise
bench, with its tuning sweep, 26.5 to 27.7 CPU minutes a corner.

## Revision 2 plan

The first cut's start-up depends on history, its bias loops ring at a crossing,
its amplitude ignores the swing window and its phase noise is set by bias FM.
These are the changes, written before they are built, with what each one must
show. They move devices inside the core, so they come before the layout.

**Start-up from any state.** The IREF,N filter keeps its bypass, but the window
is no longer timed from en by an RC. A small PMOS copy of IREF,N charges a MIM
timer, so the window cannot start to close before the reference current flows,
and an NMOS empties the timer whenever en is low, so every disable re-arms it.
An inverter on the timer closes the transmission gate about 150 ns after the
bias is up. The same window drives every other slow node's bypass (the
varactor feeds below). A sequence bench runs two cases at every corner: en low
for 100 ns after the oscillator has settled, and iref ramping from zero to
50 uA between 100 ns and 300 ns after enable. Project rows hold amp90 from the
second enable and from the end of the reference ramp to 300 ns.

**Damped bias loops.** Cn and Cp each get a series rppd, a zero below the
108 MHz limit cycle seen with ff devices against wcs passives, with a small
MIM straight on vgn and vgp that still filters the f0 ripple. vgn and vgp reach
their pins through rppd of about 20 kohm inside the core, so the 0.5 pF probe
sits behind a pole near 16 MHz and cannot move the loop. startup prints the
envelope ripple (peak-to-peak of the cycle-by-cycle differential amplitude
over the last 100 ns, over its mean), and a project row holds it to 2% at
every corner.

**Amplitude against the window.** Two triode-sensing units sit beside the pair:
an MN finger with its gate on gn, its source on tank_n and its drain on vgn,
and an MP finger with its gate on gp, its source on tank_p and its drain on vgp.
Each conducts only when its pair device nears triode at its conduction peak,
and its average current pulls the bias node back, so the core current falls
where the window is narrow and at no other time. MN's and MP's margins are
balanced by the split of the fixed MIM between the tank nodes. The margin is
read from replica devices in the benches, driven by copies of the core's node
voltages, because an extracted core renumbers its devices. band prints the
smallest Vds - Vdsat at each of its eight points and a project row holds it at
zero or more.

**Phase noise.** The tuning range is cut to what the band and the corner shift
need, about 0.34 GHz a corner, and the bank is re-centred. The varactors are
split into units whose gates sit at staggered biases from a resistor string
fed by a copy of the reference current, which does not follow vdd, so the
tuning curve is more linear and supply noise no longer tunes the tank. The
varactor gate feeds become rhigh of several Mohm, whose noise corner sits near
10 kHz, shorted by the start-up window so that the gates settle at enable.

**Supply and disabled current.** en opens the vdd/2 reference of the
common-mode loop and the buffer's input divider. startup prints the supply
current before the enable edge, iref excluded, and disturb prints the supply
pushing from a 10 mV vdd step at steady state.

**Run time.** The band runs start from a settled operating point, the balance
runs from a settled common mode, and the phase-noise tuning sweep takes fewer
points. Each shortened bench is compared once with its long form outside CI.

## Start-up from any state

**Start-up depended on what en did before.** On the circuits of commit ad55708
the sequence bench below failed both of its cases at tt (signoff sim sequence at
tt on commit 505178c, whose circuits are those of ad55708). After a 50 ns
disable the tank ended at 29 uV differential, and with the reference ramped in
late it ended at 27 uV, against 0.661 V after the first start. The filter bypass
was timed by a 200 kohm and 1 pF delay from en. A 50 ns disable drained that
delay only to about 0.7 V, so the window never reopened, and the filter node,
pulled to vdd while en was low, relaxed with its 4 us constant. With the late
reference the window had closed before the current came, with the same result.

The window is now a timer. A 1/20 copy of the IREF,N diode (1 um by 0.5 um on a
48 kohm rppd, the same 0.22 V of degeneration) charges a 1.1 pF MIM, and an NMOS
on enb empties it within a few ns whenever en is low. Two inverters on the timer
give the window, which drives the transmission gate across the filter resistor
and leaves bias_n for the varactor feeds:

| Net | Direction | Meaning |
|---|---|---|
| fast | bias_n output | High while the filter is bypassed, from en low until the timer trips |
| fastb | bias_n output | Complement of fast |

The timer charges only while the reference flows, so the window cannot close
before the bias is there, and every disable rearms it. Note the limit of this
scheme: a reference that arrives as a slow ramp charges the timer while it
rises, and the window closes once the copy has delivered about 150 ns of full
current. A linear ramp longer than about 300 ns therefore closes the window
before its end, and the rest of the ramp reaches IREF,N through the 4 us filter.

**Sequence bench.** One transient of 1.32 us per corner: a start from the
disabled operating point at 20 ns, en low from 320 ns to 370 ns, en low again
at 670 ns while the reference is removed, enable at 720 ns, and the reference
ramping from 0 to 50 uA between 820 ns and 1020 ns (100 to 300 ns after that
enable). The reference's arrival is the end of its ramp. Each case's final
amplitude is the mean envelope over its last 100 ns, and a case that ends
below half the first start's amplitude fails the run. The 50 ns disable is
shorter than the old delay's discharge, so it catches that fault. Two project
rows hold reenable_amp90_ns and reference_amp90_ns to 300 ns.

Figures from the schematic, signoff sim sequence at each corner on commit
1ca6d57 (window_ns is when fast falls, counted from the enable or the arrival):

| Corner | reenable amp90 (ns) | reference amp90 (ns) | reenable vgn / vgp settle (ns) | reference vgn / vgp settle (ns) | window, first / reenable / reference (ns) | final amplitude over the first start's, reenable / reference |
|---|---|---|---|---|---|---|
| tt (see below) | 77.20 | 8.03 | 138.5 / 113.5 | 36.3 / 0.2 | 161.0 / 161.0 / 51.6 | 0.999 / 0.991 |
| ss_hot | 116.86 | 27.51 | 171.3 / 149.9 | 73.7 / 45.1 | 183.7 / 183.6 / 75.9 | 0.996 / 0.997 |
| ff_cold | 58.10 | 0.07 | 109.7 / 87.8 | 0.5 / 0.5 | 137.8 / 137.7 / 26.5 | 1.000 / 0.984 |
| ss_cold | 111.97 | 16.10 | 176.7 / 155.8 | 76.3 / 50.0 | 195.9 / 195.6 / 89.1 | 0.996 / 0.995 |

With a late reference the oscillator is already near full swing before the
ramp ends, so reference_amp90_ns is small, and the window closes 26 to 76 ns
after the arrival. The window samples pbias while it still settles, which
leaves the final amplitude up to 1.6% low (ff_cold) until the filter relaxes.
The tt row comes from commit 12a68a3 with the step set to 10 ps, which is the
deck and the circuits of commit 1ca6d57; the same deck at
5 ps on commit c7bdcb8, which still began from the enabled operating point, gave
76.37 ns and 6.72 ns, the window times alike and the amplitudes 2% higher. The
figures move by about 1 ns against a 300 ns limit, and the run took 12.5
minutes instead of 19 on the loaded machine, so the bench keeps 10 ps.

At the crossing corners (signoff sim benches/crossings.toml sequence on commit
1ca6d57), ff_wcs_cold gives 66.09 ns after the re-enable and 0.88 ns after the
late reference, with the window closing 170.1 ns after enable and 59.1 ns after
the arrival, and the final amplitudes within 0.4% of the first start's. Its vgn
and vgp never settle in any case (the settle times equal the end of each case),
which is the bias loops' limit cycle at that crossing, still open until the
loops are damped. ff_hot_low gives 71.83 ns and 0.08 ns, but its window closes
only 15.2 ns after the late reference's arrival, before pbias has settled, and
that case ends 4.8% below the first start's amplitude while the filter relaxes
over microseconds. The timer is fastest there (window 126.7 ns after enable),
so a larger timer MIM or a smaller copy, which would delay the close after a
late reference, is the next step for that case.
ss_bcs_cold has not been run.

**The benches began enabled.** ngspice solves a transient's operating point
with a source's dc value, and the bench harness gives en a dc value of vdd for
the startup bench's operating point, so every transient started enabled and
spent its first t_enable disabled. startup and sequence now set en's dc value
to 0 before the transient, so they start from the disabled operating point.

## Disabled current

With en low the vdd/2 reference of the common-mode loop and the buffer's input
divider drew 46.5 uA (hand run of a 30 ns disabled transient at tt on the
circuits of commit ad55708, the supply current less what the iref pin takes).
Each divider now has an NMOS of 8 um by 0.13 um on en at its foot, whose 60 ohm
or so moves cmref and vbias by under 1 mV. The same hand run on commit 1ca6d57
gives 0.22 uA. startup prints disabled_ua, the mean supply current from 5 ns to
1 ns before the enable edge without the iref pin's current.

The enabled figures stay as they were. signoff sim startup at tt on commit
1ca6d57 gives amp90 78.20 ns, adaptive action 146.45 mV, power 2.640 mW and a
triode margin of 31.0 mV, against 77.38 ns, 146.3 mV, 2.639 mW and 30.7 mV in
the CI run of commit 4abad87, whose circuits are those of ad55708, with
disabled_ua at 0.199 uA. The amp90 difference is the start from the disabled
operating point. The startup bench has not been run at a slow corner on these
circuits yet.

## Supply pushing

disturb steps vdd by 10 mV at 600 ns, after its two existing steps, and runs to
720 ns. The pushing is the mean frequency from 70 to 120 ns after the step less
that of the 30 ns before it, over 10 mV. A first cut fitted a line to the
frequency before the step and read 30 to 100 ns after it, which gave
-120 MHz/V at tt: the frequency still rang after the reference step at 450 ns,
and the line carried that ringing across (signoff sim disturb at tt on commit
c7bdcb8). Read from the same run's waveform, the frequency settles within about
70 ns of the supply step. The figures of the two earlier steps are read up to
600 ns as before. At tt the bench gives -202 MHz/V (signoff sim disturb at tt
on commit 1ca6d57), close to the -220 MHz/V of the first cut's hand run. The
other corners are not run yet.

Beside the supply step, the disturb figures at tt moved with the new window:
cm_overshoot_pct 9.21 to 9.09, cm_error_mv 0.85 to 1.43 and
envelope_overshoot_pct 4.42 to 5.51 (signoff sim disturb at tt on commits
ad55708 and 1ca6d57). On ad55708 the 1 ns disable at the start of disturb never
reopened the old window, so the filter kept its operating-point value; the
window now opens and closes at each enable and samples pbias with its ripple.

## Phase-noise bench and the new devices

The phase-noise bench counts every MOS and rppd of the core that is neither a
pair device nor a gate-bias feed as a bias device, so the timer's copy, its
resistor, its reset NMOS, both window inverters and the cmref switch are all
counted. None of them reaches vgn at the .noise operating point: the timer sits
at vdd with its copy in triode at zero current, the inverters hold the gate
off at the rails, and only capacitance couples them to the filter. The cmref
switch adds about 1 nV/rtHz to cmref beside 18 nV/rtHz from the divider, into
vgp through the common-mode loop. The bench has not been run on these circuits.

## Tank: staggered PMOS varactors

The first tank tuned with one inversion-mode NMOS varactor a side, its gate
at vdd through 2.5 kohm. Its C-V step was abrupt and sat in the upper half of
the tuning range, its gate followed vdd, and its feed's noise tuned the tank.
The second attempt on the phase-noise row changes all three.

Each side now carries three PMOS units (70 um by 0.35 um behind 21.5 um MIM
squares) with source, drain and well on vtune. A PMOS unit's capacitance steps
up where vtune passes its gate bias plus about 0.4 V, so gate biases of 0.06,
0.27 and 0.48 V spread the three steps over the range. The NMOS units of the
plan could not do this: their step sits about 0.4 V below the gate bias, and
no tap below vdd reaches the upper half of the range. The capacitance now
rises with vtune, so the frequency falls as vtune rises. The taps come from a
rppd string fed with half of IREF,N by a PMOS on the IREF,N mirror's gate, so
they follow the reference and not vdd. Each gate is fed through 5 Mohm of
rhigh, whose noise falls above about 35 kHz on the 0.9 pF gate node.

Large-signal C-V of one unit was read by hand runs that drive its coupling
MIM with a 2.44 GHz sine of 0.33 V and take the fundamental current (tt). The
tuning curve at code 1 then ran from 2.531 GHz at 0.1 V to 2.417 GHz at
0.93 V, with segment slopes of -18, -107, -191, -206 and -163 MHz/V (hand
runs from the operating point with en high, tt, on the circuits of the tank
branch before the amplitude merge). The first tank's steepest segment was
443 MHz/V on the same kind of run. The band edges came to 2.336 to 2.737 GHz
at ff_cold with 44 to 53 MHz of overlap between codes, and 2.548 GHz at the
top of code 0 at ss_cold, 58 MHz above the band (hand runs, same circuits).

Three failures on the way:

- **Taps pulled down at enable.** A first string of 9 uA could not hold its
  taps while the bypass switches tied the gates to them: the tank's common
  mode falls from about 1.2 V to 0.6 V over the first 100 ns, the coupling
  MIMs pull the gates and taps down with it, and the taps were still 0.2 V
  low when the window closed, so the gates stayed low for microseconds
  (hand transient at tt, 250 ns, saving gates and taps). The string now
  carries 46 uA, and the gates have a window of their own, tfast, from a
  second timer with twice the first one's MIM, so they are released about
  300 ns after the bias is up at tt.
- **Bypass rectification.** A bypass switch alone, with the gate swinging
  0.27 V, conducts unequally on the two half cycles and left the gate 65 mV
  above its tap (hand run of one unit at tt). A 20 kohm rppd in series with
  each switch swamps the switch's own resistance.
- **A net name used twice.** The first bypass nodes were named sw0p and sw1p,
  which the bank already uses, so the bank's switch plates were tied to the
  varactor gates. The bypass nodes are now byp0p and so on.

Gate leakage into the 5 Mohm feeds was read with the swing applied, at ff,
85 C and 1.32 V: 14 nA (a 50 mV shift) for a unit fully inverted at
vtune = 1.22 V, and 3.6 nA for a unit in its transition, where its tuning gain
is (hand runs of one unit). The shift therefore lands where the unit's gain
is near zero.

**Phase noise, second attempt.** On these circuits with the start-up window
merged but before the triode-sensing units, the estimate at ss_hot was
-113.8 dBc/Hz against the row's -112 (signoff sim phase_noise at ss_hot,
tank branch). The white part was -116.6 and the FM terms summed to -117.0:
vtune -123.9, the varactor gates -123.7 and -122.1, IREF,P -123.0 and IREF,N
-136.1 dBc/Hz. The steepest tuning segment at ss_hot was 1.13 times the
centre slope. The bench reads each varactor gate's noise on its own and
bounds each side's term by its noisiest gate taken with the whole side's
slope, which overstates it, because the side's slopes share one sign.

## Layout of the core

The core is drawn by a Magic script, layout/core.tcl, which `make layout` runs in
batch. Every device comes from the kit's generators, one cell per device, placed
by its own line of the script. Wires follow one pattern: each terminal is brought
to Metal3 (an S/D band across a MOS, a gate bar, a guard ring or a resistor head)
and drops on Metal4 to a Metal3 track of its net in the channel next to its row.
A net with tracks in more than one channel gets a Metal4 riser on the left edge.
The RF paths leave this pattern: the tank nets run on TopMetal1, and the
varactor gates, the bank switches and the pair's bottom gate bars reach their
MIM plates on Metal5. The script stops with an error when two drops of
different nets come closer than the Metal4 spacing, so a moved device cannot
short through a channel unnoticed.
layout/extblock.py then adds EXTBlock over every rppd and rhigh and nSD over every
rhigh, which Magic leaves out of its GDS, and layout/picture.py draws
doc/core_layout.png.

The tank buses run across the core on TopMetal1 just above the middle, with the
tank_p and tank_n pins on them either side of the axis. Above the buses, from the
bottom up: the fixed MIMs on the axis, sharing one bottom plate, with the six
21.5 um varactor MIMs outside them (tank_p on the left, tank_n on the right);
the gate zone; the six PMOS varactor units in one row; and the gate feeds. The
units alternate P and N and are mirrored about the axis (var2p, var1n, var0p,
var0n, var1p, var2n from the left), so each matched pair shares its centroid.
Each unit's bottom gate bar is brought up to a Metal5 bus, which reaches its MIM
plate on Metal5, except for the bit-1 pair, whose MIMs sit on the far side of the
axis and which cross it on two Metal4 tracks, 3.2 and 3.4 um wide, with a
25-cut via array at each end. Above each unit is its feed: the 5 Mohm rhigh as
17 segments of 100 um, the 20 kohm bypass resistor beside it and the bypass
switch at the top, with the tap MIMs stacked on the left. The taps, tfast and
the bypass nodes run in the top channel, and the gate nets in the channel between
the feeds and the units. Below the buses: the bank and coupling MIMs with bank
switch 0 on the axis; the pair, with MP (M3 at its four centre fingers) and its
triode unit MPT left of switch 1 and the bit inverters, and MN (M4 at its two
centre fingers) and MNT right of them, each triode unit on its pair device's
TopMetal1 drain bar; then bias_p on the left and bias_n on the right of the
first bias row, the short resistors, the enable inverter and both timers in the
second, the long resistors and the two timer MIMs in the third, and the bias
MIMs at the bottom. MIMs larger than 30 um a side are 2 x 2 arrays of units, and
circuits/ carries the same split.

| Figure | Value | Run |
|---|---|---|
| Core size | 246.3 x 434.5 um, 107,017 um^2 | `make layout`, commit 7b25a98 |
| DRC (kit deck, one thread), LVS | clean, matched | `signoff run signoff/core.toml`, commit 7b25a98 |
| Tank resonance, pair off, code 1, vtune = vdd/2, merged netlist | 2.345 (tt), 2.279 (ss_cold), 2.277 (ss_hot), 2.427 (ff_cold) GHz | `signoff run signoff/core.toml`, commit 7b25a98 |
| The same on the schematic, no wire loads | 2.418, 2.349, 2.348, 2.503 GHz | `signoff sim signoff/core.toml tank --schematic`, commit 7b25a98 |
| Run time of the whole configuration, pinned to 2 cores | 96 s wall, 159 s CPU, fault included | `taskset -c 2,3 signoff run signoff/core.toml`, commit 7b25a98 |
| Wiring capacitance on tank_p and tank_n | 151 fF (59 fF to vdd, 47 fF to vss) and 113 fF (75 fF to vss) | merged netlist of `make extracted`, commit 7b25a98 |

The area is 2.7 times the 0.04 mm^2 goal and 1.6 times the first drawing. The
feeds take a quarter of it (six 1700 um rhigh resistors and their rows), the
tank's MIM row sets the width, and the bias rows are half empty on the right, so
a second pass should start by folding the bias MIMs and timers into those gaps
and beside the feeds.

The extracted tank (merged netlist) resonates 3.0% below the schematic at every
corner, which is 0.09 pF of differential capacitance from wiring alone, now that
the schematic carries no wire loads. In the tank bench en is low, which also
turns off the tap string's source and turns the feed bypass on, so the varactor
gates sit at their taps, and the taps within 20 uV of 0 V (tt), not at their working
0.06, 0.27 and 0.48 V. The row therefore checks the drawn tank, not the tuning
point. The tank_resonance row of signoff/core.toml (2.242 to 2.462 GHz) is
centred on the merged netlist's values with 35 MHz of margin at ss_hot and at
ff_cold, less than half of the 75 MHz step of bank bit 0 at ff_cold (code 0
resonates at 2.502 GHz there). With one MIM removed from the merged netlist of
the ff_cold run (hand runs of signoff's deck, commit 7b25a98), the resonance
moved from 2.427 GHz to 2.516 GHz without one fixed unit (tank_p or tank_n) and
to 2.503 GHz without bank bit 0's tank_p MIM, all outside the window, but only to
2.443 GHz without bank bit 1's, whose switch is off at code 1, so the row does
not see a lost bit-1 branch.

### Merged netlist

Magic writes one MOS per finger and one resistor per drawn segment, 427 devices
for the core, which made the extracted core about eight times slower to
simulate than the schematic. signoff/core.toml therefore simulates a netlist of
our own, build/extracted/core_merged.spice, which `make extracted` writes from
Magic's with layout/merge.tcl:

- MOS fingers with the same model, gate, bulk, l and other parameters, and the
  same drain and source in either order, become one device with w, ng, as, ad,
  ps and pd summed. A finger written the other way round counts its source area
  and perimeter as drain.
- rppd and rhigh segments in series become one with l summed, where their
  midpoint is no port and joins exactly two segments of one model, width and
  bulk and no other device. The midpoint's capacitors move to the two ends in
  proportion to the length on the far side, as for a uniform line, and a part
  that would land between an end and itself is dropped.
- Parallel capacitors between the same two nets are summed.

On the revision 2 layout (commit 7b25a98) this gives 138 devices (59 MOS, 32 rppd,
6 rhigh and the 41 MIM units) and 1631 capacitors from 673 devices and 2144
capacitors, and keeps 4152 of Magic's 4157 fF. signoff matches it against the
schematic (138 devices and 12 ports) and accepts its capacitance. On the first
revision's layout (commit c94ec29) it gave 92 devices and 689 capacitors from 427
devices and 910 capacitors.

The merged tank resonates 44 MHz higher than Magic's netlist at every corner.
The resistor merging moves it by 0.3 MHz; the fingers move it. The kit's
sg13_lv_nmos and sg13_lv_pmos pass ng to PSP as its finger count, and PSP counts
a bias-independent part of the gate capacitance once per device, so sixty
single fingers carry it sixty times. At 2.4 GHz one varactor side measured
0.732 pF as sixty single fingers of 4 x 0.35 um and 0.637 pF as one device of
w = 240 um and ng = 60 with its gate at 1.0 V, and 0.375 against 0.281 pF at
0.2 V, a constant 94 fF (hand runs at tt). Merging the varactors alone moved the
tank by 19 MHz, the pair alone by 10 MHz and the bank switches by 2.5 MHz. The
schematic gives every multi-finger device its ng, so the merged netlist is the
one that agrees with it.

| 100 ns of the startup deck at tt, one thread | CPU | Differential peak-to-peak, 90 to 100 ns | vgn at 60 ns | Frequency, 80 to 100 ns |
|---|---|---|---|---|
| Schematic | 50 s | 1.42 V | 0.34 V | 2.44 GHz |
| Merged netlist | 157 s | 0.68 V | 0.26 V | 2.37 GHz |
| Magic's netlist | 395 s | 0.02 V | 0.26 V | 2.30 GHz |

These are hand runs of the startup deck cut to 100 ns with the MN and MP probes
left out, on the circuits and layout of commit c94ec29, all three on a shared
machine within 15 minutes. Merging saves a factor of 2.5, but the extracted core
still runs 3.1 times slower than the schematic. A startup run of 1.22 us would
take about 32 CPU minutes a corner, and the specification's benches on the
merged core would need about three times the schematic's 255 to 337 CPU minutes,
so the 190-minute CI budget still needs shorter benches or fewer corners in CI.
The merged core also starts faster than Magic's, because the pair's gates carry
less capacitance in the same way as the varactors.

The factor of three left after merging comes from the smallest couplings.
Hand runs of the same 100 ns cut at tt on the layout and circuits of commit
c94ec29, five at once on this machine, with the merged netlist changed in one
way each:

| Netlist of the core | CPU | Differential peak-to-peak, 90 to 100 ns | Frequency, 90 to 100 ns |
|---|---|---|---|
| Merged, all 689 capacitors | 196 s | 0.680 V | 2.3748 GHz |
| Couplings under 1 fF (477 of them, 87 fF) moved to vss at both ends | 48 s | 0.692 V | 2.3748 GHz |
| Capacitors under 0.1 fF (10 fF in all) dropped | 52 s | 0.697 V | 2.3760 GHz |
| Capacitors under 1 fF dropped | 75 s | 0.802 V | 2.3790 GHz |
| Every coupling moved to vss at both ends | 83 s | 0.695 V | 2.3687 GHz |
| No parasitic capacitors | 73 s | 1.441 V | 2.5410 GHz |
| Schematic with its estimated wire loads | 71 s | 1.422 V | 2.4590 GHz |

Couplings of a tenth of a femtofarad between channel tracks cost two thirds of
the run, while the frequency does not see them. layout/merge.tcl therefore
moves every coupling under 1 fF between two nets other than vss to vss at both
ends, which keeps each net's total capacitance, and keeps the larger couplings
(the tank nets' and the gates' among them) as they are. The merged core then
runs at the schematic's speed.

### Resistance of the tank nets

The extraction is capacitance only (see the failures below), so the series
resistance of the tank routes is computed by hand from the drawn geometry with
the kit's typical values (the SG13G2 parasitic technology file, sg13g2_typ.itf):
TopMetal1 0.018 ohm/sq, Metal2 to Metal5 0.088 ohm/sq, Metal1 0.110 ohm/sq,
Via1 to Via4 9 ohm a cut, TopVia1 2.2 ohm a cut, contacts 17 ohm (active) and
15 ohm (poly). A via array's cut count follows Magic's cut rule (0.19 um cuts at
0.41 um pitch, 0.42 um TopVia1 cuts at 0.84 um pitch). Each path runs from the
pin on the bus to the device terminal, and parallel routes are combined. The
figures below are for the revision 2 layout (commit 7b25a98). For example, the
pin-to-MP path is 8 squares of bus (0.14 ohm), two 47 um straps of 3 um in
parallel (0.14 ohm), five stacks of 4 TopVia1, 16 Via4 and 8 Via3 cuts in
parallel (0.45 ohm) and 48 Via2 cuts on the drain strips (0.19 ohm), with about
0.2 ohm more in the band, Via1 and contacts.

| Path, per side | tank_p | tank_n |
|---|---|---|
| Pin to the pair's drains | 1.1 ohm | 1.7 ohm |
| Fixed MIM, bus, two straps, top plate and half of the shared bottom plate | 0.15 ohm | 0.15 ohm |
| Varactor unit, outer and centre (var2, var0) | 3.3 and 3.4 ohm | 3.3 and 3.4 ohm |
| Varactor unit, bit 1, across the axis on Metal4 | 7.4 ohm | 7.3 ohm |
| The three units in parallel | 1.4 ohm | 1.4 ohm |
| Bank bit 0 to the switch's strips (channel excluded) | 5.1 ohm | 5.1 ohm |
| Bank bit 1 to the switch's strips (channel excluded) | 4.4 ohm | 4.4 ohm |
| Coupling MIM to the opposite pair gate (Metal5, TopMetal1 crossing for gp) | 5.8 ohm | 6.0 ohm |

A varactor unit's path is the bus from the pin to its strap (0.25 to 0.56 ohm),
the 28 um strap into its MIM (0.17 ohm), the Metal5 route from the MIM plate to
the unit (0.3 to 0.7 ohm), the unit's 1.5 um Metal5 gate bus, fed at one end
(a third of its 1.6 ohm), 35 gate stacks of a poly contact and Via1 to Via4 in
parallel (1.5 ohm) and the vtune return through the S/D contacts (0.2 ohm). The
bit-1 units add their Metal4 crossing (3.2 and 3.4 ohm) and its two via arrays
(0.7 ohm). Compared with the first layout, the pair and bank paths lost 0.2 to
0.4 ohm, because the buses now run through the middle of the tank and the
straps to the pair and the bank are 47 and 17 um long instead of 117 and 87 um.

A series resistance R behind a branch capacitance C costs a parallel loss of
1/(w^2 C^2 R) at the node. At 2.44 GHz, code 1, this gives 10 kohm (tank_p) and
10.7 kohm (tank_n) for the fixed MIMs of 1.68 and 1.63 pF, 13.4 kohm for the
varactors, taken unit by unit with 0.15 pF each, 16 kohm for bank bit 0 and
about 53 kohm for the coupling path (Cc in series with about 0.19 pF of gate),
together 3.9 and 4.0 kohm per side, or 7.9 kohm differential across a tank of
about 440 ohm: about 6% of the loaded Q. The first drawing of the bit-1 crossing,
1 um of Metal4 with two Via4 cuts at each end, came to about 24 ohm a unit, a
7.9 kohm loss of its own, which the 3.2 and 3.4 um tracks and 25-cut arrays
reduce to 26 kohm. The fixed MIMs still cost most for their 0.15 ohm, because
they carry the largest current.

In simulation the loss enters as a series resistance at the inductor,
(w L)^2 / R_p = 46^2 / 7900 = 0.27 ohm differential, so about 0.13 ohm in series
with each tank pin between the core and the inductor in circuits/huskel.spice (or
0.27 ohm added to the inductor's own 3.833 ohm). It is an equivalent at f0 and
code 1 only: the bank and varactor parts change with the band code and vtune,
and the path to the pair's drains (1.1 and 1.7 ohm) is in series with the
drain current rather than with a capacitance, which the lumped form does not
represent.

### Layout failures

- **Cells placed twice.** A second run of the script loaded the device cells
  and the core from the first run's .mag files and stopped with "Can't place a
  cell on an exact copy of itself" 131 times. The script now deletes the
  .mag and .gds files in build/layout before it starts.
- **Twelve DRC rules on the first core.** `signoff run signoff/core.toml --only
  drc,lvs` on commit 89af1c5 failed M2.a, M2.b, M2.d, M3.b, M3.d, M4.b, V1.c,
  V1.c1, V3.c1, MIM.e, TM1.a and TM1.b. The series-resistor jumpers used the
  0.045 um Metal2 slivers that Magic writes beside a via as their height; ring
  taps put Via1 beside the ring's Metal1; single-finger gate pads were too small
  for Via2; the TopMetal1 straps that joined the columns of a 2 x 2 MIM ran
  along the 1.8 um gap between units, 0.08 um from the MIM (MIM.e). Jumpers are
  now drawn from contact centre to contact centre, ring taps carry their own
  Metal1, single-finger gate pads are grown away from the channel, and MIM
  columns are joined across the unit rows, where TopMetal1 crosses the MIM edge
  instead of running beside it.
- **Gate bars of 0.5 um gates.** At full height, the generator's S/D Via1 strips
  on 0.5 um gates come within 0.145 um of its own gate-bar Metal2 (M2.b). The
  script asks for 80% S/D via coverage on gates of 0.42 um or longer.
- **Terminals overwritten.** A device whose ring and source share a net had its
  source band replaced by its ring tap, and the ring was left untied. Ring and
  gate terminals now have their own names, and every ring is tied.
- **rppd not recognised.** LVS found no resistor after EXTBlock was added to the
  top cell, because Magic looks for it in the resistor's own cell, and the first
  EXTBlock covered only the heads: Magic writes the resistor body as PolyRes
  (128/0), not GatPoly. layout/extblock.py now covers GatPoly and PolyRes of every
  rppd, in its own cell.
- **Ideal capacitors in the schematic.** LVS refused the estimated wire loads in
  circuits/core.spice, which the extraction now replaces; they were removed in a
  commit of their own (943066d).
- **Shorts found by LVS.** gp was shorted to band0_b where MP's gate drop and a
  bank resistor's drop met at the same x in channel CC; this is what the drop
  check now catches. pfilt was shorted to vss where the ring tap of a 2 um
  single-finger NMOS touched the source pad grown towards it; single-finger
  pads now grow by 0.06 um only. The bank's Metal5 strap to switch 1 touched
  the Metal5 of MN's drain stacks and shorted sw1n to tank_n; the strap now
  stops 0.47 um short.
- **Resistance extraction.** With parasitics = "rc" (`signoff run
  signoff/core.toml --only pex,lvs,spec`, commit 13825d5 with the rc key), pex and
  LVS passed in 10 s and the four tank runs took 104 s, but the tank resonated at
  2.92 to 2.98 GHz instead of 2.29 to 2.42 GHz. Magic's resistance network left
  the head of every rppd floating (76 nodes tied to ground through 1e15 ohm), so
  the varactor gates lost their bias feed and every series resistor was open.
  The core stays on "c", and the tank resistance above is computed by hand.
- **Tank row on the merged netlist.** The first `signoff run
  signoff/core.toml` with the merged netlist (commit 6eb6387 with the extracted
  key) failed tank_resonance at ff_cold, 2.4608 GHz against the 2.46 GHz bound,
  because the merged tank resonates 44 MHz higher (see "Merged netlist"). The
  window was moved by the same 40 MHz and keeps its width.
- **Fault build through the extraction.** With the planted fault's build set to
  `make extracted`, signoff's own extraction refused the faulted layout (tank_n
  shorted to vgn), so the build failed and the fault counted as not caught. The
  fault is built with `make layout` again and caught by LVS of the layout.

The revision 2 drawing (the varactor units and their feeds, the triode units,
both timers, the damping and observation resistors) met these:

- **All six varactor gates joined.** The first LVS found 3 rhigh and 24 PMOS
  where the schematic has 6 and 29, with all 210 varactor fingers on one gate.
  The Metal5 gate buses were widened towards a route's end, with 0 passed for
  no widening, so the left buses ran on to the axis and the right ones started
  from it. An empty value now means no widening.
- **TopMetal1 notch on a 2 x 2 of 19 um.** TM1.b at the top-plate tap of the
  second timer's MIM, whose strap sat 8 um off the array centre, near the edge
  of a unit's TopMetal1. The tap of that array now sits on a unit column's centre.
- **Pins on a one-point track.** Pin.f_M3 on vgn and vgp, whose only track is the
  0.4 um square at their observation resistor's head. Their labels sat 0.3 um to
  the right, as on the other ports, outside the square, and now sit on it.
- **Drops of one net side by side.** M4.b and V3.b in channel CF, where a drop
  from the second bias row and one from a timer MIM below met on the same track
  0.37 um apart. A drop that lands within 0.6 um of another of its net now shares
  that drop's via and is joined to it on Metal4.
- **Merging stopped half way.** layout/merge.tcl joins one pair of segments a
  pass but bounded the passes by the shrinking device count, so it stopped after
  about half of the joins of a 17-segment feed and left 146 devices against the
  schematic's 138. The bound is now the count at the start, and the test
  merge-2.3 holds a nine-segment feed, which the old bound leaves in pieces.
- **Stale merged netlist.** signoff simulates build/extracted/core_merged.spice
  as `make extracted` last wrote it and only checks that it matches. After the
  bit-1 routes were widened, a run without `make extracted` still reported the
  previous layout's resonance (2.3486 GHz at tt instead of 2.3454 GHz), so
  `make extracted` must follow every layout change before a sign-off run.

### The specification benches on the extracted core

As a trial, the core's cell in signoff/huskel.toml was given its layout key
(not committed) and `signoff sim signoff/huskel.toml startup --corner tt` and
`signoff sim signoff/huskel.toml balance --corner tt --samples 0` were run on
the extracted core (layouts of commits 438db7f and 0300cce).

- Neither finished: startup stopped at its 30-minute time-out and balance at its
  20-minute one. A 100 ns cut of the startup deck, run by hand at tt on one
  thread, took 497 s of CPU on the extracted core against 43 s on the schematic.
  The extracted core has 438 devices, one instance per finger and per resistor
  segment (317 MOS against about 45), and 901 wiring capacitors. At that rate a
  startup run needs about 100 CPU minutes a corner, so the time-outs and the CI
  budget must be settled before the rows move to the extracted core. The merged
  netlist (above) cuts this by a factor of 2.5.
- Without `--samples 0`, `signoff sim ... balance --corner tt` also starts the 16
  mismatch samples of the balance_mismatch row at once.
- In the 100 ns cut, the extracted core started later: 0.048 V differential
  peak-to-peak at 94 ns against 1.42 V on the schematic, vgn at 0.26 V against
  0.34 V at 60 ns, and 2.32 GHz against 2.45 GHz once oscillating.
- The probes of MN's and MP's internals (@n.xdut.xcore.xpair.xmn.nsg13_lv_nmos[vdss])
  do not exist in the extracted netlist.

The extracted netlist is flat. The core keeps its port names, devices are X0
to X437, nets inside a block keep their schematic name behind the instance
name (xtank_varp, xbiasn_pfilt, xbiasp_cm), nets of the core itself keep theirs
(gn, gp), and the midpoints of series resistor segments are named by their
coordinates (net_n25_45_n93_25). Fingers are written with drain and source in
either order.

The phase-noise bench's device search, run by hand on that netlist with its own
netlist package, still finds what it needs: the pair as four groups (24 + 24
PMOS and 12 + 12 NMOS fingers, one group for each order of drain and source),
the gate nets gn and gp, the two gate-bias resistors, which are single segments,
and the varactors (120 fingers on xtank_varp and xtank_varn, coupled to tank_p
and tank_n). The bias chain grows from about 45 devices to 319. Two cases will
break it: a gate-bias resistor drawn as two segments would map the gate to the
segments' midpoint instead of vgn or vgp, and the triode-sensing fingers, with
a source on a tank node, will be counted as pair fingers (on the schematic too).

### The drawing for the class-C pair

The class-C cut doubles the pair's finger width to 8 um (MN 24 fingers with M4's
two at the centroid, MP 48 with M3's four), grows the coupling MIMs (XCCN one
20.4 um unit, XCCP two 18.7 um units), shrinks the fixed MIM units to 14.3 um
(tank_p) and 13.5 um (tank_n) and shortens XRBN and XRBP to 3.7 um and 4.24 um.
The floorplan, the axis, the common-centroid arrays, the tank pins on the buses
and the TopMetal1 straps are as before. The sizes that are still being tuned are
variables at the top of layout/core.tcl (finger, ccn_side, ccp_side, cfp_side,
cfn_side, rbn_length and rbp_length), and each block that holds one is placed by
the edge that faces its neighbours, so it grows away from them:

- MN and MP keep their finger counts and grow only in height, by 4 um. The pair
  row moved up by 3 um, which keeps the top gate bars clear of channel CC and the
  bottom ones clear of CD at any finger width from 6 to 8 um. The drain bands are
  now 2.4 um tall instead of 1.0 um, so each drain stack has 15 Via3 cuts where it
  had 8, and each drain strip 6 Via2 cuts where it had 2. The triode units keep
  their 4 um fingers and reach the pair's drain bar through a 1.6 um TopMetal1
  step.
- The fixed MIMs grow outwards from 1.5 um either side of the axis.
- XCCN's inner edge and XCCP's sit 50.5 um from the axis, clear of the bank
  feeds, and the units grow outwards. XCCP is a 2 x 1 array with a strap into each
  unit. The common-mode sense resistors moved out to 100 um from the axis to
  make room, and the gate routes under the MIMs stay where they were.
- The Rb resistors stay centred on the pair row.

The ranges below were checked by changing the variables and the circuit files
together, then `make layout` and `signoff run signoff/core.toml --only drc,lvs`
(on the script of commit 510b78f, every case clean and matched, the circuit
files restored afterwards). None of them moves another block.

| Variable | Drawn | Checked |
|---|---|---|
| finger | 8 um | 6 to 8 um |
| ccn_side | 20.4 um | 17.4 to 26 um |
| ccp_side | 18.7 um | 15.7 to 24 um |
| cfp_side, cfn_side | 14.3 um, 13.5 um | 11.3 um and 10.5 um to 16.8 um |
| rbn_length, rbp_length | 3.7 um, 4.24 um | 2 um to 6.7 um and 7.24 um |

The fixed MIMs have the least room. At 16.8 um the tank_n array comes within
0.6 um of the innermost varactor MIM, and both arrays within 0.7 um of the
gate-zone routes on Metal5 above them.

| Figure | Value | Run |
|---|---|---|
| Core size | 244.1 x 434.5 um, 106,061 um^2 | `signoff run signoff/core.toml`, commit 510b78f |
| DRC (kit deck, one thread), LVS, planted fault | clean, matched, caught by LVS | the same run |
| Tank resonance, pair off, code 1, vtune = vdd/2, merged netlist | 2.419 (tt), 2.362 (ss_cold), 2.361 (ss_hot), 2.490 (ff_cold) GHz | the same run |
| The same on the schematic | 2.501, 2.442, 2.441, 2.575 GHz | `signoff sim signoff/core.toml tank --schematic`, commit 510b78f |
| Wiring capacitance on tank_p and tank_n | 214 fF (120 fF to vdd) and 146 fF (106 fF to vss) | merged netlist of `make extracted`, commit 510b78f |

The width is set by the outer varactor MIMs (to 111.8 um on the right) and the
Metal4 risers on the left edge (to -132.3 um). The buses now stop just past the
outer varactor straps, 102.5 um from the axis, instead of running on to 114 um,
which took 2.2 um off the width. The height is set by the varactor feeds above
the buses (17 segments of 100 um rhigh each) and the three bias rows and bias
MIMs below the pair, and did not change: the pair row had 13 um between channels
CC and CD, and the taller arrays use 10.1 um of it.

The wiring on tank_p grew from 149 fF and on tank_n from 113 fF (merged netlist
of `make extracted` on the parent commit). Nearly all of the increase is the
pair's own drain strips beside their source strips, which are twice as long, so
it goes to vdd on tank_p and to vss on tank_n, and tank_p now carries 68 fF more
than tank_n where it carried 37 fF more. The merged tank resonates 3.3% below
the schematic (3.0% on the revision 2 drawing of commit 7b25a98), and the row's
window of 2.305 to 2.525 GHz holds with 56 MHz to spare at ss_hot and 35 MHz at
ff_cold.

No tank net became longer where it carries the pair's current. The drain bands
of the taller arrays sit 4.3 um higher, so the drain straps are 42.9 um long
instead of 47.2 um. The gp route from XCCP is 2.2 um longer on Metal5 and its
TopMetal1 crossing 1 um longer, and XCCP's second unit adds some spreading in
the shared bottom plate. With the same sheet and via values as in "Resistance
of the tank nets", and the cut counts of the drawing, the paths that changed are
listed below. Each drain stack has 9 Via4 cuts, not the 16 counted before, which
puts the previous drawing's drain paths at 1.2 and 1.8 ohm.

| Path, per side | tank_p | tank_n |
|---|---|---|
| Pin to the pair's drains | 0.86 ohm | 1.26 ohm |
| Fixed MIM, bus, straps, top plate and half of the shared bottom plate | 0.15 ohm | 0.15 ohm |
| Coupling MIM to the opposite pair gate | 5.8 ohm | 6.1 ohm (6.0 before) |

The varactor and bank paths are unchanged. On the drawing of commit 510b78f the
loss at 2.44 GHz, code 1, is
18.6 kohm (tank_p) and 23.4 kohm (tank_n) for the fixed MIMs of 1.24 and 1.10 pF
(the kit's area and edge terms), 13.4 kohm for the varactors and 16 kohm for
bank bit 0, as before, and 26.6 kohm (tank_p) and 9.2 kohm (tank_n) for the
coupling paths. The coupling MIMs of 0.63 and 1.06 pF are in series with
0.23 pF of gate on gn and 0.37 pF on gp, from a hand AC run at tt of MN, M4 and
MNT and of MP, M3 and MPT at the tank bench's bias (gn at vss, gp at vdd, the
tank nodes at vdd/2), on the schematic sizes of commit 510b78f. Together that is 4.4 kohm on tank_p and 3.5 kohm
on tank_n, or 7.8 kohm differential, and (w L)^2 / R_p = 46^2 / 7840 = 0.27 ohm,
so the 0.13 ohm a pin in circuits/huskel.spice still stands. The loss has moved
from the fixed MIMs to the gp coupling path, which now has 0.28 pF in series
where the revision 2 drawing had 0.12 and 0.15 pF in its two, and is the
largest term on tank_n. About 3 ohm of its 6.1 ohm is the Metal5 route from
XCCP's plate to the crossing (131 um, 3 and 4 um wide), so a wider route there is
the layout change that would pay most.

## Run time of revision 2

This machine (8 cores, Intel Xeon at 2.0 GHz) runs the startup bench at about
10 CPU minutes per simulated microsecond, three times the rate of the machine
that ran the first cut, so every bench was cut where its figures allow. Each
cut was compared once with its long form outside CI:

| Cut | Long form | Short form | CPU |
|---|---|---|---|
| Tank noise samples 100 ps apart, level raised by 1/0.9 (startup at tt, commit fbd9282 circuits) | amp90 77.38 ns, adaptive 146.34 mV, clock 2.4405 GHz | amp90 77.30 ns, adaptive 147.66 mV, clock 2.4387 GHz (at 200 ps) | 12.8 to 9.2 min |
| Balance from the operating point with en high, 250 ns at 10 ps (commit fbd9282 circuits) | 2.341% at tt, 4.332% at ss_cold (400 ns from enable at 5 ps) | 2.302% at tt, 4.320% at ss_cold | 4.3 to 1.3 min a run |
| Phase-noise FM runs at 4 ps instead of 2 ps (tt, circuits of the tank branch with both helpers' work) | -115.39 dBc/Hz, vtune term -124.55 | -115.41 dBc/Hz, vtune term -124.57 | 16 to about 8 min of FM runs |

Two cuts were tried and not taken. A 10 ps step on the startup bench halved its
CPU but moved the clock by -12 MHz (0.5%) and the triode margin by +4 mV
(commit fbd9282 circuits, tt). Loosening reltol to 1e-3 saved nothing, because
the noise source's breakpoints and the 5 ps step cap set the time step.

The bench changes that follow from these: band and balance start from the
operating point with en high (where the varactor gates already sit at their
taps), band runs 150 ns a point, startup 0.9 us, the phase-noise steady run
250 ns from the operating point, its injections at T/500 (the step check above)
and its FM and tuning windows shorter. One phase-noise run at ss_hot still took
36 CPU minutes with the FM runs at 2 ps: the 17 injections 10 minutes, the ten
FM runs 16, the tuning sweep 6.5 and the Tcl post about 3.

### Cuts for two cores

A machine with two cores needs the whole run under about 190 CPU minutes, so
five more benches were shortened. Each short form was run once with `signoff
sim` on the schematic (commit abde2d7 with the change, estimated wire loads in)
and compared with the CI run of commit 8c0171a, whose circuits are the same:

| Cut | Corner | CI run of 8c0171a | Short form | CPU of the short form |
|---|---|---|---|---|
| Phase-noise injections at T/250 instead of T/500 | ss_hot | -113.48 dBc/Hz | -113.48 dBc/Hz | 15.7 min for the whole bench |
| disturb at a 10 ps step instead of 5 ps | ss_cold | overshoot 10.70% | 11.04% (pushing 118 MHz/V as before) | 3.6 min |
| band at 120 ns a point, read over the last 40 ns, instead of 150 and 50 | ff_cold | 2.3196 GHz low end, triode 37.7 mV | 2.3196 GHz, 35.5 mV | 7.4 min |
| The same | ss_hot | 2.5216 GHz high end | 2.5215 GHz | 7.3 min |
| balance 160 ns, read over the last 60 ns, instead of 250 and 100 | ff_cold | 2.5025% | 2.5036% | 1.1 min a run |
| startup 0.72 us instead of 0.92 us | ss_cold | vgn settles at 183.1 ns, triode 128.66 mV | 183.1 ns, 128.65 mV | 5.5 min |
| The same | ff_cold | amp90 63.07 ns, triode 51.28 mV, adaptive 155.57 mV | 63.07 ns, 51.31 mV, 155.56 mV | 5.9 min |

Every figure moved by far less than its margin. The phase-noise bench at
ss_hot now spends 2.5 minutes on the steady run, 3.8 on the 17 injections, 5.3
on the ten FM runs and 3.7 on the tuning sweep.

**Band codes stepped within one run.** The band bench ran each of its eight
points as a run of its own, 120 ns from the operating point with en high. It
now makes one run for each tuning end. Code 0 is read from 80 to 120 ns as
before, and the run then steps the bank to codes 1, 2 and 3 through the band
sources, reading each over 40 ns after a 40 ns settle. That is 720 ns of
simulated time a corner instead of 960, and two operating points instead of
eight. vtune is not stepped within a run, because a vtune step couples onto the
varactor gates, which then take some 5 us to return to their taps. Restoring a
saved state as the model bench does would also spare the second start-up, but
ngspice takes a state only as .ic lines in a rewritten netlist with a copy of
the inductor, which a plain deck cannot make.

After a code step the frequency settles within a few ns, but the swing and the
triode margins take tens of ns. We take this to be the tank's common mode,
which the switched plates pull as they move by the full supply, because the
step from code 1 to 2, where one bit's plates rise as the other's fall, settled
without the dip at ff_cold. At ff_cold the smallest margin dips 2 to 4 mV below
its final value 40 to 50 ns after the step and takes some 100 ns to recover.
The frequency drift check alone passed every point read 5 ns after its step at
ff_cold, with margins 15 to 40 mV below the 320 ns reference in the table that
follows. The post script therefore also fails a point whose mean cycle peak
moves by more than 1% between the halves of its window (swing_drift_pct) or
whose smallest margin moves by more than 10 mV (margin_move_mv). Applied to the
waveforms of a trial run with 80 ns settles, read at shorter settles, the three
checks fail every point read 5 ns after its step at both corners, codes 2 and 3
read 10 ns after it at ss_hot and code 2 at vdd - 0.1 V read 20 ns after it
there, and pass every point read 40 ns after it. Over the four sign-off corners
the short form's worst values were 0.44% and 4.9 mV, both at code 0 and 0.1 V
at ss_hot, which is read as before, and 0.25% and 1.9 mV over the stepped
codes.

Three forms ran at ff_cold and ss_hot, two at a time (`signoff sim
signoff/huskel.toml band --corner CORNER`, on the extracted core that `make
extracted` gives at commit af0eaf9, whose circuits and layout the cut does not
change): the deck of commit af0eaf9, the short form of commit 5afbef9 (the
deck is unchanged since), and as a reference the deck of af0eaf9 run for
320 ns a point and read over its last 40 ns, where every margin had stopped
moving to within 0.1 mV. The older post reads each margin over the 42 ns that
the run saves and the new one over the 40 ns read window.

| Figure | ff_cold, 120 ns a point | ff_cold, stepped | ff_cold, 320 ns a point | ss_hot, 120 ns a point | ss_hot, stepped | ss_hot, 320 ns a point |
|---|---|---|---|---|---|---|
| cover_low_ghz | 2.35674 | 2.35675 | 2.35674 | 2.20346 | 2.20354 | 2.20347 |
| cover_high_ghz | 2.68225 | 2.68225 | 2.68227 | 2.51242 | 2.51242 | 2.51257 |
| triode_margin_mv | 27.75 | 28.07 | 32.57 | 48.12 | 48.73 | 62.76 |
| Margin, code 0, 0.1 V | 27.75 | 28.07 | 32.57 | 48.12 | 48.73 | 62.76 |
| Margin, code 0, vdd - 0.1 V | 34.43 | 35.01 | 37.85 | 62.38 | 62.80 | 73.87 |
| Margin, code 1, 0.1 V | 40.08 | 40.65 | 42.44 | 75.65 | 84.04 | 84.56 |
| Margin, code 1, vdd - 0.1 V | 47.73 | 46.54 | 48.57 | 90.70 | 96.32 | 97.24 |
| Margin, code 2, 0.1 V | 58.37 | 58.05 | 58.07 | 113.63 | 116.99 | 117.04 |
| Margin, code 2, vdd - 0.1 V | 65.97 | 65.16 | 65.49 | 130.93 | 131.92 | 132.93 |
| Margin, code 3, 0.1 V | 68.92 | 65.37 | 68.52 | 142.16 | 139.68 | 143.28 |
| Margin, code 3, vdd - 0.1 V | 77.26 | 73.26 | 76.80 | 161.72 | 157.55 | 162.04 |
| CPU, from /usr/bin/time | 6.3 min | 3.9 min | 13.6 min | 6.3 min | 3.8 min | 13.4 min |

The covering ends moved by 0.08 MHz at most, and triode_margin_mv by 0.3 and
0.6 mV, only because code 0's margin is now read over 40 ns instead of 42. The
stepped codes read up to 4.2 mV below the present form at both corners, which
is the dip after the step, and at ss_hot up to 8.4 mV above it at code 1.
Against the reference the stepped codes lie within 4.5 mV at every point, and
always below it, while the present form reads code 1 at ss_hot 8.9 mV low,
because 120 ns from the operating point does not settle the bias loops there.
We took the cut, since the figures that the rows judge moved by under 1 mV
and 0.1 MHz, and the larger moves bring codes 1 and 2 at ss_hot to their
settled values. The reference also shows that code 0 reads 4.5 to 4.8 mV
(ff_cold) and 14.0 to 14.6 mV (ss_hot) below its settled margin in both forms,
so triode_margin_band is pessimistic by that much. That is left as it was, since
a settled code 0 would need a longer first run.

The CPU times above are from a shared machine whose load changed between the
runs. Run side by side on a quieter machine at ff_cold, the deck of af0eaf9
took 4.4 CPU minutes and the short form of commit 86486b9 3.4, so the cut is
about a quarter of the bench, some 4 CPU minutes over the four sign-off
corners at that rate and nearer 10 at the rates of the CI runs. The short form
at tt and ss_cold (commit 5afbef9) gave cover_low_ghz 2.2734 and 2.2015 and
triode_margin_mv 38.12 and 95.09 mV, against 2.273 and 2.201 GHz and 37.26 and
94.91 mV in the CI run of commit 6798468, whose circuits are the same. Its post
takes about 6 s a corner, where the older one took 2 s.

**Longer settles for the class-C pair.** The CI run of commit 4e4c883 failed
the band bench at tt and ss_cold: code 0 at vtune 0.1 V, read over 80 to
120 ns, moved its triode margin by 10.6 and 10.2 mV between the halves of its
window, over the 10 mV that the post allows. The wider pair's gate feeds and
the larger coupling caps make the bias loops slower than the revision 2
pair's. Code 0 is now read over the last 40 ns of the first 200 ns, and each
stepped code after a 50 ns settle. Runs of the deck with these times on the
extracted core of commit 4e4c883 (`signoff sim signoff/huskel.toml band
--corner CORNER`, one corner at a time) gave:

| Corner | cover_low_ghz | cover_high_ghz | triode_margin_mv | Largest margin move (mV) |
|---|---|---|---|---|
| tt | 2.26645 | 2.57973 | 40.69 | 1.50 |
| ss_cold | 2.20269 | 2.51093 | 63.79 | 6.47 |
| ss_hot | 2.20542 | 2.50962 | 43.07 | 3.97 |
| ff_cold | 2.34074 | 2.65743 | 22.62 | 2.38 |

A first try at 160 ns and 40 ns left 9.92 mV of move at ss_cold, too close to
the check. The simulated time is now 2 x (200 + 3 x 90) = 940 ns a corner,
about the 960 ns of eight separate 120 ns points, so the CPU that stepping
the codes saved is spent again on settling the slower loops; the stepped form
keeps its two operating points instead of eight.

## Revision 2 on the schematic

The merged circuits (commit 64e7de7: start-up window, amplitude loop, staggered
varactors) were run whole with `signoff run signoff/huskel.toml` on the
schematic, with the estimated wire loads. Phase noise now meets the row at every
corner: -115.4 dBc/Hz at tt, -114.7 at ss_cold, -113.4 at ss_hot and
-115.7 at ff_cold (estimates), with white parts of -118.8, -117.5, -115.6 and
-120.9. The FoM at tt is -182.5 dBc/Hz against the stretch row's -182. This
is the second attempt on the row, and the first one that meets it. The
triode-sensing units cost amplitude at the slow corners (0.20 V per node at
ss_hot), which the lower FM terms more than repay.

Halving both triode units (16 um NMOS, 8 um PMOS) was tried as a fifth change
on adaptive_action: ss_hot rose only from 62.5 to 69.6 mV at the same
0.22 V per node, while the margin at ff_cold fell from 52 to 38.5 mV (signoff
sim startup at ss_hot and ff_cold, hand copy of the circuits of the tank
branch). The units stay at full size, and adaptive_action stays on the pending
list.

The crossings were run on the helpers' branches before the merge (startup at
all three with the amplitude loop, sequence at ff_wcs_cold and ff_hot_low with
the start-up window, as recorded above). They were not rerun on the merged
circuits, whose tank changed after those runs.

The whole `signoff run signoff/huskel.toml` on commit 64e7de7 took 52 min 43 s
of wall time and 323 CPU minutes on this machine's 8 cores, with nothing else
heavy running: 44 minutes for the specification rows and 8.7 minutes for the
planted fault. Its phase-noise runs took 29 to 32 CPU minutes a corner with the
FM runs still at 2 ps. At that CPU time a machine with 2 cores needs well over
the 100 minutes that the run may take there, and over the 120 minutes of a
landing, so the run time is not met yet. The run pinned to 2 cores was not
made. The largest parts left are the phase-noise bench (about 25 CPU minutes
a corner at 4 ps), the 36 balance runs (about 47 CPU minutes) and, once the
core is drawn again, the extracted netlist's cost.

The CI run of commit 8c0171a (`bash .ci/run` in a fresh clone with an empty
HOME, on this 8-core machine, nothing else heavy running) ended SIGNOFF OPEN on
both configurations in 41 min 20 s of wall time and 255 CPU minutes: 32 minutes
for the specification rows, 8 minutes for the planted circuit fault and under a
minute for the core's configuration. That is under the 60 minutes asked for 8
cores; on 2 cores the same CPU time needs about 130 minutes, so the 2-core goal
and the landing limit there are not met.

## Revision 2 on the extracted core

Every specification bench now simulates the merged netlist of the drawn core
(the core's cell in signoff/huskel.toml has its layout and extracted keys, and
`make test` runs `make extracted` first). The buffer and the inductor are not
drawn, so they stay schematic.

The drawn core's wiring adds about 0.17 pF to each tank node, 151 fF of it
plain wiring on tank_p and 113 fF on tank_n, and the extracted tank resonated
3.0% below the schematic without wire loads. The fixed MIMs were therefore cut
from 16.5 um to 15.6 um units on tank_p and from 16.25 um to 15.55 um on
tank_n, which takes back the difference less the 20 fF a node that the old
estimated loads held, and keeps tank_p's extra wiring from unbalancing the
swings. The tank row's window moved with it, to 2.305 to 2.525 GHz.

| Tank resonance, pair off, code 1, vtune at vdd/2 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Schematic, no wire loads, 16.5 and 16.25 um units | 2.418 | 2.349 | 2.348 | 2.503 GHz |
| Merged netlist, 16.5 and 16.25 um units | 2.345 | 2.279 | 2.277 | 2.427 GHz |
| Merged netlist, 15.6 and 15.55 um units | 2.408 | 2.342 | 2.340 | 2.489 GHz |

These are `signoff sim signoff/core.toml tank` runs on commits 7b25a98 and
5752d2f. On the oscillating macro (extracted core, `signoff sim
signoff/huskel.toml` on commit 5752d2f before the route resistors) the clock at
tt came to 2.4511 GHz against 2.4563 GHz on the schematic in the CI run of
commit 8c0171a, and the top of the band at ss_hot to 2.5025 GHz against
2.5216 GHz, so the band's upper margin is now 12 MHz.

The tank routes' loss enters circuits/huskel.spice as 0.13 ohm in series with
each tank pin, between the core and the inductor (the series equivalent at f0
and code 1 in "Resistance of the tank nets"). The planted bank fault now wires
the bit-0 switch's gate to band0_b in the schematic and in the layout script
alike, because a fault in the schematic alone would leave the extracted netlist,
which the row simulates, untouched. Its build is `make extracted`, whose LVS
still matches.

### Crossings

Each block's shortest benches were run once at the three crossing corners with
`signoff sim benches/crossings.toml BENCH --corner CORNER` on the schematic
(commit abde2d7, before the cuts for two cores, estimated wire loads in):

| Figure | ss_bcs_cold | ff_wcs_cold | ff_hot_low |
|---|---|---|---|
| startup amp90 | 79.5 ns | 73.1 ns | 84.6 ns |
| startup vgn and vgp settling | 104.1 and 104.8 ns | 155.5 and 99.9 ns | 120.9 and 97.4 ns |
| Envelope ripple | 0.10% | 0.09% | 0.10% |
| Triode margin at code 1 | 106.6 mV | 78.8 mV | 20.4 mV |
| Adaptive action | 132.6 mV | 159.2 mV | 87.4 mV |
| Clock at code 1 | 2.558 GHz | 2.357 GHz | 2.541 GHz |
| Disabled current | 0.002 uA | 0.09 uA | 8.6 uA |
| Band coverage | 2.330 to 2.722 GHz | 2.145 to 2.516 GHz | 2.325 to 2.705 GHz |
| Smallest band overlap | 39.6 MHz | 29.3 MHz | 34.9 MHz |
| Band triode margin | 90.2 mV | 56.0 mV | -11.1 mV |
| Re-enable and late-reference amp90 | 81.5 and 11.5 ns | 73.9 and 8.9 ns | 85.5 and 2.2 ns |

Every block works at every crossing, and every row holds but two. adaptive_action
misses as at the corners (it is on the pending list), and the band's triode row
misses at ff_hot_low by 11.1 mV, at the largest-swing point of the band, where
fast devices at 1.08 V leave the narrowest window. That case is listed on the
pending list (crossing_ff_hot_low). The clock row judges tt alone, and the
crossings' clock figures are printed for the record. The disabled current at
ff_hot_low is the leakage of fast devices at 85 C.

### Crossings on the redrawn core

After the bank switches and the coupling ratio changed (see "Start-up gain of
the lowest band"), startup, band and sequence ran again at the three crossings
on the extracted core (`signoff sim benches/crossings.toml BENCH --corner
CORNER`, commit 804bef4, the cuts for two cores in):

| Figure | ss_bcs_cold | ff_wcs_cold | ff_hot_low |
|---|---|---|---|
| startup amp90 | 77.3 ns | 74.0 ns | 76.0 ns |
| startup vgn and vgp settling | 96.7 and 106.6 ns | 155.7 and 101.1 ns | 119.4 and 90.0 ns |
| Envelope ripple | 0.10% | 0.10% | 0.11% |
| Triode margin at code 1 | 99.5 mV | 69.1 mV | 5.5 mV |
| Adaptive action | 155.4 mV | 185.4 mV | 111.7 mV |
| Clock at code 1 | 2.557 GHz | 2.374 GHz | 2.544 GHz |
| Disabled current | 0.002 uA | 0.09 uA | 8.6 uA |
| Band coverage | 2.365 to 2.689 GHz | 2.188 to 2.509 GHz | 2.362 to 2.677 GHz |
| Smallest band overlap | 36.0 MHz | 25.7 MHz | 31.1 MHz |
| Band triode margin | 86.0 mV | 48.5 mV | -32.6 mV |
| Re-enable and late-reference amp90 | 79.8 and 14.9 ns | 74.1 and 8.4 ns | 74.5 and 0.3 ns |

Every block still works at every crossing. The larger coupling ratio drives
the pair deeper into its conduction peak, so at ff_hot_low the band's triode
row now misses by 32.6 mV at code 0 and 0.1 V (by 23.2, 15.9 and 5.7 mV at the
next three points, and met from code 2 on), against 11.1 mV before, and the
steady triode margin at code 1 fell from 20.4 to 5.5 mV. The case stays on
the pending list. The start-up gain at ss_hot and the triode margin at
ff_hot_low pull the coupling ratio in opposite directions, and a fix needs the
amplitude loop to pull the swing back harder where the window is narrowest,
not a smaller ratio, which would leave code 3 dead at ss_hot again.

### Crossings on the class-C pair

startup, band and sequence ran once more at the three crossings on the
extracted core of the class-C pair (`make extracted`, then `signoff sim
benches/crossings.toml BENCH --corner CORNER`, commit e0f2c5d, whose circuits
and layout are those of commit 4e4c883, with the band bench's 200 ns and 50 ns
settles):

| Figure | ss_bcs_cold | ff_wcs_cold | ff_hot_low |
|---|---|---|---|
| startup amp90 | 69.4 ns | 58.2 ns | 56.2 ns |
| startup vgn and vgp settling | 82.1 and 104.4 ns | 698.2 and 698.2 ns (never) | 70.7 and 83.9 ns |
| Envelope ripple | 0.36% | 85.6% | 0.13% |
| Triode margin at code 1 | 94.8 mV | -97.2 mV | -5.0 mV |
| Adaptive action | 216.3 mV | 243.6 mV | 172.9 mV |
| conduction_deg | 166.3 | 160.2 | 165.1 |
| Clock at code 1 | 2.539 GHz | 2.373 GHz | 2.526 GHz |
| Disabled current | 0.002 uA | 0.10 uA | 9.0 uA |
| Band coverage | 2.349 to 2.664 GHz | not settled | 2.348 to 2.653 GHz |
| Smallest band overlap | 33.9 MHz | not settled | 27.5 MHz |
| Band triode margin | -23.5 mV (code 0, 0.1 V) | not settled | -29.9 mV (code 0, 0.1 V) |
| Re-enable and late-reference amp90 | 70.3 and 0.2 ns | 57.7 and 0.2 ns | 55.8 and 0.05 ns |

The class-C pair fails two crossings that the revision 2 pair passed. At
ff_wcs_cold the envelope never settles: it swings between 0.44 and 1.05 V
differential with a period of about 7 ns (140 MHz, some 17 cycles of the
carrier), the same limit cycle that attempt 3 showed at the sign-off corners,
and the band bench's post fails three of its points as unsettled. At
ss_bcs_cold the band bench's code 0 at 0.1 V, the largest swing, rings the
same way (0.58 to 0.95 V) and reads -23.5 mV of triode margin over the ring,
while its other seven points are steady with 48.8 mV or more. The band post's
settle checks compare the halves of the read window, so a steady limit cycle
passes them and shows only as a triode margin. At ff_hot_low nothing rings:
fast devices at 1.08 V leave the narrowest window, and the swing runs MN or MP
29.9 mV into triode at code 0 and 0.1 V and 5.0 mV at code 1 in startup,
against 32.6 mV and a 5.5 mV margin on the revision 2 core. Sequence holds at
all three: every restart, and the late reference, reaches 90% of its swing.

Three attempts on the ringing, each a startup run at ff_wcs_cold on the
extracted netlist with the named devices edited in it and in the schematic
alike, and the promising ones again at ss_hot and ss_cold, where class C is
shallowest (`signoff sim`, one run folder each, run side by side):

| Attempt | Change | ff_wcs_cold ripple | ss_hot action, conduction | ss_cold action, conduction |
|---|---|---|---|---|
| 1, the loop's own node | Rdn 15 or 35 um (about 4 and 10 kohm), Cn 12 um, Csn 12 um | 92%, 84%, 96%, 118% | not run | not run |
| 1 | the triode sensors XMNT, XMPT or both cut to 1 um, XMNT halved | 100%, 91%, 105%, 97% | not run | not run |
| 2, the gate feed | Rb 500 and 575 ohm | 67% | not run | not run |
| 2 | Rb 400 and 470 ohm | 45% | 126.1 mV, 176.8 degrees | not run |
| 2 | Rb 350 and 410 ohm | 10.7% | 120.4 mV, 178.6 degrees | not run |
| 2 | Rb 300 and 350 ohm | 0.14% | 113.7 mV, 180.9 degrees | 121.1 mV, 186.2 degrees |
| 2 | Rb 250 and 290 ohm | 0.10% | not run | not run |
| 3, the gate feed with more coupling | Rb 300 and 350 ohm, XCCN and XCCP 1 um wider | 70% | 121.7 mV, 178.2 degrees | not run |
| 3 | Rb 300 and 350 ohm, XCCN and XCCP 2 um wider | 114% | 129.1 mV, 175.7 degrees | not run |
| 3 | one feed at 300 or 350 ohm, the other at 610 or 700 | 43% (gn low), 59% (gp low) | not run | not run |
| 3 | each feed a triode MOS with its gate at the far rail, whose resistance falls with fast devices and cold: NMOS 1.5 or 3 um, PMOS 4 or 8 um | 109%, 41% | rings (129%, 18%) | rings (748%, 237%) |
| 3 | a linear MIM on each gate (11.5 um to vss, 14.1 um to vdd) with XCCN 25.2 and XCCP 22.6 um to keep k, fixed MIMs 13.56 and 12.34 um, Rb 400 and 470 ohm to keep the feed's time constant | 155% (40% at tt) | 121.4 mV, 179.8 degrees | rings (52%) |
| 3 | the same with Rb 610 and 700 ohm | 169% | not run | not run |
| 3 | twice the linear MIM (16.3 and 20 um), XCCN 29.1 and XCCP 25.9 um, fixed MIMs 12.8 and 11.0 um, Rb 300 and 360 ohm | 198% | 109.6 mV, 184.6 degrees | rings (117%) |

Neither the bias node's damping network nor the triode sensors set the ring,
and both feeds take part in it: cutting the sensors made it worse, and vgn and
vgp move by only 6 to 7 mV over it. The gate feed does. We take the ring to be
the feed's own loop: the gate's mean is set through Rb against about 1 pF of
coupling cap and gate capacitance of the wider pair, whose charge shifts with
the envelope as the devices turn on and off, so the feed is a bias loop of its
own with a time constant (0.6 ns at gn, 1.1 ns at gp) close to the tank's
envelope time constant, and it limit-cycles where the gain is highest: fast
devices, the largest swing and the worst-case resistors, which lengthen Rb.
Only feeds at or under 300 ohm stop it at ff_wcs_cold, and such a feed loads
the gates at f0 and takes back their swing: class C is lost at ss_hot (180.9
degrees) and ss_cold (186.2), which the class_c row holds at every sign-off
corner, and the action falls further. A wider coupling cap that gives the
swing back brings the ring back. A MOS feed, meant to be low at fast corners
and high at slow ones, is too high at the slow corners and rings there as
well. The sign-off corners are steady (0.12 to 0.20% ripple in the CI run of
commit 4e4c883), so the circuit stays as it is, and crossing_ff_wcs_cold and
crossing_ss_bcs_cold join crossing_ff_hot_low on the pending list with these
attempts.

Three attempts on the triode margin at ff_hot_low, each the band bench at
ff_hot_low and startup at ss_hot, where the action is smallest, on the
extracted netlist of commit 2854a44 with the triode sensors edited in it and
in the schematic alike (`signoff sim`, run beside a CI run):

| Attempt | XMNT, XMPT | Band triode margin at ff_hot_low (code 0, code 1 at 0.1 V) | ss_hot action, conduction |
|---|---|---|---|
| the drawn circuit | 32 um at 0.35 um, 16 um at 0.25 um | -29.9, -5.0 mV (startup at code 1) | 141.0 mV, 172.6 degrees |
| 1, half as wide again | 48 um, 24 um | -20.0, 4.6 mV | 131.6 mV, 174.8 degrees |
| 2, longer, so earlier onset | 32 um at 0.5 um, 16 um at 0.35 um | -25.4, -2.7 mV | 135.7 mV, 173.8 degrees |
| 3, twice as wide | 64 um, 32 um | -13.3, 13.4 mV | 125.5 mV, 176.4 degrees |

Stronger sensing pulls the swing back at ff_hot_low, but it pulls it back at
ss_hot too, where the action already misses, and even twice the width leaves
code 0 13.3 mV into triode. In these runs every step that helped ff_hot_low
cost action at ss_hot, so the sensors alone do not separate the narrow window
of ff_hot_low from the wide one of ss_hot. The circuit stays as it is and
crossing_ff_hot_low stays on the pending list with these attempts.

A feed of resistors and capacitors cannot be low at the envelope's 140 MHz
and high at f0, since its impedance only falls with frequency. Linear
capacitance on the gate nodes, with the coupling caps grown to keep k and Rb
cut to keep the feed's time constant, made the ring worse, not better (the
last three rows of the table): the ring grows with the coupling caps and the
gate node's capacitance as well as with Rb. An ideal common-mode damper on the
tank (behavioural sources, 500 ohm a side above 160 kHz, added by hand to the
generated ff_wcs_cold startup deck, outside the kit's devices and so outside
`signoff sim`) left the ring as it was, so the tank's common mode is not part
of it. The next step is a model of the envelope loop (the tank's amplitude
against the gate nodes' mean, with the feed) fitted to these runs, to find
which lever moves it without the gate swing that class C needs, and then the
triode sensors set again for ff_hot_low.

### Run time on the extracted core

The first CI run with every bench on the extracted core (`bash .ci/run` in a
fresh clone of commit 27d7081 with an empty HOME, pinned by taskset to six of
this machine's eight cores while the 2-core run below held the other two) took
50 min 42 s of wall time and 227 CPU minutes, the planted circuit fault's 405 s
included. By bench, read from the run folders' times on that loaded machine:
phase noise about 82 minutes over its four corners, band 48, balance 31 (36
runs), startup 28, sequence 23 and disturb 15. The merged netlist runs about as
fast as the schematic, so the cuts above did not reach the 190 CPU minutes that
a 2-core machine needs for 100 minutes, and the largest parts left are the phase
noise bench and band.

| Run | Commit | Cores | Wall | CPU | Verdict |
|---|---|---|---|---|---|
| `bash .ci/run`, fresh clone, empty HOME | 27d7081 | 6 of 8 (taskset -c 2-7), beside the 2-core run | 50 min 42 s | 227 min | huskel FAIL (band at ss_hot, then listed), core PASS |
| `bash .ci/run`, fresh clone, empty HOME | 27d7081 | 2 (taskset -c 0,1), beside the runs on the other six | 107 min 38 s | 206 min | huskel FAIL (the same), core PASS |
| `bash .ci/run`, fresh clone, empty HOME | 09c8c5e | 6 of 8 (taskset -c 2-7), beside the end of the 2-core run | 42 min 16 s | 203 min | huskel OPEN, core PASS |
| `bash .ci/run`, fresh clone, empty HOME | 805ccd1 (documents only after 09c8c5e) | all 8, nothing else heavy running | 36 min 53 s | 232 min | huskel OPEN, core PASS, the same table |
| `bash .ci/run`, fresh clone, empty HOME | 6798468 (model bench, second circuit fault, short phase-noise bench) | 6 of 8 (taskset -c 2-7), beside the 2-core run, four phase-noise design runs and a helper's runs | 62 min 52 s | 221 min | huskel OPEN (adaptive_action only), core PASS |
| `bash .ci/run`, fresh clone, empty HOME | 6798468 | 2 (taskset -c 0,1), beside the run above, the design runs and a helper's runs | 109 min 8 s | 211 min | huskel OPEN (adaptive_action only), core PASS, the same table |
| `bash .ci/run`, fresh clone, empty HOME | b209180 (datasheet, plot scripts, README and pending after 6798468) | 6 of 8 (taskset -c 2-7), beside the end of the 2-core run | 44 min 16 s | 211 min | huskel OPEN (adaptive_action only), core PASS, the same table |
| `bash .ci/run`, fresh clone, empty HOME | 4e4c883 (class-C pair, core redrawn, band codes stepped) | all 8, nothing else heavy running | 23 min 19 s | 133 min | huskel FAIL (band at tt and ss_cold not settled), core PASS |
| `bash .ci/run`, fresh clone, empty HOME | 2854a44 (band settles of 200 and 50 ns, documents) | 2 (taskset -c 0,1), nothing else heavy running | 67 min 31 s | 133 min | huskel OPEN (adaptive_action only), core PASS |
| `bash .ci/run`, fresh clone, empty HOME | a643092 (documents, one read-window check and one settle check shared) | all 8, beside six design runs for its first 13 minutes | 29 min 32 s | 144 min | huskel OPEN (adaptive_action only), core PASS |

The run pinned to two cores took 107.6 minutes, inside the 120 minutes of a
landing but over the 100 minutes asked for, so the 2-core goal is not met.
With the model bench (about 18 CPU minutes), the second circuit fault (about
6) and the shorter phase-noise bench (about 26 fewer), the run of commit
6798468 took 109.1 minutes and 211 CPU minutes pinned to two cores, still
inside a landing's 120 and still over the 100 asked for. The other cores were
busy with the 6-core run, so both figures are from a loaded machine. The
largest parts left are the band bench (eight 120 ns points a corner, about 10
CPU minutes a corner), the phase-noise bench (about 8.5) and startup and
sequence; the next cut would take the band points from a restored steady
state, as the model bench does, which needs its triode readings compared
against the present form first. The
8-core goal of 60 minutes is met: 36.9 minutes on all eight.

On the class-C pair the run of commit 2854a44, pinned to two cores with
nothing else heavy running on the machine, took 67.5 minutes of wall time and
133 CPU minutes (7919 s user and 56 s system, from /usr/bin/time), inside the
100 minutes and 150 CPU minutes asked for, which leaves about 17 CPU minutes
for the divider's benches and the logic's flow. The run of commit 4e4c883 on
all eight cores took the same 133 CPU minutes. Against the 211 CPU minutes of
commit 6798468, most of the difference is the machine: those runs shared it
with others, and the band bench's cut was spent again on its longer settles
(see "Cuts for two cores").

### Phase-noise bench for two cores

The phase-noise bench took 14 to 17.5 CPU minutes a corner alone on this
machine, the largest part of a CI run. Its short form keeps every term of the
estimate and cuts the simulated time:

- The 16 ISF injections run at a step of T/125 and read the phase 10 cycles
  after the injection instead of 20 at T/250, which moved Gamma rms by under
  0.2%.
- The FM runs step each bias current once, against one reference run in which
  nothing is stepped, instead of both ways. The varactor gates are still
  stepped both ways, because one-sided gate steps misread the gate slopes by
  over 1% at ss_cold and every bias slope is corrected with them. One-sided
  bias steps moved the bias slopes by at most 1.3 kHz/uA.
- The gate steps are read from 15 ns instead of 25 ns, which moved the gate
  slopes by under 0.2%.
- The stepped vtune run is dropped: every varactor terminal but the gate sits
  on vtune, so with the gates held, vtune moves the frequency by minus the sum
  of the gate slopes. The stepped vtune runs that this replaces read from 2.7%
  less to 0.8% more.
- The seven tuning points settle for 30 ns at an 8 ps step (read from 30 to
  42 ns instead of 35 to 55 ns at 4 ps). That reads every
  point about 0.4% low, which cancels in the steepest-segment ratio that the
  estimate uses, and moved the ratio by under 0.3%.
- The steady run stays at 250 ns. Ending it at 200 ns moved the gate slopes by
  up to 8%, because a gate step applied at another phase of the cycle injects
  another charge.

Both forms ran on the extracted core of commit 53e4cfe (`signoff sim
signoff/huskel.toml phase_noise --corner CORNER --samples 0 -j 1`, the long
form as in commit 53e4cfe, the short form as in commit be70db8), two
simulations at once:

| Corner | L(1 MHz), long and short | FoM, long and short | White, long and short | FM, long and short | CPU, long and short |
|---|---|---|---|---|---|
| tt | -116.233 and -116.229 dBc/Hz | -183.232 and -183.227 | -118.423 and -118.430 | -120.256 and -120.233 | 838 and 512 s |
| ss_cold | -115.196 and -115.180 dBc/Hz | -183.356 and -183.340 | -116.753 and -116.754 | -120.406 and -120.352 | 1048 and 507 s |
| ss_hot | -113.371 and -113.389 dBc/Hz | -181.174 and -181.192 | -114.580 and -114.594 | -119.517 and -119.544 | 848 and 504 s |
| ff_cold | -116.970 and -116.985 dBc/Hz | -183.246 and -183.262 | -120.703 and -120.711 | -119.361 and -119.381 | 1043 and 592 s |

Every figure in the table moved by under 0.06 dB, against a margin of 1.4 dB
on the phase-noise row at ss_hot. The bias-current terms moved more, up to
11.6 dB for IREF,N at ss_hot, but every term that moved over 0.25 dB lies 27 dB
or more below the total. Their slopes are small remainders after the gate
correction: at tt, 199 of the 206 kHz shift of the IREF,N step comes through
the varactor gates, so a 1% error in a gate slope moves a bias slope by 20 to
30%. This fragility is in the long form as well.

Tried and dropped: ending the steady run at 200 ns (see above), one-sided
gate steps (the bias slopes moved by up to 46% at ss_cold), FM runs at an 8 ps
step (gate slopes 1.2% low at tt), tuning points read from 20 ns (ratio 1.1%
low at ss_cold), fewer tuning points (the steepest segment moves between
corners) and KLU for the transient runs (ngspice stops on the restored runs'
.ic lines). The bench's CPU fell by about 40%, some 28 CPU
minutes over the four corners. The times are from a shared machine, so they
are only a guide.

### The phase-noise estimate against offset

The bench takes `--offset F` to give the estimate at another offset, with
its figures keeping their 1 MHz names and offset_hz printed beside them. The
design configuration runs it at 100 kHz, 300 kHz, 3 MHz and 10 MHz
(`signoff sim benches/design.toml phase_noise_100khz --corner ss_hot`, and so
on, commit 6798468, extracted core). At ss_hot:

| Offset | Estimate | White (ISF) | IREF,P FM | Varactor gates FM, each side | vtune FM |
|---|---|---|---|---|---|
| 100 kHz | -80.9 dBc/Hz | -96.3 | -90.2 | -84.8 and -84.6 | -105.2 |
| 300 kHz | -98.8 dBc/Hz | -105.9 | -107.3 | -103.9 and -103.7 | -114.8 |
| 3 MHz | -125.2 dBc/Hz | -125.9 | -144.2 | -143.9 and -143.7 | -134.8 |
| 10 MHz | -135.8 dBc/Hz | -136.3 | -157.3 | -162.4 and -162.2 | -145.8 |

Above 1 MHz the tank's white noise sets the estimate, falling 20 dB a decade.
Below it, the noise of the 5 Mohm varactor feeds takes over: it is filtered by
the gate node only above about 35 kHz, so the gates' FM falls 40 dB a decade
and reaches the white term near 500 kHz. The loop of the synthesiser must
therefore suppress the oscillator's own noise up to about 300 kHz, or the
feeds must be made quieter (a larger gate capacitance or a lower feed
resistance with its own settling), which this design has not done.

On the class-C pair (the same runs on the extracted core of commit 2854a44,
outside CI, and the 1 MHz point of its CI run), at ss_hot:

| Offset | Estimate | White (ISF) | IREF,P FM | Varactor gates FM, each side | vtune FM |
|---|---|---|---|---|---|
| 100 kHz | -79.0 dBc/Hz | -97.7 | -82.0 | -85.5 and -84.7 | -105.7 |
| 300 kHz | -96.6 dBc/Hz | -107.3 | -99.1 | -104.7 and -103.9 | -115.2 |
| 1 MHz | -114.7 dBc/Hz | -117.7 | -120.7 | -125.6 and -124.9 | -125.7 |
| 3 MHz | -126.1 dBc/Hz | -127.3 | -137.4 | -144.6 and -143.9 | -135.3 |
| 10 MHz | -136.9 dBc/Hz | -137.7 | -150.6 | -163.1 and -162.4 | -146.2 |

The IREF,P term is now the largest below 1 MHz, 7.6 dB above its revision 2
value at 1 MHz and 8.2 dB at 100 kHz, and the white term crosses the FM near
1.5 MHz instead of 500 kHz. Whether the rise is the class-C pair's frequency
following MP's bias more steeply or the mirror's own noise was not broken
down. The row at 1 MHz still holds with 2.7 dB to spare, and the synthesiser's
loop must now suppress the oscillator's noise up to about 1 MHz.

### The lowest band at ss_hot on the extracted core

The first CI run with every bench on the extracted core (commit 27d7081) lost
the band rows at ss_hot. There the band bench found code 3 barely oscillating:
0.084 V differential peak at vtune = 0.1 V and a swing decaying below 0.02 V at
vdd - 0.1 V, where the other codes held 0.20 to 0.46 V. The same bench on the
extracted core before the 0.13 ohm tank-route resistors went in held 0.22 and
0.17 V at code 3 (`signoff sim signoff/huskel.toml band --corner ss_hot`, commit
5752d2f), so at code 3 and ss_hot the pair's negative conductance only just
covers the tank's loss, and the route loss tips it over. Code 3 has both bank
bits on, whose switches load the tank hardest, and ss_hot has the weakest
devices. The fix is more start-up gain at the low band (a lower-loss bit-1
switch with the fixed MIM re-centred for its off capacitance, or a stronger
coupling ratio), which moves the drawn core and every row with it.

### Start-up gain of the lowest band

The start_gain deck (`signoff sim benches/design.toml start_gain --corner
CORNER`, outside CI) drives a test current across the tank of the enabled
macro, linearised at its operating point, and reads the admittance across the
tank where its susceptance crosses zero. That conductance is the net loss at
resonance: the pair's negative conductance against the inductor, the bank, the
varactors and the buffer. It takes two seconds a corner, and it agreed with
the band bench on the failing case. On the extracted core of commit 53e4cfe
at ss_hot it gave -0.72 mS at code 0 and vtune = 0.1 V, falling to -0.03 mS
at code 3 and 0.1 V and +0.05 mS at code 3 and vdd - 0.1 V, where the band
bench saw the swing decay.

Each band bit costs start-up gain twice: its switch's channel loss, and the
lower frequency, at which the inductor's parallel resistance (omega L)^2 / R
falls from 542 ohm at 2.5 GHz to 443 ohm at 2.26 GHz. The second is fixed by
the inductor. The same deck on edited copies of the extracted netlist at
ss_hot gave, at code 3 (vtune 0.1 V and vdd - 0.1 V):

| Change | Code 0, 0.1 V | Code 3, 0.1 V | Code 3, vdd - 0.1 V | Code 0 frequency |
|---|---|---|---|---|
| None (commit 53e4cfe) | -0.72 mS | -0.03 mS | +0.05 mS | 2.509 GHz |
| Both switches twice as wide | -0.72 mS | -0.20 mS | -0.11 mS | 2.499 GHz |
| Coupling MIMs 15.5 um and 22 um (k up about 10%) | -0.97 mS | -0.28 mS | -0.21 mS | 2.502 GHz |
| Both | -0.97 mS | -0.45 mS | -0.36 mS | 2.492 GHz |

Both went in: the bank switches now have 4 um fingers (48 and 96 um), and the
coupling MIMs are 15.5 um square (gn) and 21 by 23 um (gp). The fixed MIMs
came down from 15.6/15.55 um to 15.15/15.1 um units, to win back the off
capacitance and to lift the band by about 14 MHz, which splits the margin
between band_high at ss_hot (2.49 GHz at least) and clock_centre at tt
(2.49 GHz at most). The core was redrawn (layout/core.tcl), and
`signoff run signoff/core.toml` passes DRC and LVS with the tank row at
2.346 to 2.504 GHz.

On the redrawn extracted core the deck gives, over the eight band points:

| Corner | Code 0, 0.1 V | Code 3, vdd - 0.1 V | Frequencies |
|---|---|---|---|
| tt | -1.59 mS | -1.11 mS | 2.280 to 2.604 GHz |
| ss_cold | -1.32 mS | -0.78 mS | 2.205 to 2.524 GHz |
| ss_hot | -1.00 mS | -0.42 mS | 2.207 to 2.520 GHz |
| ff_cold | -2.19 mS | -1.79 mS | 2.368 to 2.698 GHz |

The bank routes' own resistance (4.4 and 5.1 ohm a side, from the table in
"Resistance of the tank nets", drawn for the narrower switches) is not in the
simulated netlist. At code 3 and ss_hot it costs about 0.11 mS, which leaves
about -0.31 mS.

The band bench on the redrawn core (`signoff sim signoff/huskel.toml band
--corner CORNER`, extracted core):

| Figure | ss_hot | ff_cold |
|---|---|---|
| Code 3 at vdd - 0.1 V (band_low) | 2.2035 GHz | 2.3567 GHz |
| Code 0 at 0.1 V (band_high) | 2.5124 GHz | 2.6822 GHz |
| Smallest overlap of adjacent codes | 11.5 MHz | 39.5 MHz |
| Triode margin over the band | 48.1 mV | 27.8 mV |

Every code oscillates at ss_hot. The larger coupling ratio drives the pair
harder into its conduction peak, so the triode margins at ff_cold fell: over
the band from 41.9 to 27.8 mV, and at steady state (startup bench) from 61.3 to
43.0 mV. Both are still met.

### Second circuit fault

The second planted circuit fault takes every varactor feed, and its start-up
bypass, from the top tap of the string instead of its own staggered tap, in
the schematic and in the layout script alike, so LVS still matches. All six
units then sit at the third unit's bias, and at vtune = vdd/2 the tank carries
less varactor capacitance. The startup bench at tt on the faulted extracted
core gave a clock of 2.5075 GHz against 2.4646 GHz on the intact core, so
clock_centre (2.49 GHz at most) catches it (`signoff sim signoff/huskel.toml
startup --corner tt` on patched and intact copies of commit 804bef4). It moves
the tuning curve, which is what the model bench compares. A first candidate,
the IREF,N mirror drawn with 22 fingers instead of 11, raised the power at tt
only from 2.66 to 3.05 mW, because the triode-sensing units held the core
current back; it pushed MN 22.6 mV into triode, which only a project row
catches, so it was not kept.

## Class C in fact

The revision 2 pair ran in class AB: at tt both gates sat 32 mV above
threshold on average, and MN's gate was above threshold for 202 degrees of the
cycle (229 at ss_hot). The startup bench now prints, from the probe replicas
over the last 50 ns, the degrees with Vgs above the replica's own threshold
(mn_conduction_deg, mp_conduction_deg and the larger, conduction_deg), the
degrees with the current above 5% of its peak, and the mean of Vgs - Vth. The
project's row class_c holds conduction_deg at 180 degrees or less.

### Sizing from the device curves

DC sweeps of one 4 um sg13_lv finger at Vds = 0.35 V at each corner, averaged
over a cosine gate swing, give the gate bias at which the pair carries 1 mA on
average. Checked against the revision 2 pair (they put MN 38 mV above
threshold with 120 mV of action at tt, against 32 mV and 132 mV measured), they say that width
alone buys little: at ss_hot and 0.17 V of gate swing the action grows from
111 mV at today's width to 144 mV at 2.4 times and 160 mV at 4 times. The
gate swing is the stronger lever, about 0.5 mV of action per device for each
mV of swing, so both levers were tried.

### Attempts

Each attempt is a startup run at tt, ss_cold, ss_hot and ff_cold (`signoff
sim` on the schematic with the replicas' gate nets saved, or on the extracted
core where named). The coupling ratio k is the gate swing over the tank swing
at tt.

| Attempt | Pair | k | Rb (gn, gp) | Result |
|---|---|---|---|---|
| 1 | 10 um fingers | 0.76 | 1.0, 1.0 kohm | squegs at all four corners (44 to 60): the envelope runs to 1.25 V differential, triode drops the gain and it collapses every 60 to 90 ns |
| 2 | 8 um fingers | 0.60 to 0.65 | 1.0, 1.16 kohm | steady at all four, class C at all four, but 144 mV at ss_cold, where the core carries 0.82 mA |
| 3 | 8 um, IREF,N 12/6 of iref | 0.64 | 1.0, 1.16 kohm | schematic: 222, 169, 166 and 277 mV, class C at all four (171 degrees at worst). Extracted: the envelope rings at about 165 MHz at tt, ss_cold and ff_cold (ripple 71 to 117%) |
| final | as 2, IREF,N 12/6 of iref | 0.60 to 0.65 | 610, 700 ohm | extracted (CI run of commit 4e4c883): steady at all four (ripple 0.12 to 0.20%), class C at all four (176.5 degrees at worst, ss_cold), 197.0, 146.8, 141.0 and 251.7 mV at tt, ss_cold, ss_hot and ff_cold |

Between the attempts, runs at tt and ss_hot alone placed the stability edge.
At 10 um fingers, k of 0.72 with 0.7 kohm and k of 0.66 with 0.85 kohm both
rang or squegged at tt. At 8 um, k of 0.69 rang at tt (85% ripple) where
ss_hot was steady with 186 mV, and doubling Cn to 1 pF with a 3 kohm zero
resistor made it worse (98% at tt, 50% at ss_hot). At 6 um fingers k of 0.70
was steady with 176 mV at ss_hot but only 4 degrees inside class C there.

The ringing of attempt 3 on the extracted core is the amplitude loop, not
squegging: the envelope swings between 0.50 and 0.91 V differential with a
period near 6 ns, and the mean stays put. The gate feed's pole sits inside
that loop, and M4 and M3, now twice as wide, give the loop twice the gain. On
the extracted netlist with Rb edited in both netlists (so the check still
matches them), 610 and 700 ohm steadied tt (0.17%) but left ss_cold at 5% and
ff_cold at 25%, and 400 and 470 ohm steadied all three but gave 138 mV and
179 degrees at ss_cold. A smaller damping resistor in Cn's branch (3 kohm)
made the ringing worse. The final circuit takes 610 and 700 ohm with k back
at 0.60 to 0.65 (XCCN 20.4 um, XCCP two 18.7 um units): on the edited extraction
it gave 196.9, 146.7 and 251.6 mV at tt, ss_cold and ff_cold with 0.10 to
0.19% ripple and 162, 177 and 161 degrees. The drawn final circuit gave the
same at those corners in the CI run of commit 4e4c883, and 141.0 mV at ss_hot,
which the edited runs had not reached.

| Corner (CI run of 4e4c883, extracted) | conduction_deg | MN, MP gate bias | MN, MP above 5% of peak | Core current | Amplitude (p, n) | Action |
|---|---|---|---|---|---|---|
| tt | 162.1 | -33.2, -39.8 mV | 191, 176 degrees | 1.083 mA | 0.324, 0.351 V | 197.0 mV |
| ss_cold | 176.5 | -6.1, -22.8 mV | 195, 179 degrees | 0.882 mA | 0.249, 0.271 V | 146.8 mV |
| ss_hot | 172.6 | -20.0, -15.2 mV | 215, 199 degrees | 0.938 mA | 0.254, 0.276 V | 141.0 mV |
| ff_cold | 160.6 | -40.9, -65.5 mV | 175, 161 degrees | 1.237 mA | 0.400, 0.431 V | 251.7 mV |

IREF,N moved from 11/6 to 12/6 of iref, because at ss_cold XMNS has 0.24 V of
Vds against its reference diode's 0.6 V and lost 14% of its current (79 uA
against 92 uA at the operating point), which left the pair 0.82 mA.

### What limits the adaptive action

The slow corners are the worst, ss_hot with 141.0 mV and ss_cold with 146.8 mV.
There the supply is 1.08 V and the core carries 0.88 to 0.94 mA, so each tank
node swings 0.25 to 0.28 V and MN's gate about 0.17 V, while 73 to 104 mV of
triode margin is left unused. MN's gate sits only 6 to 20 mV below threshold,
so the pair is in class C but not deep in it. Both levers that
raise the gate swing (k, and the current through IREF,N) make the amplitude
loop ring at tt and ff_cold first, where the swing is largest and M4 and M3
have the most gain, and the only cure found, a faster gate feed, loads the
tank and takes back the swing. The row therefore stays on the pending list
with its best figure. A loop with less gain at the fast corners (M4 and M3 at
a smaller share of the pair with a larger IREF, or a damping network sized at
ff_cold for the wider devices) is the next step, with the layout of the bias
rows it needs.

## Model

model/huskel_vco.sv is a real-number SystemVerilog model of the macro, for the
records that are too long for the transistors and for the band-select logic to
come. It takes en, vtune, band[1:0], vdd and iref, and gives the clock as an edge
beside its frequency and phase (in cycles since start-up), the differential
amplitude and the supply current. It reads its parameters at start from a file
that the model bench writes at one corner (`+huskel_vco_parameters=FILE`).

### Equations

The tank resonates where the imaginary part of its admittance is zero. For an
inductor L with series resistance R across a capacitance C that gives

    f = sqrt(1 / (L C) - (R / L)^2) / (2 pi)

which is 1 / (2 pi sqrt(L C)) less about 0.3% for the inductor's loss at Q = 12.
The capacitance is the sum of three parts:

    C = C_bank(code) + C_var(vtune, a) + C_dev
    C_var(vtune, a) = mean over theta of C_ss(vtune - a sin(theta)) 2 cos^2(theta)
    a = k A / 2

C_ss is the tank's small-signal differential capacitance against vtune at
code 1, C_bank each code's offset from code 1, A the differential amplitude,
k the share of a tank node's swing (A / 2) that reaches the varactor gates, and
C_dev the pair's large-signal capacitance. Each PMOS unit's capacitance follows
its gate minus vtune. The gate sits at its tap behind 5 Mohm, so its mean does
not move with the swing, and it swings by k A / 2 about it. Moving vtune by
-a sin(theta) moves every unit's gate-to-vtune voltage as the swing does, so one
small-signal sweep over a wider vtune range covers all three units at once.
The fundamental of i = C(v) dv/dt under a sinusoid weights C by 2 cos^2(theta),
the square of the normalised slew (E. Hegazi and A. A. Abidi, "Varactor
characteristics, oscillator tuning curves, and AM-FM conversion", IEEE Journal
of Solid-State Circuits, 2003). A plain mean over the cycle would weight the
peaks, where no charge moves, as much as the crossings. For example, a quadratic
C-V c0 + c2 v^2 averages to c0 + c2 (vtune^2 + a^2 / 4), where a plain mean
gives a^2 / 2; the tcltests hold both this and the weight of an ideal step.

Once en is high and the reference has arrived (iref within 10% of its value
at the corner), the amplitude rises as a delayed exponential,

    A(t) = A_f (1 - exp(-(t - t_start - t_dead) / tau))

where t_start is the later of the two events. The clock toggles from
t_start + t_dead at the tank frequency of the present amplitude, and stops and
parks low in the same time step as en falls or the reference leaves. The supply
current is I_off with en low, and I_off + (I_on + G (vdd - vdd_corner) - I_off)
iref / iref_corner with en high, because the mirrors scale with the reference.
The model takes the same delay from the reference's arrival as from enable. The
sequence bench shows the transistors start sooner after a slow reference ramp
(0.35 to 101.6 ns from the ramp's end against 66 to 150 ns from enable, CI run
of commit 09c8c5e), so the model is the slower of the two there.

### Where each parameter comes from

Every parameter comes from a simulation that the model bench runs at the
corner it is given, on the extracted core.

| Parameter | Run | Reading |
|---|---|---|
| A_f, f0, I_on, iref_corner | Start-up transient of 300 ns from enable at 5 ns, code 1, vtune at vdd/2 | Means over whole cycles of the last 30 ns |
| t_dead, tau | The same | Fitted through the envelope's 10% and 90% times from enable |
| I_off | The same | Mean supply current 1 to 4.5 ns, before enable |
| C_ss(vtune) | AC at f0 with the inductor replaced by an open, the pair held off through its bias nets, each tank node held at its mean through 10 Mohm, code 1, vtune from -0.5 V to vdd + 0.5 V in 25 mV steps | Im(Y) / omega of the differential admittance |
| C_bank(code) | The same fixture, every code at 0.1 V, vdd/2 and vdd - 0.1 V | Mean offset from code 1, which must hold to 0.2% over the three points |
| k | The same twelve points | Mean over every varactor gate of its voltage over its tank node's |
| L, R | The same fixture with the inductor in place, code 1, vdd/2 | 1 / (Y_with - Y_without) |
| G | Operating points with the pair held off at vdd +-50 mV | Slope of the supply current |
| C_dev | Calibration at one point: the start-up run's f0 against the passive tank at code 1 and vdd/2 | 1 / (L (omega^2 + (R/L)^2)) - C_bank - C_var |

C_dev is the only calibration, and it uses the start-up run alone. It came to
3.8 to 4.9 fF over the corners, 0.3% of the tank. The bank offsets held to
0.1 fF over the tuning points at tt, so bank and varactors add. The amplitude is
held at code 1's over every code, although the transistors' swing falls from
0.62 V at code 0 to 0.41 V at code 3 at tt. Running the tt parameters with
0.43 V moved code 3's frequencies by under 0.01%, so the model does not follow
the swing per code.

### The comparison

Each of the twelve points (codes 0 to 3 at 0.1 V, vdd/2 and vdd - 0.1 V)
restores the start-up run's last state with the new code and vtune, as the
phase-noise bench restores its steady state. The bank's nets and vtune are left
for the operating point to set, and the inductor keeps its current through a
copy that holds its saved voltage for 10 fs. The frequency is read over whole
cycles from 10 to 15 ns. The model runs in Icarus on the same points, driven by
benches/model/driver.sv, and the bench fails if the model's clock edges depart
from its frequency output by more than 0.01%.

**Settle comparison.** At tt, the frequencies after each settle were compared
with those after 150 ns from the same restored state (hand run of the model
bench with `--settle 150e-9 --settle-check "2e-9 5e-9 10e-9 15e-9 20e-9 30e-9
60e-9 100e-9"` and the SIGNOFF_ variables of a `signoff sim` run at tt,
extracted core, the bench as in commit 0380a99 but for its default settle):

| Settle | 2 ns | 5 ns | 10 ns | 15 ns | 20 ns | 30 ns | 60 ns | 100 ns |
|---|---|---|---|---|---|---|---|---|
| Largest change against 150 ns | 0.047% | 0.061% | 0.062% | 0.059% | 0.053% | 0.041% | 0.012% | 0.003% |

The shortest settle within 0.1% is 2 ns. The frequency moves away and comes back
as the amplitude loop settles at the new code, most at the middle of codes 2
and 3, where the tuning gain and so the amplitude's pull on the varactors are
largest. The bench takes 10 ns to keep room at corners where the swing moves
more between codes.

### Figures at the corners

`signoff sim signoff/huskel.toml model --corner CORNER --out DIR --samples 0 -j 1`
on commit 0380a99, extracted core, two corners at once on a shared machine.
CPU is the bench's own count of its simulations and Tcl.

| Corner | freq_error_pct | Worst point | Supply, transistors and model | Amplitude | amp90, transistors and model | CPU | Wall |
|---|---|---|---|---|---|---|---|
| tt | 0.141 | code 3, 0.1 V | 2.207 and 2.207 mA | 0.563 and 0.563 V | 90.0 and 90.1 ns | 3.8 min | 3 min 53 s |
| ss_cold | 0.129 | code 3, 0.1 V | 1.806 and 1.806 mA | 0.408 and 0.408 V | 135.6 and 135.7 ns | 3.6 min | 3 min 40 s |
| ss_hot | 0.155 | code 3, 0.1 V | 1.931 and 1.931 mA | 0.367 and 0.367 V | 151.4 and 151.6 ns | 4.2 min | 4 min 17 s |
| ff_cold | 0.197 | code 3, 1.22 V | 2.499 and 2.499 mA | 0.736 and 0.736 V | 68.2 and 68.2 ns | 4.7 min | 4 min 45 s |

These runs were on the core before its bank switches and coupling ratio
changed (see "Start-up gain of the lowest band"). On the redrawn core the CI
run of commit 6798468 gave 0.120% at tt, 0.112% at ss_cold, 0.143% at ss_hot
and 0.168% at ff_cold, with no dead point; the datasheet tables its supply,
amplitude and amp90 beside the model's.

The model row is met at every corner with at least five times margin. Supply,
amplitude and amp90 agree by construction, because their parameters come from
the same start-up run, and are printed for the record. The errors follow one
pattern at every corner: the model is right within 0.02% at mid-range and
falls 0.1 to 0.2% low at both ends of the tuning range, more so at codes 2 and
3, the farthest from the calibration point. At ss_hot the restored swing of
code 3 decays from 0.37 V to 0.12 to 0.15 V by the read window, as the band
bench's dead code-3 point there predicts, so those three points compare the
model with a decaying ring, and the model, which holds code 1's amplitude,
still matches it within 0.16%.

### Records from the model

`make model-curves MODEL_RUNS="DIR ..."` writes build/model/curves_CORNER.txt,
the tuning curve of every code at 50 mV steps from 0.1 V to vdd - 0.1 V, from
each huskel_vco.params that a model bench run left under the folders given.
`make model-supply MODEL_RUNS="DIR ..."` writes build/model/supply_CORNER.txt,
the supply current from 1.08 to 1.32 V at code 1. From the four runs above:

| Corner | Coverage | Smallest overlap | Steepest gain | Supply at 1.08 and 1.32 V |
|---|---|---|---|---|
| tt | 2.249 to 2.586 GHz | 21.2 MHz | -193 MHz/V | 2.140 and 2.274 mA |
| ss_cold | 2.177 to 2.507 GHz | 10.8 MHz | -205 MHz/V | 1.806 and 1.992 mA |
| ss_hot | 2.179 to 2.504 GHz | 7.2 MHz | -178 MHz/V | 1.931 and 2.108 mA |
| ff_cold | 2.332 to 2.676 GHz | 32.3 MHz | -201 MHz/V | 2.365 and 2.499 mA |

The ss_hot coverage is the model's: its code 3 assumes a swing that the
transistors do not keep there (see "The lowest band at ss_hot on the extracted
core").

### Failures met

- **The tuning curve is not monotonic at its low end.** Every code at every
  corner rises in frequency from 0.1 V to about 0.2 V (to 0.25 V at ss_cold)
  before it falls, by about 1 MHz at tt, because the tank's small-signal
  capacitance has its minimum near 0.25 V and rises again below it (1.2486 pF
  at 0.225 V and 1.2513 pF at 0.075 V at code 0, tt). The transistors show the
  same: at tt and code 1 they give 2.4935, 2.4942, 2.4941, 2.4929 and
  2.4903 GHz at 0.1, 0.15, 0.2, 0.25 and 0.3 V (hand runs from the restored
  state, read from 15 to 20 ns, the 0.1 V point from the settle comparison),
  against the model's 2.4925, 2.4933, 2.4935, 2.4924 and 2.4898 GHz.
  The model's testbench checks monotonic tuning on synthetic parameters
  (model/huskel_vco_tb.params), and fails that check, as it should, when run on
  a corner's parameters (`make model-test MODEL_PARAMETERS=...`). A band-select
  search must not assume that the frequency falls everywhere in vtune. The
  circuit is not changed here.
- **The tank sweep cost a minute and a half.** The first sweep ran an operating
  point and then an AC analysis at each of 388 points (83 CPU seconds at tt).
  An AC analysis finds its own operating point, so the bench runs it alone, and
  sweeps vtune at code 1 only, with the other codes at the three tuning points,
  because the bank offsets do not move with vtune.
- **A one-row table was refused.** The measure package's table reader needs two
  rows, so the inductor branch's single admittance is written as figures.

## Divide-by-two quadrature stage

The stage (circuits/divider.spice) takes clk_p and clk_n from the buffer and
gives I and Q at f0/2 and a rail-to-rail clock at f0/4 for the band-select
logic. It has its own supply pin, so the macro's power row stays as the
specification writes it.

| Block | File | Tail | Role |
|---|---|---|---|
| Master and slave latches | cml_latch | 200 uA each, 4:1 from the 50 uA reference diode | I (master) and Q (slave) at f0/2, clocked from clk_p and clk_n |
| f0/4 divide-by-two | cml_latch_low, twice | 10 uA each, 1:5 | Clocked from I |
| Dummy on Q | cml_latch_low, twice | 10 uA each | The same clock input on Q, outputs unused (design review, finding 36) |
| CML-to-CMOS converter | cml_to_cmos, cml_to_cmos_amplifier | 8 uA in each of two amplifiers | f0/4 rail to rail into a standard cell's input |

Each latch is a tracking pair and a cross-coupled holding pair on a clocked
pair, with rppd loads and a tail mirrored from nref. The tail stays, because
the buffer's outputs sit near vdd - 0.24 V (finding 37). nref reaches the
tails through an NMOS pass device that en opens, and a second NMOS grounds
their gates while en is low. The converter's amplifier outputs are set apart
while en is low, one pulled to vss and one to vdd, so the cross-coupled stages
after them rest without contention.

The latch's clock pairs are 4 um by 0.13 um, so each of clk_p and clk_n sees
two such gates, one in the master and one in the slave, with their sources on
a tail. That is the load that benches/divider_load.spice stands for, so the
macro's benches keep the fixture. The divider bench, which drives the real
stage from the real buffer, reads the buffer's differential swing at 1.135 V
peak-to-peak at tt and 2.48 GHz (measure::swing_pp on the divider bench's
clock, read by hand from the CI run of commit 98f903e), against 1.135 V in the
macro's startup bench with the fixture (clock_swing, same run).

### The fixture and the benches

The quadrature outputs drive benches/mixer_switches.spice on each of I and Q:
the LO switches of a double-balanced passive mixer, four 8 um by 0.13 um gates
a side and 10 fF of wire, with their channels at 0.65 V, where the CML LO's
low level (about vdd - 0.25 V) turns the switches off. An AC analysis puts
45 to 56 fF on each side at that bias (63 fF with the channels at 0.3 V, where
the switches never turn off). The f0/4 output drives the clock input of the
kit's sg13g2_dfrbp_1, wired to toggle.

The benches drive the buffer and the stage alone (benches/divider_harness.spice):
a sine on each tank pin through 218 ohm, half of the tank's loaded Rp of 436
ohm (Q of 9.49 at 46 ohm), with a differential amplitude that follows vdd
through the corners as the startup bench finds it (0.52 V at 1.08 V, 0.68 V at
1.2 V, 0.84 V at 1.32 V, CI run of commit 2854a44, extracted core). nref comes
from a copy of the macro's reference diode with its 2 kohm feed, grounded while
en is low as bias_n grounds it.

| Bench | Runs | Estimate before it was built | Measured, one corner (signoff sim, schematic) |
|---|---|---|---|
| divider | 30 ns at 2.15, 2.48 and 2.75 GHz, read from 10 ns | 1.5 CPU minutes a corner | 48 to 52 s |
| divider_start | four kicked latch states and a balanced one (30 ns each), power-up with en high (55 ns), en low (10 ns) | 1 CPU minute a corner | 97 to 112 s |
| divider_mismatch | 20 ns at 2.48 GHz, 16 samples at tt | 8 CPU minutes in all | about 2 CPU minutes in all |

The planted fault (tests/faults/divider_q_crossed.patch, Q's port pair
crossed in the stage's subcircuit line) reruns only the divider bench at tt,
because the quadrature row is a typical-corner row. It reads 180.06 degrees
(signoff sim of the patched copy of commit f5a82ca), and the faults check of
the CI run of commit 98f903e finds it caught.

Edges are counted on the differential signals with 50 mV of hysteresis. Each
output period must hold exactly 2 (I, Q) or 4 (f0/4) clock rises over 10 to
30 ns at each input frequency. The start row takes the time from the first
clock rise to the start of the output period from which every later period
divides correctly, for I, Q and f0/4 in every case.

### Failures met

The figures in this list come from runs at one corner during the design
(`signoff sim` of the divider benches, and hand runs of their generated decks
with one block changed), on the schematic, between commits 1243eb3 and
98f903e, except where a CI run is named.

- **A latch with 4 um holding devices did not hold.** With 1.18 kohm loads and
  a 200 uA tail, its outputs settled at 1.079 V both, the gain of the holding
  pair at 100 uA a device being under 1 (gm/Id near 8 V^-1). The holding pair
  went to 12 um and the tracking pair to 8 um, which held 1.20 and 0.88 V.
- **A balanced latch never left its balance.** The operating point leaves every
  latch at its metastable point, and in a noiseless simulation the symmetric
  clock never moves it, so I, Q and f0/4 read 0 V at every input. The harness
  adds seeded currents at the load resistors' thermal level on I, Q and the
  f0/4 latch, as the macro bench does for the tank.
- **The mixer's load and the stage's current pulled apart.** With the
  switches' channels at 0.3 V (63 fF a side), a 200 uA tail with 1.3 kohm
  loads divided at 2.15 GHz but not at 2.75 GHz, and 233 uA tails left
  0.23 V of swing at ss_hot and 2.75 GHz. Biasing the mixer where its switches
  turn off (0.65 V) takes about a quarter of that load, and 200 uA with
  1.5 kohm gives 396 to 448 mV at 2.48 GHz and at least 299 mV at 2.75 GHz
  (CI run of commit 98f903e).
  The swing row is judged at 2.48 GHz, the top ISM channel, and the top of the
  band bench's range is judged for division only.
- **A single amplifier skewed the f0/4 duty cycle.** A symmetric OTA (mirrored
  up and down currents) with two inverters gave 28 to 41% at 2.75 GHz, its
  output rising faster than it fell. Two amplifiers of opposite polarity with
  cross-coupled inverters after them gave 46 to 47%, but drew 190 uA at tt,
  because the amplifiers' outputs never reached the rails and the inverters
  after them sat half on. A weak cross-coupled pair on the amplifiers' outputs
  either held them (the amplifiers could not flip it) or gave 30 to 37%.
- **The level restorer alone gave 57%.** An NMOS-input cross-coupled stage
  (DCVSL) on the amplifiers' outputs reaches the rails with no static current,
  but falls fast and rises slowly. A cross-coupled pair on the outputs, as
  strong as the output inverters, makes each edge the fast fall of one side
  (51 to 53%). At twice its present size that pair cost 85 uA in contention,
  so both it and the output inverters are 0.5 um and 1 um wide. With 1 um
  NMOS against a 0.5 um PMOS the restorer held one side at 0.47 V at ss_cold
  and the output stopped, so the NMOS are 2 um and the PMOS 0.5 by 0.26 um.
- **The converter drew 140 uA with en low.** Both amplifier outputs were held
  low, so both restorer outputs rose, both output inverters pulled low and the
  aligner fought them. One output is now pulled to vdd instead, and an off copy
  of each hold device sits on the other side, because the one-sided pull-up's
  drain moved the duty cycle to 56% at ss_hot.
- **The edge count read a miscount where there was none.** At ss_hot and
  2.15 GHz the f0/4 clock's rises fall within a few picoseconds of clock
  rises, so a jitter of 1 ps moved a clock edge from one output period into
  the next. measure::miscounts now moves each output rise and each window end
  back to halfway before its nearest clock rise, and a clock past the end of
  the trace is extended at its last period. Both cases have their tests.
- **The stage started 10 ns late after power-up with the clock at 5 ns.** The
  50 uA reference charges the mirror gates on nref (the buffer's 192 um tail
  among them) in about 10 ns. In the macro the tank takes 50 ns or more after
  power-up, so the power-up case starts its clock 30 ns after the supplies.

### Running on its own (design review, finding 41)

With en high and no clock, the buffer's outputs sit equal, every latch splits
its current, and the loop of master and slave can run on its own. The start
bench counts I's rises before the clock in every case (free_rises, the
largest; signoff sim of commit afc0913). At tt and ff_cold I rose 9 and 16
times in the 29 ns between power-up and the clock. At ss_cold it rose 4 or 5
times in the 4 ns after each kick, but not after power-up, and at ss_hot once
after one kick. In the whole macro at tt (benches/design.toml,
divider_macro, signoff sim of commit afc0913, extracted core) nothing rose at
I or f0/4 between enable and the first clock rise, because nref, and with it
every tail, rises with the macro's bias over the same time. The first clock
rise came 57.3 ns after enable, with the tank at 90% of its amplitude at
69.8 ns; I and Q divided from 58.7 and 58.1 ns, and f0/4 from 61.3 ns.
The logic must still count only after the macro's start-up time, because the
free run at the corners is real.

### The CI run with the stage

The CI run of commit 98f903e (`bash .ci/run` in a fresh clone with an empty
HOME, pinned to cores 0 and 1 with taskset, nothing else heavy running) took
73.2 minutes of wall time and 144.7 CPU minutes (8620 s user, 61 s system),
against 67.5 minutes and 133 CPU minutes for commit 2854a44 before the stage.
The spec check took 4012 s and the faults 335 s. It ended SIGNOFF OPEN on the
macro (29 of 30 rows, adaptive_action the one open) and SIGNOFF PASS on the
core, and every divider row was met at every corner it runs at. The macro's
figures are the same as in the run of commit 2854a44. Six CPU minutes are left
under the 150 aimed at for the band-select logic's testbench and flow.

### Review of the stage

The f0/4 clock's rising edge pauses near 0.5 V for about 0.1 ns at tt
(doc/divider.png), where the output inverter and the aligner hand over. A
standard cell clocked on such an edge could count it twice, and the divider
bench wrote the toggling flip-flop's output without reading it. The division
row now also counts the flip-flop's periods against f0/4 (2 rises of f0/4
each). On the waveforms of the CI run of commit 98f903e that count finds no
miscount at any corner or input frequency.

## Band-select search

The search (rtl/band_select.sv) picks band[1:0] for a channel. For each code
it asks the loop filter to hold vtune at 0.1 V and then at vdd - 0.1 V
(hold_tune and tune_high), waits a settling time, and counts the divider's
f0/4 clock over window_cycles reference cycles. The two counts bound what the
code can reach, whichever way its curve runs, and the code whose range holds
the target count with the largest margin is kept. The radio gives the target
as round(f_channel / 4 x window_cycles / f_reference), 1220 for 2440 MHz over
80 cycles of 40 MHz. no_code is raised when no code holds the target, and band
then carries the code that came closest.

| Parameter | Default | At 40 MHz | Why |
|---|---|---|---|
| STARTUP_CYCLES | 16 | 400 ns | The macro's start-up (at most 300 ns by its row) and the divider's first division (under 6 ns) |
| SETTLE_CYCLES | 20 | 500 ns | The loop filter moving vtune end to end, and the amplitude loop after a code change |
| DRAIN_CYCLES | 8 | 200 ns | Longest wait for the counter to stop before a count is void |
| COUNT_BITS | 16 | | 11,000 counts at most (0.69 GHz over 255 cycles of 16 MHz) |

### Clock crossing

The counter runs on f0/4, asynchronous to the reference. The window's gate
enters the counter's domain through two flip-flops, and the counter clears on
its first edge and counts until the gate falls there. The synchronised gate
returns through two more flip-flops as an acknowledge, and the reference
domain reads the 16-bit count only after the acknowledge has fallen, when the
counter has been still for at least two reference cycles. A count is kept
only if the acknowledge was low when the window opened, rose during it and
fell within DRAIN_CYCLES, so an f0/4 clock that is missing when a window
opens or stopped when it closes voids the count, and its code is skipped. A
pause that ends inside the window is not seen and shortens the count. The
acknowledge arrives on the window's third cycle, so a window_cycles below 3
voids every count, and a search whose every count is void ends with no_code,
band 0 and margin 0. Reset is asserted asynchronously and released through a
two-stage synchroniser in each domain. Every output is a register. A start
held high as reset releases starts a search, and a search started with
vco_enable low waits, busy high, until it rises and the start-up time has
passed.

At 0.69 GHz a 16-bit increment does not fit in a cycle at the slow corner,
so the counter is four 4-bit nibbles, each with a registered carry into the
next. The carries keep flowing for four edges after the gate falls.

### Resolution and margin

Each count lies within one of f0/4 x window, because the gate's two
synchronised edges fall on the count clock's grid, and the radio's target is
rounded to half a count. In an overlap of codes a and b, the search compares
t - l_a against u_b - t, whose measured difference can be off by 3 counts
(twice the target's half count and one count at each code's end). So the kept
code's margin is at least (overlap - 3 counts) / 2, and a count is
4 f_reference / window_cycles at f0: 2 MHz over 2 us and 1 MHz over 4 us.

The plan counted on 11.5 MHz of smallest overlap, which gives 2.75 MHz of
margin over 2 us. The band bench of the CI run of commit dbaefb6 (extracted
core) gives smaller overlaps at the slow corners:

| Corner | Smallest overlap | Smallest overlap inside 2400 to 2483.5 MHz |
|---|---|---|
| tt | 24.5 MHz (codes 1 and 2) | 24.5 MHz (codes 1 and 2, from 2395.0 MHz) |
| ss_cold | 10.6 MHz | 13.2 MHz (codes 0 and 1, 2412.2 to 2425.4 MHz) |
| ss_hot | 7.3 MHz (codes 1 and 2, 2338.7 to 2346.0 MHz) | 8.9 MHz (codes 0 and 1, 2415.8 to 2424.7 MHz) |
| ff_cold | 37.0 MHz | 37.0 MHz |

Over 2 us the worst ISM channel at ss_hot keeps only (8.9 - 6) / 2 = 1.45 MHz,
so the datasheet asks for a window of at least 4 us (160 cycles at 40 MHz,
64 at 16 MHz), which keeps (8.9 - 3) / 2 = 2.95 MHz. The window is an input,
and the search takes 37 us at 40 MHz with it, against 21 us over 2 us. No
code's range moved: the overlaps are what the class-C core gives (section
"Class C in fact" above), and the search's resolution is what changed.

### Testbench and reset test

The testbench (benches/band_select/testbench.sv) runs the logic around the
real-number model, whose clock is divided by four as the stage divides it. A
loop-filter stand-in moves vtune toward the asked level with a 50 ns time
constant, and until the model's oscillator runs the stand-in divider runs on
its own at 380 MHz whenever en is high, as the stage can (design review,
finding 41). A second model on the same file gives each code's true frequency
at both ends of the range and on a 50 mV sweep, from which the checks are
drawn. Each case checks the chosen code, no_code and the margin output.

| Parameter file | Cases |
|---|---|
| tt, ss_cold, ss_hot, ff_cold (tests/cases/band_select, from the model bench of the CI run of commit dbaefb6 by corners.tcl) | The middle of every overlap, 2402, 2440 and 2480 MHz, 5 MHz below the lowest code and above the highest |
| tt | vco_enable low for 8 cycles inside a window, and from 2 cycles before a window's end; the count clock stopped inside code 1's first window until past the drain's time-out (code 1 void, so 2440 MHz is missed and band carries the closest other code); a count clock that never runs (every count void); a 16 MHz reference with a 32-cycle window |
| ss_hot | 2 MHz inside the upper code's end of its ISM overlap, over 2 us and over 4 us |
| tt_edges | Codes 1 and 2 overlapping by 2 MHz; a target 1 MHz inside code 0's measured top, below the rising low end of its curve |
| rising_whole | Every code's frequency rising with vtune |
| late_start | A start-up of 290 ns, the search started with enable, settling shortened to 200 ns behind a 20 ns loop filter, and the target 6 MHz below the first code's top |

In band, the kept code must hold the target with at least 2.75 MHz of true
margin, within two counts of the best code's, and the margin output must be
within 1.1 counts of the true margin. Outside, no_code must be high and band
must carry a code within two counts of the closest. In every case, no window
may open while the model's oscillator is off. No case fails, so
benches/band_select/misses.txt lists none.

The reset test (benches/band_select/reset_test.sv) asserts reset between
clock edges with the count clock stopped, and fails on any unknown or
floating output from the next reference edge through a whole search.

### Failures met

The figures in this list come from hand runs of the testbench and the flow
between commits dbaefb6 and 7c545c3.

- **The model took 75 s for 20 us of clock.** Every clock edge recomputed the
  large-signal average over 64 points of the C-V table. The model now keeps
  the capacitance until the code, vtune or the swing (by more than 1 uV)
  moves, and the same 20 us takes 0.8 s. The model bench's figures at tt are
  those of the CI run of commit dbaefb6 to the last digit (signoff sim of the
  model at tt on commit 44672bc), and its Icarus step went from 14 s to 1 s.
- **Every count read one low.** The edge that clears the counter lies inside
  the window but was not counted, so the margin output was off by up to two
  counts and seven cases failed their margin check. The clearing edge now
  loads 1.
- **The late start did not test the start-up wait.** With 500 ns of settling
  after every enable, the settling alone kept the first window after a
  290 ns start-up, and a copy with STARTUP_CYCLES at 0 still passed. The case
  now runs with 200 ns of settling and a target near the first code's top,
  and the same copy fails it (no_code, margin -10 counts).
- **The outputs were decoded from the state.** band, busy, hold_tune and
  tune_high came from gates on the state register and could glitch into the
  bank switches and the loop filter as the state changed. They are now
  registers, one reference cycle behind the state, with done.
- **The top nibble's carry was written and never read.** The carries now stop
  at the third nibble.
- **The benches left the logic's guards untested.** A review of the logic
  (reading, and one-line changes to the RTL run through the testbench) found
  that the void counts, an enable drop at a window's end, band on a miss and
  a start-up wait shorter than the start-up could each be broken with every
  case still passing. The cases above now cover them: a copy with every
  count kept valid, one without the enable check after the window, and one
  with band 0 on a miss each fail, and a copy with STARTUP_CYCLES at 1 fails
  the late-start case because a window opens with the oscillator off. The
  same review made awake depend on the synchronised enable itself, so that a
  STARTUP_CYCLES of 0 no longer ignores enable.

### The flow

flow/band_select/run.tcl runs the stock flow ($FLOW_HOME, ihp-sg13g2) to
routing on one core with a fixed seed, then times the routed database once at
each corner with only that corner's Liberty loaded (flow/band_select/timing.tcl,
with OpenRCX parasitics from the flow's one nominal rule file, so both corners
use the same parasitics). The SDC holds the reference at 25 ns (40 MHz, the
fastest crystal) and f0/4 at 1.4545 ns (2.75 GHz over 4, the top of the
divider's bench), asynchronous to each other, with a 5% derate. The settings
of `signoff help closing` for the kit are in config.mk: both corners in every
repair, a hold margin of 50 ps, timing repair after the tree from a hook that
sources the SDC again, clusters of 8, the track pitches and the routing
adjustment, and fill without decap cells. ABC runs for area at the count
clock's period, which gave 1,128 cells after synthesis against 1,490.

In the CI run of commit 3b978e2 (and a hand run of the same commit into
build/flow_lead2, figure for figure), the routed block has 1,303 cells
(16,584 um^2, fill and taps excluded) in a 220.8 by 224.3 um die, no
violation after detailed routing, and setup and hold slack of 0.142 and
0.224 ns at the slow corner and 0.901 and 0.079 ns at the fast one. The worst
setup paths are the nibbles' increments at f0/4 (carry[0] to count[7] in
that run, count[12] to count[15] at commit 7c545c3 with 0.117 ns), so a
nibble of five bits would not fit. The worst hold path runs from target into
the margin register, set by the input delay of 0.

### Left open

- The reset test runs on the RTL, where the count domain's reset never
  reaches an output. A count domain reset synchronously, or from the
  reference domain's reset, passes it. A gate-level form with the kit's cell
  models was not built.
- A copy whose windows never check that the acknowledge was low at their
  start passes the testbench: no case stops the clock across a window's
  start and resumes it inside the window. The tie rule (the lower code) and
  the start edge are not tested either.
- 40 of the 44 cases count over 2 us, half the window the datasheet asks
  for, to keep the testbench's CPU time down.
- The flow's timing script prints OpenSTA's check of unconstrained points and
  of slew and load limits, but no figure reads them. The crossings are cut by
  the asynchronous clock groups, with no maximum delay on the count bus; the
  routed delay from the count to the reference domain's registers is 0.69 ns
  against the two reference cycles it has.
- The count domain's clock tree and its flip-flops toggle at f0/4 whenever
  the stage runs, searching or not, because the stage has no enable for
  div4 alone. Its power was not estimated.
- Both corners are timed on the parasitics of the flow's one nominal
  extraction rule file.
- The router's violation count is taken before the fill cells go in. The
  fill cells carry only the Metal1 rails, and the fill step's placement
  check passed, but no DRC deck ran on the filled block.

### The mixed run

`make mixed` synthesises the logic with Yosys on the kit's typical cells (852
cells at commit 7c545c3, 886 at commit 3b978e2), compiles it with Icarus and the kit's cell models
behind a wrapper with one input and one output vector, and runs
benches/band_select_mixed.spice under signoff sim at tt: the macro with the
extracted core and the stage from enable, as in divider_macro, with the
reference, reset and start from sources, band and tune_high through dac
bridges, and div4 into the logic through an adc bridge. The wrapper fixes the
channel at 2440 MHz over 80 cycles of 40 MHz (target 1220).

- **Any XSPICE device took trtol from 7 to 1.** ngspice does so for the whole
  circuit once an A device is present, which none of the macro's benches has.
  The deck sets xtrtol to 7 again, which cut 13% of the run time (298 to
  258 s for 320 ns) and moved f0 by 0.03%.
- **The whole search does not fit a session.** A 620 ns run took 518 s, so
  each simulated nanosecond costs 0.87 s of one core and the 22 us search
  about 5.3 hours. Removing the three noise sources saved 11% of a 320 ns
  run, reltol 1e-3 13%, and a 10 ps step cap and the KLU solver nothing or
  worse. Together the first two would still leave about 4 hours, and a
  shorter settling in the wrapper about 3.6.

The runs made, all at tt on the logic of commit 7c545c3: a 320 ns run
(make mixed MIXED_STOP=320n, signoff sim of benches/design.toml) with busy
66 ns after start, band 0 applied, vtune at 0.103 V and f0 at 2581.1 MHz (a
count of 1290.6 against 1288 in the model); and the same generated deck with
an XSPICE d_osc at the model's tt counts in place of the macro and the stage,
run by hand in ngspice for the whole search, which kept code 1 with no_code
low and a margin of 25 counts after 21.6 us, and whose eight counts at the
window ends were the model's (1291 and 1232, 1246 and 1195, 1208 and 1161,
1170 and 1130). The whole search on the transistors was not run.

### CPU estimates

| Bench | Estimate before it was built | Measured by hand | In the CI run of commit 7c545c3 (wall, two cores) |
|---|---|---|---|
| band_select (testbench) | 35 s | 30 to 33 s alone, 40 s under signoff sim | 36 s |
| band_select_reset | under 1 s | 0.7 s, 2.2 s under signoff sim | under 1 s |
| band_select_flow | 180 s | 160 to 166 s alone, 240 s beside other runs | 215 s |
| band_select_falling_assumed (fault) | the testbench again | | 34 s |
| model bench, Icarus step | | 14 s to 1 s a corner | 142 to 171 s a corner in all, against 168 to 192 s for commit 98f903e |

### The CI run with the logic

The CI run of commit 7c545c3 (`bash .ci/run` in a fresh clone with an empty
HOME, pinned to cores 0 and 1 with taskset) took 73.5 minutes of wall time
and 143.1 CPU minutes (8519 s user, 66 s system), against 73.2 minutes and
144.7 CPU minutes for commit 98f903e without the logic. The spec check took
4048 s and the faults 321 s. The machine was not quiet throughout: in its
first quarter hour short runs of the mixed deck and two testbench runs ran
on other cores, which can only have added to its time. It
ended SIGNOFF OPEN on the macro (36 of 37 rows, adaptive_action the one
open, and 4 of 4 faults caught) and SIGNOFF PASS on the core. Every figure of
the macro and the divider equals that of the CI runs of commits 98f903e and
dbaefb6, and the seven rows of the logic were met.

The last changes to the logic (awake on the synchronised enable, three more
testbench cases) came after it. The CI run of commit 3b978e2 (a fresh clone,
empty HOME, all eight cores) exited 0 after 24.6 minutes with the same
verdicts, 36 of 37 rows and 4 of 4 faults, and the figures of the macro and
the divider unchanged. The two-core time was not measured again on it; the
three cases add a few seconds to the testbench and its fault.

## Bias FM at the offset

### What failed

The phase-noise bench read the frequency's sensitivity to each bias current
from a 0.5 uA step, 40 to 80 ns after it, and took out the part that came
through the varactor gates' own movement. At 1 MHz that movement is part of
the response to the bias current, not a separate source, and read at the
offset itself the slopes were five to forty times the step readings. With
them the estimate missed the phase-noise row at every corner:

| Corner | IREF,P slope, step and at 1 MHz (kHz/uA) | IREF,N slope, step and at 1 MHz (kHz/uA) | L(1 MHz), step and at 1 MHz (dBc/Hz) |
|---|---|---|---|
| tt | -23.0 and 151.6 | 5.9 and 100.0 | -116.4 and -107.2 |
| ss_cold | -43.4 and 218.4 | -5.9 and 212.3 | -115.8 and -107.5 |
| ss_hot | -38.3 and 209.3 | 5.4 and 159.7 | -114.7 and -105.4 |
| ff_cold | -14.0 and 104.1 | 1.1 and 57.1 | -117.2 and -109.0 |

Both slopes of each corner come from one run of the bench of commit 6ebf12f
on the extracted core before the change (`signoff sim signoff/huskel.toml
phase_noise --corner CORNER`, outside CI). The step estimate is the
datasheet's of the CI run of commit 98f903e, which the CI runs up to commit
6dfd62d printed again. Read at 1 MHz, the FoM at tt was -173.8 dBc/Hz
against the -183.1 reported.

### Cause

The varactor gates float on their 5 Mohm feeds above about 35 kHz, so they
follow the tank's common mode through their coupling MIMs. The common mode
moves whenever MP's current moves before the common-mode loop answers, and
every noise current into vgp does that. At ss_cold .noise puts 25.5 pA/rtHz
into vgp at 1 MHz (39 pA/rtHz at ss_hot): 21 from the common-mode loop (its
PMOS loads 12.3 and 11.7, its input pair, source resistors, the vdd/2 divider
and the sense resistors), 13 from the IREF,P sink (the reference diode 8.6, its
2 kohm feed 7.5 and XMNP 6.9) and 3.9 from M3. The bench already counted all
of that current, but with a slope read too early.

Sine runs from the restored state at ss_cold (2 uA at 1 MHz into vgp_inner,
16 ps gear steps, extracted core of commit b99d0f0, hand runs outside CI)
placed the response:

| Case | Slope at 1 MHz (MHz/mA) |
|---|---|
| As built | 232 |
| The loop's integrator held (1 uF on steer) | 562 |
| Each pair of gates held at its tap by 20 kohm and 1 nF | 42 |
| The feeds replaced by 5 kohm from the taps | 40 |
| The feeds replaced by 20 kohm from the taps | 60 |

So the loop already halves the response at 1 MHz, and the gates carry most of
what is left. Feeding the gates straight from the taps through a few kohm
holds them, but the tap string's own noise then reached the gates at up to
59 nV/rtHz, against 7 nV/rtHz behind 5 Mohm.

### The hold

Each gate now has a hold beside its feed: 7.5 kohm of rppd to a 5.4 pF MIM.
Above a few hundred kHz the gate then sees the hold's capacitance through
7.5 kohm and no longer follows the common mode, while the feed still sets its
bias. The bypass switch of the start-up window moved from the gate to the
hold, and the 20 kohm in series with it went, because the hold carries almost
none of the gate swing. The hold resistor now sets each gate's noise at 1 MHz.

| Variant at ss_hot (extracted core of the first hold, top-level additions) | Slope at 1 MHz (MHz/mA) | Worst gate noise at 1 MHz (nV/rtHz) | Differential amplitude (V) |
|---|---|---|---|
| 10 kohm, 2.7 pF, the feed on the hold | 45.3 | 11.6 | 0.579 |
| 10 kohm, 5.4 pF, 80 fF on each gate | 17.2 | 12.6 | 0.564 |
| 7.5 kohm, 5.4 pF, 80 fF on each gate | 15.4 | 10.8 | 0.559 |
| 5 kohm, 5.4 pF, 80 fF on each gate | 14.5 | 8.8 | 0.547 |

The amplitudes are those of the 25 ps sine runs, which read low. We kept
7.5 kohm: 5 kohm was quieter but cost twice the swing, which the adaptive
action and the lowest band's start-up gain at ss_hot need.

Two attempts were recorded before the hold took its present form:

- **The feed moved onto the hold, 10 kohm and 2.7 pF.** The rhigh feed's own
  body had put about 80 fF on each gate, so moving the feed off the gate
  lowered the tank's capacitance: f0 rose 2.7% at ss_cold (2.407 to
  2.471 GHz), the core's tank row read 2.533 GHz at ff_cold against 2.525,
  and the larger swing left the envelope ringing at about 120 MHz, still
  3.4% peak to peak 250 ns after the start at ss_cold, so the bench refused
  the steady state there. At the other corners it read -113.95 (tt),
  -112.84 (ss_hot) and -115.11 dBc/Hz (ff_cold).
- **The feed back on the gate, 7.5 kohm and 5.4 pF (kept).** The gate keeps
  the feed's body, f0 is within 0.05% of the earlier core at every corner,
  and the larger hold brings the slope at 1 MHz down to 16 kHz/uA at ss_hot. The bench of
  commit 6ebf12f read -116.52 (tt), -115.66 (ss_cold), -114.84 (ss_hot)
  and -117.96 dBc/Hz (ff_cold), with the FoM at tt -183.15 dBc/Hz.

All of these are `signoff sim signoff/huskel.toml phase_noise --corner
CORNER` on the extracted core of each attempt, outside CI. On the kept core
the step readings of IREF,P (-26.6 to -40.2 kHz/uA) now exceed those at
1 MHz (6.5 to 16.3 kHz/uA), because the hold acts only above a few hundred
kHz.

The core grew from 244.1 by 434.5 um to 246.9 by 566.0 um (139,740 um^2,
`signoff run signoff/core.toml`, DRC clean and LVS matched), the 24 hold
MIM units in a row of six above the feeds. The holds lower the swing by
about 3%, and with it the adaptive action at the slow corners, which stays
inside a tenth of its listed 141.0 mV (the figures of the final core are in
the datasheet).

**The holds were left short after enable.** The CI run of commit 6baf259,
the first with the holds, met every row but adaptive_action, yet its model
bench read 0.65 to 0.93% of frequency error against 0.14 to 0.17% before. The
model's transistor points start from a 300 ns start-up run, and at that time
the holds on the top tap sat 150 mV below it (0.36 against 0.51 V at tt, in
startup runs with the holds, the taps and the window saved, outside CI). The
46 uA tap string with some 11 pF on each tap had a time constant near
200 ns, so the taps were still rising when the bypass window closed, 250 to
330 ns after enable, and the feeds then needed some 100 us to make up the
rest. The startup bench's clock carried the same offset (2.442 GHz at tt
against 2.456 settled), and the band-select search, which counts from 0.9 us
after enable, would have seen the frequency drifting. The string now carries
276 uA through resistors six times as wide; 184 uA left the holds 10 to
14 mV short at tt and ff_cold, where the window closes first, and 276 uA
3 to 5 mV (the same hand runs on the extracted core with the string
changed). The power at tt rises from 2.83 to 3.13 mW, against 3.6 mW.

The planted fault that takes every feed and every hold bypass from the top
tap was not caught by the clock at tt in that CI run, because the top tap
could not charge six holds inside the window (2.451 against 2.442 GHz). With
the stiffer string it is caught again: the clock at tt reads 2.499 GHz with it
(signoff sim of the startup bench on a patched copy, outside CI).

### The measurement

Each bias current gets its own run from the restored state with a 1 uA sine
at the offset, and the carrier's rising crossings over one period after
200 ns are fitted with a cubic drift and a sine and cosine at the offset and
at twice it (measure::fm_response). The step is fixed at 33 ps with the
trapezoidal rule, by switching off the truncation-error control with a large
trtol, and the tank's noise source is stopped. Checks at ss_cold on the
extracted core of commit b99d0f0, before the hold (hand runs outside CI):

| Run | Slope at 1 MHz (MHz/mA) |
|---|---|
| 2 uA, 4 ps gear, the noise source on, three periods from 1.4 us | 225.7 |
| The same, one period at a time from 1.4, 2.4 and 3.4 us | 224.7, 226.7, 225.5 |
| 1 uA, 10 ps gear | 227.8 |
| 1 uA, 16, 20, 25 and 33 ps trapezoidal | 224.6, 223.2, 220.4, 215.2 |
| 2 uA, 16 ps gear | 241.5 |
| 1 uA, 16 ps gear | 237.2 |

On the kept core at ss_hot, fits starting 100, 200 and 300 ns after the sine
read 15.40, 15.69 and 15.68 MHz/mA at 25 ps; before the hold the fit from
200 ns read up to 3% above the one from 300 ns.

Three things failed on the way. With the truncation-error control on, the
step wandered between about 2 and 25 ps and the carrier's numerical phase
error with it, which read as FM: one-period fits of the same run moved
between 240 and 430 MHz/mA. The noise source's samples are breakpoints every
100 ps and vary the step in the same way. And without the second-harmonic
terms a one-period fit of the 4 ps run read 247 MHz/mA against 225 over
three periods, because the response carries a second harmonic of about 6%
at 2 uA, which a cubic over one period does not keep apart from the
fundamental; a tcltest now holds that case. Fits of less than one period read
25% low and are refused.

### Run time

The bench with both readings and 25 ps sines took 13.0 CPU minutes at
ss_hot on a quiet machine, of which the two sines took 4.2 and the three
step runs 2.2, against about 8.8 before the sines. To keep CI inside its budget the
step runs went, and the gate steps (10 ps) and tuning points (16 ps) took
the fixed trapezoidal step too, which moved the gate slopes by 0.2% and
the tuning ratio by 0.1% at tt. At 33 ps the sines read about 5% below the
4 ps run above, and 2.4% below 25 ps. The bench then took 9.2 CPU minutes a
corner at tt and ss_hot, two at once on an otherwise quiet machine, and
read the same estimate to 0.02 dB.
