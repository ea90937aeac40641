# Huskel: 2.44 GHz class-C current-reuse LC VCO

Huskel is the local oscillator core of a 2.4 GHz ISM radio for a wearable
patient monitor, on IHP SG13G2 sg13_lv devices at 1.2 V. One NMOS and one PMOS
share a single branch of about 1 mA through a 3 nH tank inductor, so the core
current is spent once for both halves of the negative resistance. Each device
runs in class C, with its gate AC coupled from the opposite tank node and DC
biased by an adaptive mirror that starts the oscillator with a strong bias and
pulls the gates apart as the swing grows. Before oscillation the mirrors hold
Vg,p - Vg,n 134 to 243 mV narrower than at steady state, where both gates sit
3 to 61 mV below their thresholds over the corners. Two band bits and a tuning voltage
cover 2.39 to 2.49 GHz at every corner, and a CML buffer drives a
divide-by-two quadrature stage, which gives I and Q at f0/2 and a CMOS clock at
f0/4 for the band-select logic.

Every figure below names the run that made it and says whether it comes from
the extracted core, the schematic or the model. Unless a figure says otherwise,
it comes from the CI run of commit 6baf259 (`bash .ci/run` in a fresh clone
with an empty HOME, on all eight cores, 2026-12-25), in which every bench of
the macro simulated the merged netlist of the drawn and extracted core with the
buffer's schematic, at the four corners tt (1.2 V, 27 C), ss_cold (1.08 V,
-20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). The slow corners
pair with worst-case passives and the fast one with best-case. The run ended
SIGNOFF OPEN on the macro, with adaptive_action the one row missed and one
planted fault (varactor_feeds_one_tap) not caught, both on the pending list,
and SIGNOFF PASS on the drawn core. The divider's benches simulated the buffer
and the stage from their schematics.

## The published design, and what changed

The core carries the complementary current-reuse VCO with adaptive NMOS and
PMOS gate bias of "A low-power current-reuse class-C LC VCO with adaptive
bias" (conference paper, 0.18 um CMOS, 4.6 GHz), Section II.B, Fig. 2 and
Fig. 3. Its two modified current mirrors set the starting gate biases from a
reference, and their swing-sensing devices (M4 on the NMOS side, M3 on the
PMOS side) discharge Cn and charge Cp once the oscillation builds, which moves
Vg,n down and Vg,p up and narrows the conduction angles. Its equation (1)
bounds the amplitude that keeps both devices out of triode:

    A < (Vg,p - Vg,n + |Vth,p| + Vth,n) / 4

Three things changed, and each changed the design:

- **The band moves from 4.6 GHz to 2.4 GHz.** The tank is a 3 nH inductor with
  a Q of 12, four fixed MIM units a node, three PMOS varactor units a side
  and a two-bit switched MIM bank. Each varactor gate is AC coupled from its
  tank node, biased through 5 Mohm from a staggered tap, and held by 7.5 kohm
  and 5.4 pF, so that it does not follow the tank's common mode. Without the
  hold the noise of the bias currents moved the frequency through the gates
  about fifteen times as much at 1 MHz. At the lower band the inductor's parallel
  resistance falls with the frequency, so the lowest band code has the least
  start-up gain, and the bank switches and the coupling ratio are sized for it
  at the slow hot corner.
- **The supply drops from 1.5 V to 1.2 V (1.08 V at the low corner).** The
  window of equation (1) shrinks with it, so the adaptive bias must hold a
  smaller amplitude, and it must hold it where the window is narrowest, at the
  fast hot corner. In the published design the amplitude follows the core
  current, which follows the reference. Here a small triode-sensing unit beside
  each core device (an NMOS from gn to tank_n, a PMOS from gp to tank_p)
  conducts as its device nears triode at the conduction peak, and its mean
  current pulls the bias back, so the amplitude follows the devices' own window
  rather than the reference. The steady gate biases are therefore closer
  together than the paper's 0.25 V and 1.05 V: Vg,n settles at 0.35 to 0.48 V and Vg,p at 0.59 to 1.00 V over the corners (0.39 V and 0.82 V at tt).
- **The pair is wider and its gate feeds faster.** At 1.2 V the gate swing is
  smaller than the paper's, so a pair of the paper's proportions conducted
  for more than half the cycle. MN (192 um) and MP (384 um) at 0.13 um carry
  the core current with their steady gate biases below threshold, and the
  gate feeds (610 and 700 ohm) are fast enough that the wider devices' bias
  loops do not ring. The gates still move less than the paper's, and the
  adaptive action misses its 150 mV at the slow corners (133.9 mV at ss_hot).
- **The macro must start from any history of en once vdd is up.** The NMOS mirror's filter is
  bypassed for a start-up window timed by a copy of the reference current,
  so it cannot close before the reference flows, and every disable empties the
  timer, so every enable reopens it. A common-mode loop, which the published
  design lacks, holds the tank midpoint at vdd/2 against mismatch between the
  two mirrors.

## Block diagram

```
            vdd ─────────────┬───────────────────────────────┐
 iref ──►┌────────┐ nref ┌───┴──────────┐ vgp                │
 en ────►│ bias_n ├─────►│ bias_p       ├──────► vgp         │
         └─┬───┬──┘      │ + CM loop    │◄── tank_p, tank_n  │
       vgn │   │ gn      └───┬──────────┘                    │
           ▼   ▲          gp ▲                               │
         ┌─┴───┴─────────────┴───┐ tank_p ┌──────────────┐   │
         │       vco_pair        ├───┬────┤   inductor   │   │
         │  MN, MP, Cc, Rb       ├─┬─┼────┤ 3 nH, Q = 12 │   │
         └───────────────────────┘ │ │    └──────────────┘   │
                          tank_n   │ │                       │
         ┌───────────────────────┐ │ │  ┌────────────────┐   │ clk_p   ┌──────────────────┐
 vtune ─►│ tank: varactors and   ├─┴─┴─►│  cml_buffer    ├───┴───────►│ divider          ├──► i_p, i_n (f0/2)
 band ──►│ 2-bit cap_cmim bank   │      │ rppd loads     ├───────────►│ CML master-slave ├──► q_p, q_n (f0/2)
         └───────────────────────┘      └────────────────┘ clk_n     │ f0/4 ÷2, to CMOS ├──► div4 (f0/4)
              ▲    ▲                                  nref, en ─────►│ own vdd pin      │
        vtune │    │ band                                            └────────┬─────────┘
              │    │      ┌──────────────────────────────┐     count_clock    │
              │    └──────┤ band_select (rtl, f0/4 and   │◄───────────────────┘
   loop filter┘           │ reference clock domains)     │◄── reference_clock, start, target,
   (radio's) ◄────────────┤ counts both tuning ends of   │    window_cycles, vco_enable, reset_n
        hold_tune,        │ each code, keeps the largest │──► busy, done, no_code, margin
        tune_high         │ margin                       │
                          └──────────────────────────────┘
   core = vco_pair + tank + bias_n + bias_p   (drawn; inductor, buffer and divider are not;
   band_select goes through the stock OpenROAD flow)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | Enable, active high. Low pulls vgn to vss and vgp to vdd and turns every mirror, the vdd/2 reference and the buffer's input divider off. en must rise after vdd has settled, and the start-up figures count from that edge |
| vtune | input | Tuning voltage, 0.1 V to vdd - 0.1 V; the frequency falls as vtune rises |
| band1, band0 | input | Coarse band code; code 0 is the highest sub-band |
| iref | input | 50 uA reference current into the macro |
| clk_p, clk_n | output | Buffered differential clock into the divider's input load |
| vgn, vgp | output | Adaptive gate-bias nodes, behind 20 kohm, for observation only |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference | 50 uA from a source of at least 1 Mohm |
| Tuning | 0.1 V to vdd - 0.1 V, through the loop filter (the benches use 1 kohm and 5 pF) |
| Load | The clock inputs of a CML divide-by-two (two 4 um by 0.13 um NMOS gates a side and 10 fF of wire) |
| Inductor | 3 nH with Q = 12 at 2.44 GHz, placed beside the core; the macro netlist adds 0.13 ohm a side for the drawn tank routes |

Beyond the four sign-off corners, start-up, band and sequence were run once at
three crossings: slow devices with best-case passives and fast devices with
worst-case passives at 1.32 V and -20 C, and fast devices with best-case
passives at 85 C and 1.08 V (`signoff sim benches/crossings.toml`, commit
e0f2c5d, extracted core of the class-C pair). The class-C pair does not hold
at two of them. With fast devices and worst-case passives the amplitude
never settles: the envelope rings at about 140 MHz between 0.44 and 1.05 V
differential, and MN or MP runs 97 mV into triode. With slow devices and
best-case passives the band's lowest code with vtune low rings the same way.
With fast devices at 85 C and 1.08 V nothing rings, but MN or MP goes up to
29.9 mV into triode at the lowest code with vtune low. All three cases are on
the pending list, with the attempts in the design notes. The crossings were
not run again after the varactor gate holds were added.

## Start-up sequence

en must rise after vdd has settled, and the start-up figures count from that
edge. With en already high while vdd ramps, the start-up windows close before
the bias is up, and start-up misses the 300 ns and 400 ns rows. From a rising
en the macro needs no other sequencing. These cases were run at every corner
and hold with the figures below:

- **Enable.** The differential amplitude reaches 90% of its final value within
  54 to 94 ns of the enable edge, and both gate-bias nodes settle within 5 mV
  by 138 ns. The frequency is within 0.3 MHz of its final value 300 ns after
  the edge at tt and ff_cold and 400 ns after it at the slow corners, read from
  the same startup runs.
- **Late reference.** The reference may arrive after enable. With iref ramping
  from zero to 50 uA between 100 and 300 ns after enable, the amplitude reaches
  90% within 0.18 to 8.6 ns of the end of the ramp: the oscillation starts on
  the rising reference and its amplitude follows the ramp.
- **Short disable.** A disable of 50 ns at steady state empties the start-up
  timers, and the next enable starts the macro again within 54 to 95 ns.
  A 50 ns disable and a start from a long disable were run; other off times
  and shorter disables were not.
- **Disabled current.** With en low the macro draws 0.002 to 0.70 uA over the corners (9.0 uA at ff devices, 85 C and 1.08 V, a crossing run outside CI) from vdd,
  iref excluded.

![Start-up at tt](startup.png)

## Specification rows

The first sixteen rows are the specification's (the FoM row is a stretch goal); the last six are the project's own, which hold the triode margins, the start-up sequence, class C and the bias loops' ripple. The least and greatest values run over the four corners (over the 32 fixed-seed mismatch samples for the mismatch row). Only adaptive_action is missed: Vg,p - Vg,n moves by 133.9 to 243.5 mV against the 150 mV asked for, and by less than 150 mV at ss_hot and ss_cold, where the core carries 0.89 to 0.95 mA at 1.08 V and the gates swing about 0.17 V. It stands on the pending list with its recorded attempts. The divider's nine rows are in its own section below.

| Row | Limit | Least | Typical (tt) | Greatest | Unit | Runs | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Lower end of the contiguous range covered by the four band codes, tuning 0.1 V to VDD - 0.1 V | at most 2.390 | 2.203 | 2.267 | 2.341 | GHz | 4 | extracted core | met |
| Upper end of the contiguous range covered by the four band codes, tuning 0.1 V to VDD - 0.1 V | at least 2.490 | 2.511 | 2.581 | 2.658 | GHz | 4 | extracted core | met |
| Phase noise at 1 MHz offset, estimated from the ISF and .noise densities | at most -112 | -117.9 | -116.5 | -114.9 | dBc/Hz | 4 | extracted core, estimate | met |
| FoM = L(1 MHz) - 20log(f0/1 MHz) + 10log(Pcore/1 mW) | at most -182 | -183.2 | -183.2 | -183.2 | dBc/Hz | 1 | extracted core, estimate | met (stretch) |
| Enable to differential amplitude at 90% of its final value | at most 300 | 54.28 | 67.63 | 93.87 | ns | 4 | extracted core | met |
| Enable to Vg,n staying within 5 mV of its final value | at most 400 | 69.26 | 77.2 | 111.7 | ns | 4 | extracted core | met |
| Enable to Vg,p staying within 5 mV of its final value | at most 400 | 81.81 | 104.2 | 137.9 | ns | 4 | extracted core | met |
| Times the differential envelope falls below half its final value after first reaching 90% | at most 0 | 0 | 0 | 0 |  | 4 | extracted core | met |
| Vg,p - Vg,n at steady state less its value before oscillation | at least 150 | 133.9 | 189 | 243.5 | mV | 4 | extracted core | unmet |
| Worst tank node: difference of its peak excursions about its mean, over the smaller excursion | at most 10 | 1.3 | 1.677 | 2.083 | % | 4 | extracted core | met |
| Waveform balance over fixed-seed mismatch samples, untrimmed | at most 10 | 1.166 |  | 1.918 | % | 32 | extracted core | met |
| Tank common-mode overshoot after a common-mode current step at steady state, against its largest deviation | at most 25 | 0.2854 | 1.361 | 2.505 | % | 4 | extracted core | met |
| Supply power at steady state, core, bias and buffer, with the reference current counted at VDD | at most 3.6 | 2.833 | 2.833 | 2.833 | mW | 1 | extracted core | met |
| Buffered clock frequency at the divider input, centre band code, tuning at VDD/2 | at least 2.390, at most 2.490 | 2.442 | 2.442 | 2.442 | GHz | 1 | extracted core | met |
| Buffered clock at the divider input, differential peak-to-peak | at least 400 | 1022 | 1130 | 1165 | mV | 4 | extracted core | met |
| Largest error of the model's frequency against the transistors, every band code and tuning point | at most 1.0 | 0.6505 | 0.8231 | 0.9338 | % | 4 | model against extracted core | met |
| Smallest Vds - Vdsat of MN and MP over the last 100 ns, so neither core device enters triode at its conduction peak | at least 0 | 42.51 | 64 | 112.2 | mV | 4 | extracted core | met |
| Enable to differential amplitude at 90% of its final value, after the macro was disabled for 50 ns at steady state | at most 300 | 53.98 | 69.2 | 95.37 | ns | 4 | extracted core | met |
| End of the reference ramp to differential amplitude at 90% of its final value, the ramp running from 100 ns to 300 ns after enable | at most 300 | 0.1794 | 0.2741 | 8.556 | ns | 4 | extracted core | met |
| Smallest Vds - Vdsat of MN and MP at every band code and both ends of the tuning range, where the swing is largest | at least 0 | 30.39 | 48.19 | 82.04 | mV | 4 | extracted core | met |
| Larger of the degrees of the cycle in which MN's and MP's gate-source voltage exceeds its own threshold, over the last 50 ns, so the steady gate bias sits below threshold | at most 180 | 161.8 | 164.5 | 178.2 | degrees | 4 | extracted core | met |
| Peak-to-peak of the cycle-by-cycle differential amplitude over the last 100 ns, over its mean, so the bias loops do not ring | at most 2 | 0.1063 | 0.1063 | 0.1344 | % | 4 | extracted core | met |

Generated by doc/scripts/rows.tcl from the values of the CI run of commit 6baf259.

## Beyond the rows

### Class C

The conduction angle is the part of the cycle in which a core device's
gate-source voltage exceeds its own threshold, read from the startup bench's
replicas of MN and MP over whole cycles of the last 50 ns. Under 180 degrees
the steady gate bias sits below threshold. The current above 5% of its peak
flows for longer, because the subthreshold tail carries current below
threshold.

| Corner | MN, MP conduction (degrees) | MN, MP gate bias against threshold (mV) | MN, MP current above 5% of peak (degrees) | Core current (mA) |
|---|---|---|---|---|
| tt | 162.7, 164.5 | -29.8, -35.1 | 192.6, 178.4 | 1.095 |
| ss_cold | 178.2, 170.1 | -3.0, -18.9 | 197.0, 181.8 | 0.887 |
| ss_hot | 168.0, 175.3 | -16.9, -11.1 | 217.8, 202.4 | 0.946 |
| ff_cold | 161.8, 155.7 | -37.3, -60.8 | 176.5, 162.9 | 1.252 |

### Supply, disabled current and pushing

| Corner | Supply power (mW) | Core current (mA) | Disabled current, iref excluded (uA) | Supply pushing (MHz/V) | Differential amplitude (V) |
|---|---|---|---|---|---|
| tt | 2.83 | 1.095 | 0.206 | 40.5 | 0.664 |
| ss_cold | 2.11 | 0.887 | 0.00263 | 32.5 | 0.509 |
| ss_hot | 2.25 | 0.946 | 0.7 | 38.5 | 0.519 |
| ff_cold | 3.52 | 1.252 | 0.0958 | 41.6 | 0.821 |

### Tuning gain per band code

Mean gain from vtune = 0.1 V to vdd - 0.1 V, from the band bench's end points (MHz/V).

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Smallest overlap of adjacent codes (MHz) |
|---|---|---|---|---|---|
| tt | -112 | -102 | -94 | -86 | 25 |
| ss_cold | -113 | -103 | -94 | -86 | 11.4 |
| ss_hot | -109 | -99 | -90 | -83 | 8.02 |
| ff_cold | -110 | -101 | -92 | -86 | 37.4 |

### Phase-noise terms at 1 MHz (estimate)

| Corner | L(1 MHz) | White (ISF) | Leeson check | Bias and tuning FM | of which IREF,N | IREF,P | vtune | varactor gates, p and n | f0 (GHz) | Gamma rms |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -116.5 | -119.6 | -121.9 | -119.5 | -148.2 | -129.9 | -125.7 | -124.7, -123.8 | 2.4596 | 0.735 |
| ss_cold | -115.7 | -118.6 | -120.5 | -118.8 | -137.3 | -130.9 | -125.1 | -123.6, -123.1 | 2.4068 | 0.729 |
| ss_hot | -114.9 | -117.4 | -119.3 | -118.4 | -140.1 | -128.5 | -125.0 | -123.9, -122.4 | 2.4011 | 0.730 |
| ff_cold | -117.9 | -121.6 | -124.2 | -120.4 | -153.8 | -134.0 | -126.1 | -125.7, -124.6 | 2.5227 | 0.727 |

Frequency against each bias current at 1 MHz, read from a sine of that
current at 1 MHz, and the phase of the frequency against the current.

| Corner | IREF,N (kHz/uA) | IREF,N phase (degrees) | IREF,P (kHz/uA) | IREF,P phase (degrees) |
|---|---|---|---|---|
| tt | 11.4 | -135 | 12.2 | 80 |
| ss_cold | 40.2 | -159 | 16.4 | 85 |
| ss_hot | 23.5 | -150 | 16.0 | 82 |
| ff_cold | 6.7 | -146 | 6.7 | 84 |

### Model against the transistors

| Corner | Frequency error, worst of 12 points (%) | Supply current, transistors and model (mA) | Amplitude, transistors and model (V) | amp90, transistors and model (ns) |
|---|---|---|---|---|
| tt | 0.823 | 2.331 and 2.331 | 0.664 and 0.664 | 67.7 and 67.8 |
| ss_cold | 0.651 | 1.912 and 1.912 | 0.507 and 0.507 | 93.6 and 93.7 |
| ss_hot | 0.783 | 2.041 and 2.041 | 0.518 and 0.518 | 85.0 and 85.1 |
| ff_cold | 0.934 | 2.636 and 2.636 | 0.820 and 0.820 | 54.1 and 54.1 |

Generated by doc/scripts/figures.tcl from the benches' figures of the CI run of commit 6baf259.

The model's supply current, amplitude and amp90 agree with the transistors by
construction, because the model bench takes their parameters from the same
start-up run that it prints beside them. Its frequency is the real comparison:
the twelve points are separate transistor runs, and only one of them (code 1 at
vdd/2) sets a parameter. The varactor taps follow the reference rather than
vdd. The supply pushing that remains was not broken down by source.

The phase-noise figures are estimates. ngspice has no periodic noise analysis,
so the bench combines an impulse sensitivity function, from charge injections
at 16 phases of a steady-state transient, with device noise densities from
.noise at each phase, and adds the frequency modulation by the noise of the
bias mirrors, vtune and the varactor gates, scaled by the steepest point of the
tuning curve.

The plot takes the estimate at 1 MHz from the CI run and at 100 kHz, 300 kHz, 3 MHz and 10 MHz from runs of the same bench on the same extracted core outside CI (`signoff sim benches/design.toml phase_noise_100khz --corner ss_hot`, and so on, commit 2854a44), at ss_hot, the worst corner. Above about 1.5 MHz the tank's white noise is the largest term. Below it the frequency modulation takes over and falls about 40 dB a decade: the noise of IREF,P, which sets the PMOS mirror and so MP's bias, and of the varactor gate feeds, which their gate nodes filter only above about 35 kHz. The estimate is -96.6 dBc/Hz at 300 kHz and -79.0 dBc/Hz at 100 kHz, so the synthesiser's loop must suppress the oscillator's own noise up to about 1 MHz. On the revision 2 pair the IREF,P term lay 7.6 dB lower at 1 MHz and ss_hot (CI run of commit 6798468); which part of the rise is the frequency's sensitivity to the bias and which the source's noise was not broken down. The flicker noise upconverted through the ISF's average is below the plot at every offset.

![Phase-noise estimate against offset](phase_noise.png)

## Tuning

![Tuning curves](tuning.png)

The model's curves and the transistors' points come from the same model bench
runs. Note that the tuning curve is not monotonic at its low end: from vtune =
0.1 V to about 0.2 V the frequency rises by about 1 MHz before it falls, in the
transistors as in the model (hand runs from the model bench's restored state at
tt and code 1 on the extracted core of commit 0380a99, the revision 2 pair,
design notes "Model"; not rerun by hand on the class-C pair, whose model curves
above start as flat). A
band-select search must not assume that the frequency falls everywhere in
vtune. The model is a real-number SystemVerilog model (model/huskel_vco.sv) whose parameters the model bench takes at each corner from AC runs of the tank, the inductor's own impedance and one start-up transient, with one calibration point (code 1, vdd/2) for the pair's large-signal capacitance. It agrees with twelve transistor runs within 0.18% at every corner. Each code tunes by about 85 to 110 MHz over its range, and adjacent codes overlap by 7.3 MHz or more (ss_hot). Full curves at 50 mV steps come from `make model-curves`, and the supply current over vdd from `make model-supply`, both from the model bench's parameters of this run. At tt the model draws 2.253 mA at 1.08 V and 2.390 mA at 1.32 V (iref excluded), a slope of 0.57 mA/V from the transistors' operating points; its frequency does not follow vdd, so the supply pushing is the transistors' figure above.

## Divide-by-two quadrature stage

The divider takes the buffer's clock and gives I and Q at f0/2 (1.08 to
1.38 GHz over the band bench's range) for the LO switches of the radio's
mixers, and a CMOS clock at f0/4 for the band-select logic. Two CML latches
in a master-slave loop, clocked in opposite phase from clk_p and clk_n, divide
by two. The master gives I and the slave Q, which lags I by 90 degrees. A
second divide-by-two of two low-current CML latches, clocked from I, and a
CML-to-CMOS converter give f0/4. An identical divide-by-two on Q, its outputs
unused, keeps the load on I and Q equal. Every tail is mirrored from nref, and
en turns them all off. The stage has its own supply pin, so the macro's power
row is read without it.

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | input | The buffer's clock. Each side carries two 4 um by 0.13 um gates, the load the macro's benches use |
| nref | input | The core's nref pin inside huskel (the gate of the 50 uA reference diode), which huskel does not bring out, so the level that places the divider must route it |
| en | input | Enable, active high. Low turns every tail off and parks the converter |
| i_p, i_n | output | I at f0/2, differential, CML levels (about vdd to vdd - 0.3 V) |
| q_p, q_n | output | Q at f0/2, lagging I by 90 degrees |
| div4 | output | f0/4, rail to rail, into a standard cell's input |
| vdd, vss | supply | 1.08 to 1.32 V, the macro's supply on a pin of its own |

The rows below run on the buffer and the stage alone, driven at the buffer's
input by a sine of the tank's amplitude at each corner through half the
tank's loaded Rp on each side. I and Q drive the LO switches of a
double-balanced passive mixer each (benches/mixer_switches.spice: four 8 um
by 0.13 um gates a side and 10 fF of wire, channels at 0.65 V), and f0/4
drives the clock input of the kit's sg13g2_dfrbp_1. Division is counted at
2.15, 2.48 and 2.75 GHz, the swing is judged at 2.48 GHz, the top ISM
channel, and the start row covers four set latch states, a balanced one and
power-up with en high. The figures come from the CI run of commit 6baf259
and are schematic figures (the stage and the buffer are not drawn).

| Row | Limit | Least | Typical (tt) | Greatest | Unit | Runs | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Output periods of I, Q and f0/4 that do not hold exactly 2, 2 and 4 clock rises, and of the toggling flip-flop on f0/4 that do not hold 2 f0/4 rises, over 20 ns at 2.15, 2.48 and 2.75 GHz | at most 0 | 0 | 0 | 0 |  | 4 | schematic (stage and buffer) | met |
| Q lagging I by 90 degrees, worst error at 2.15, 2.48 and 2.75 GHz | at most 2 | 0.04323 | 0.04323 | 0.04323 | degrees | 1 | schematic (stage and buffer) | met |
| Q lagging I by 90 degrees at 2.48 GHz, every one of 16 fixed-seed mismatch samples | at most 3 | 0.02317 |  | 0.804 | degrees | 16 | schematic (stage and buffer) | met |
| Smaller differential peak-to-peak of I and Q into the mixer-switch fixture at 2.48 GHz, the top ISM channel | at least 300 | 396 | 444.9 | 447.9 | mV | 4 | schematic (stage and buffer) | met |
| Smallest duty cycle of the f0/4 CMOS clock at 2.15, 2.48 and 2.75 GHz | at least 45 | 50.94 | 51.62 | 51.62 | % | 4 | schematic (stage and buffer) | met |
| Largest duty cycle of the f0/4 CMOS clock at 2.15, 2.48 and 2.75 GHz | at most 55 | 51.49 | 52.1 | 53.23 | % | 4 | schematic (stage and buffer) | met |
| Supply current of the stage at 2.48 GHz, buffer excluded | at most 0.6 | 0.5499 | 0.5499 | 0.5499 | mA | 1 | schematic (stage and buffer) | met |
| First clock rise to the start of steady division of I, Q and f0/4, from four set latch states, a balanced one and power-up with en high | at most 20 | 3.878 | 3.96 | 5.836 | ns | 4 | schematic (stage and buffer) | met |
| Supply current of the stage with en low | at most 1 | 0.0001683 | 0.03327 | 0.08255 | uA | 4 | schematic (stage and buffer) | met |

Generated by doc/scripts/rows.tcl from the values of the CI run of commit 6baf259. The least and greatest values run over the four corners (over the 16 fixed-seed mismatch samples for the mismatch row).

The stage draws 0.550 mA at tt at 2.48 GHz (0.66 mW at 1.2 V), beside the
macro's 2.83 mW, and 0.469 to 0.615 mA over the corners (0.469 at ss_cold,
0.487 at ss_hot, 0.615 at ff_cold). The same run gives these figures beyond
the rows:

| Corner | I and Q swing at 2.75 GHz (mV) | Stage current at 2.48 GHz (mA) | I's rises before the first clock rise | Current with en low (uA) |
|---|---|---|---|---|
| tt | 376.6 | 0.550 | 9 | 0.033 |
| ss_cold | 363.9 | 0.469 | 5 | 0.0002 |
| ss_hot | 299.4 | 0.487 | 1 | 0.083 |
| ff_cold | 374.4 | 0.615 | 16 | 0.017 |

With en high and no clock yet, the stage can run on its own (design review,
finding 41): I rose up to 16 times between power-up and the first clock rise
in the start bench, so the band-select logic must count only after the
macro's start-up time. In the whole macro at tt, started from enable with the
stage in place of its load fixture (benches/design.toml, divider_macro,
signoff sim of commit afc0913, extracted core and the stage's schematic),
nothing rose at I or f0/4 before the first clock rise at 57.3 ns, because
every tail rises with nref. I and Q divided from 58.7 and 58.1 ns after
enable and f0/4 from 61.3 ns, with the tank at 90% of its amplitude at
69.8 ns.

At ff devices, 85 C and 1.08 V (the ff_hot_low crossing) the f0/4 output
does not divide at 2.75 GHz, above the macro's top frequency there, so the
stage misses its division row at that crossing, which stands on the pending
list. Driven as in the divider bench, by a sine of the tank's amplitude at
that crossing through about half the loaded Rp, I and Q divide there and
f0/4 divides at 2.7 GHz and below. The divider's benches were not run at the
other two crossings.

![I, Q and f0/4 at tt](divider.png)

## Band-select search

The band-select logic (rtl/band_select.sv) picks the band code for a channel
before the synthesiser locks. For each code it has the loop filter hold vtune
at 0.1 V and then at vdd - 0.1 V, counts the f0/4 clock over a window of
reference cycles, and keeps the code whose two counts bracket the channel's
target with the largest margin. It works on the counts alone, so it assumes
nothing about which way a code's curve runs. It waits for the macro's
start-up after every enable and for a settling time after every change of
code or level, so a divider running on its own before the clock is never
counted.

| Port | Direction | Width | Description |
|---|---|---|---|
| reference_clock | input | 1 | The radio's crystal clock, 16 to 40 MHz |
| reset_n | input | 1 | Reset, active low, asserted asynchronously and released on each clock through a synchroniser |
| count_clock | input | 1 | The divider's div4 output (f0/4) |
| vco_enable | input | 1 | The macro's en, synchronised to the reference. The start-up wait restarts whenever it is low, and a search waits for it |
| start | input | 1 | A rising edge starts a search when none is running, as does a start held high as reset releases. Synchronous to the reference |
| target | input | 16 | round(f_channel / 4 x window_cycles / f_reference), held through the search |
| window_cycles | input | 8 | Reference cycles in each window, at least 4 us (160 at 40 MHz, 64 at 16 MHz). Below 3, every count is void |
| band | output | 2 | The code under test during a search, then the kept code. Drives band1 and band0 |
| hold_tune | output | 1 | High during a search: the loop filter holds vtune at the level tune_high asks |
| tune_high | output | 1 | High asks vdd - 0.1 V, low 0.1 V |
| busy | output | 1 | High during a search |
| done | output | 1 | High from the end of a search to the next start |
| no_code | output | 1 | No code holds the target. band then carries the code that came closest, or 0 (with margin 0) when every count was void |
| margin | output | 17, signed | The kept code's margin in counts, the smaller of target - lower count and upper count - target |

Every output is a register on the reference clock. The parameters are
STARTUP_CYCLES (16, 400 ns at 40 MHz, beyond the macro's 300 ns start-up
row), SETTLE_CYCLES (20, 500 ns at 40 MHz) and DRAIN_CYCLES (8), all counted
in reference cycles and sized for a 40 MHz crystal, so a slower one only
waits longer. An f0/4 clock that is missing when a window opens, or stopped
when it closes, voids that count and its code is skipped. A pause that ends
inside a window is not seen.

| Window | Search time at 40 MHz | One count at f0 | Margin kept inside the ISM band, every corner |
|---|---|---|---|
| 2 us (80 cycles) | 21.16 us | 2 MHz | 1.45 MHz |
| 4 us (160 cycles) | 37.16 us | 1 MHz | 2.95 MHz |

The margin is at least half of the overlap less three counts (the design
notes, "Resolution and margin"), with the smallest overlap inside 2400 to
2483.5 MHz, 8.9 MHz between codes 0 and 1 at ss_hot, from the band bench of
the CI run of commit dbaefb6 (extracted core). The search times come from the
testbench in the CI run of commit 3b978e2 (the logic around the model), where
every one of its 44 cases passed. A 16 MHz reference with a 32-cycle window
took 28.9 us.

### Verification and flow

The testbench runs the logic around the real-number model with the parameter
files of the four corners, from the model bench of the CI run of commit
dbaefb6, and with synthetic files for the edges: codes overlapping by 2 MHz,
a target just inside the rising low end of a code's curve, curves that rise
with vtune, and a 290 ns start-up with the search started at enable and the
divider running on its own until the clock. The reset test asserts reset
between clock edges with the count clock stopped and watches every output
through a whole search. The flow is the stock OpenROAD flow on ihp-sg13g2
(flow/band_select/run.tcl), routed on one core, and its slack is taken after
routing at each Liberty corner alone, with a 5% derate, a 25 ns reference and
f0/4 at 1.4545 ns (2.75 GHz over 4).

| Row | Limit | Least | Typical (tt) | Greatest | Unit | Runs | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Failed checks of the band-select testbench's cases that are not listed as misses: chosen code, no_code and margin around the model | at most 0 | 0 | 0 | 0 |  | 1 | RTL around the model | met |
| Unknown or floating outputs of the band-select logic from the first reference edge after reset through a whole search | at most 0 | 0 | 0 | 0 |  | 1 | RTL | met |
| Worst setup slack of the routed logic at the standard cells' slow corner, 5% derate | at least 0 | 0.1424 | 0.1424 | 0.1424 | ns | 1 | routed logic | met |
| Worst hold slack of the routed logic at the standard cells' slow corner, 5% derate | at least 0 | 0.2235 | 0.2235 | 0.2235 | ns | 1 | routed logic | met |
| Worst setup slack of the routed logic at the standard cells' fast corner, 5% derate | at least 0 | 0.9007 | 0.9007 | 0.9007 | ns | 1 | routed logic | met |
| Worst hold slack of the routed logic at the standard cells' fast corner, 5% derate | at least 0 | 0.0786 | 0.0786 | 0.0786 | ns | 1 | routed logic | met |
| Violations left by the detailed router on the routed logic | at most 0 | 0 | 0 | 0 |  | 1 | routed logic | met |

Generated by doc/scripts/rows.tcl from the values of the CI run of commit 3b978e2. Each row is read once, so its least, typical and greatest values are the same figure.

| Flow figure (CI run of commit 3b978e2) | Value |
|---|---|
| Cells, fill and taps excluded | 1,303 |
| Cell area | 16,584 um^2 |
| Die | 220.8 by 224.3 um, core 180.5 by 181.4 um |
| Worst setup path | a nibble's increment at f0/4 (carry[0] to count[7]), 0.142 ns of slack at the slow corner |
| Worst hold path | target into the margin register at the fast corner, with no input delay assumed |
| Testbench cases | 44, none failed and none listed as a miss |
| Smallest true margin of the kept code over the corner cases that a code holds, 2 us | 3.55 MHz (ss_hot, the middle of the overlap of codes 1 and 2, near 2340 MHz) |

### With the transistors

`make mixed` synthesises the logic on the kit's typical cells (886 cells at commit 3b978e2) and
runs it in d_cosim with the transistor-level macro (extracted core) and
divider at tt, searching 2440 MHz (target 1220 over 80 cycles of 40 MHz). A
320 ns run (signoff sim of benches/design.toml with t_stop = 320 ns, on the
logic of commit 7c545c3, before awake followed the enable itself) showed the
bridges and the loop-filter stand-in at work:
busy rose 66 ns after start, band 0 was applied and vtune sat at 0.103 V,
and f0 read 2581.1 MHz, a count of 1290.6 against 1288 in the model's code 0
at 0.1 V. The whole search was not run on the transistors: at 0.87 s of one
core for each simulated nanosecond it needs about 5.3 hours. The same deck
with a behavioural oscillator (XSPICE d_osc at the model's tt counts) in place
of the macro and the divider ran the whole search through the same bridges
and synthesised logic in 3 minutes, and kept code 1 with no_code low and a
margin of 25 counts after 21.6 us.

## Layout

The core (pair, tank, both adaptive-bias blocks) is drawn by a Magic script
from the kit's device generators. It measures 244.1 um by 434.5 um, 106,061
um^2 (`signoff run signoff/core.toml`, the same CI run), with zero DRC errors and an
LVS match. The inductor and the buffer are not drawn. The pair's devices carry
their swing-sensing fingers at their centroids, the varactor units are
interleaved and mirrored about the tank's axis, and the bank is mirrored about
the same axis.

![Drawn core](core_layout.png)
