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

## Swing budget against the schematic

The passive tank, with the core disabled, shows 441 ohm differential at 2.437 GHz
(AC hand run at tt, band code 1, vtune = 0.6 V), as the budget planned. In
oscillation the core settles at about 1.05 mA with 0.35 V and 0.39 V per node
(signoff sim startup at tt). That is the class-C first harmonic near 1.6 times the
DC current into the loaded tank, and it leaves almost no margin in the window
vdd - 2A >= Vdsat(MN) + Vdsat(MP) at 1.2 V. The project's own row triode_margin
gates the smallest Vds - Vdsat of MN and MP at every corner.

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

## Adaptive action at ss_cold

The adaptive_action row asks for 150 mV at every corner. At ss_cold (1.08 V, -20 C)
the schematic gives 128.9 mV, while tt gives 169.9 mV and ff_cold 227.0 mV
(signoff sim startup at each corner, circuits of the common-mode fix). At ss_cold
the devices sit near threshold, the amplitude is 0.27 V per node, and the gates
see only k A = 0.17 V of swing. Four attempts are recorded here, each a startup
run at tt, ss_cold and ff_cold:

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

The row stays on the pending list with its best stable figure, 128.9 mV.

## Triode margin

The project's own row triode_margin gates the smallest Vds - Vdsat of MN and MP at
every corner. With the common-mode loop holding the midpoint within 4 mV of vdd/2,
ss_cold has 41 mV to spare, tt misses by 11.8 mV (MN) and ff_cold by 53.0 mV (MN),
where the core runs at 1.17 mA with 0.43 V and 0.47 V per node (signoff sim startup
at each corner). One attempt is recorded: MN and MP 1.5 times wider, with M4, M3 and
the coupling caps scaled to match, to lower the peak overdrive. The envelope then
modulated without end at every corner. Tracking IREF with the supply, which the
design review suggests for 1.08 V (finding 9), does not help here, because the miss
is at 1.32 V. The row stays on the pending list.
