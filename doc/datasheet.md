# Huskel: 2.44 GHz class-C current-reuse LC VCO

Huskel is the local oscillator core of a 2.4 GHz ISM radio for a wearable
patient monitor, on IHP SG13G2 sg13_lv devices at 1.2 V. One NMOS and one PMOS
share a single branch of about 1 mA through a 3 nH tank inductor, so the core
current is spent once for both halves of the negative resistance. Each device
runs in class C, with its gate AC coupled from the opposite tank node and DC
biased by an adaptive mirror that starts the oscillator with a strong bias and
pulls the gates apart as the swing grows. Two band bits and a tuning voltage
cover 2.39 to 2.49 GHz at every corner, and a CML buffer drives the divider's
clock inputs.

Every figure below names the run that made it and says whether it comes from
the extracted core, the schematic or the model. @RUN@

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
  a Q of 12, about 2.7 pF a node of fixed MIM, three PMOS varactor units a side
  and a two-bit switched MIM bank. The lower band roughly doubles the tank
  capacitance, so the pair's own capacitance is a smaller part of it.
- **The supply drops from 1.5 V to 1.2 V (1.08 V at the low corner).** The
  window of equation (1) shrinks with it, so the adaptive bias must hold a
  smaller amplitude, and it must hold it where the window is narrowest, at the
  fast hot corner. In the published design the amplitude follows the core
  current, which follows the reference. Here a small triode-sensing unit beside
  each core device (an NMOS from gn to tank_n, a PMOS from gp to tank_p)
  conducts as its device nears triode at the conduction peak, and its mean
  current pulls the bias back, so the amplitude follows the devices' own window
  rather than the reference. The steady gate biases are therefore closer
  together than the paper's 0.25 V and 1.05 V: @BIAS@.
- **The macro must start from any history.** The NMOS mirror's filter is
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
         ┌───────────────────────┐ │ │  ┌────────────────┐   │
 vtune ─►│ tank: varactors and   ├─┴─┴─►│  cml_buffer    ├───┴──► clk_p, clk_n
 band ──►│ 2-bit cap_cmim bank   │      │ rppd loads     │
         └───────────────────────┘      └────────────────┘
   core = vco_pair + tank + bias_n + bias_p   (drawn; inductor and buffer are not)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | Enable, active high. Low pulls vgn to vss and vgp to vdd and turns every mirror, the vdd/2 reference and the buffer's input divider off |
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

## Start-up sequence

The macro starts from enable with no other sequencing. These cases were run at
every corner and hold with the figures below:

- **Enable.** The differential amplitude reaches 90% of its final value within
  @AMP90@ of the enable edge, and both gate-bias nodes settle within 5 mV
  by @SETTLE@.
- **Late reference.** The reference may arrive after enable. With iref ramping
  from zero to 50 uA between 100 and 300 ns after enable, the amplitude reaches
  90% within @LATE@ of the end of the ramp.
- **Short disable.** A disable of 50 ns at steady state empties the start-up
  timers, and the next enable starts the macro again within @REENABLE@.
  Disables of 50 ns and longer are covered; shorter ones were not run.
- **Disabled current.** With en low the macro draws @DISABLED@ from vdd,
  iref excluded.

Note that the tuning curve is not monotonic at its low end: from vtune = 0.1 V
to about 0.2 V the frequency rises by about 1 MHz before it falls (model bench
runs on the extracted core, design notes "Model"). A band-select search must
not assume that the frequency falls everywhere in vtune.

![Start-up at tt](startup.png)

## Specification rows

@ROWS@

## Beyond the rows

@FIGURES@

The phase-noise figures are estimates. ngspice has no periodic noise analysis,
so the bench combines an impulse sensitivity function, from charge injections
at 16 phases of a steady-state transient, with device noise densities from
.noise at each phase, and adds the frequency modulation by the noise of the
bias mirrors, vtune and the varactor gates, scaled by the steepest point of the
tuning curve.

@PHASE_NOISE_PLOT@

## Tuning

![Tuning curves](tuning.png)

The model's curves and the transistors' points come from the same model bench
runs. @TUNING@

## Layout

The core (pair, tank, both adaptive-bias blocks) is drawn by a Magic script
from the kit's device generators. It measures 246.3 um by 434.5 um, 107,017
um^2 (`signoff run signoff/core.toml`, @CORE_RUN@), with zero DRC errors and an
LVS match. The inductor and the buffer are not drawn. The pair's devices carry
their swing-sensing fingers at their centroids, the varactor units are
interleaved and mirrored about the tank's axis, and the bank is mirrored about
the same axis.

![Drawn core](core_layout.png)
