# Huskel

Huskel is a 2.44 GHz class-C current-reuse LC VCO macro for the local oscillator
of a 2.4 GHz ISM radio, on IHP SG13G2 sg13_lv devices at 1.2 V. One NMOS and one
PMOS share a single 1 mA branch through a 3 nH tank inductor, and each device's
gate is set by an adaptive mirror that starts the oscillator with a strong bias
and pulls it back as the swing grows. A common-mode loop holds the tank midpoint
at vdd/2, and a CML buffer drives a divide-by-two quadrature stage, which gives
I and Q at f0/2 for the radio's mixers and a CMOS clock at f0/4. The
band-select logic counts that clock against the radio's crystal at both ends
of the tuning range for each band code, and picks the code that holds the
channel with the largest margin.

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
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| en | input | Enable, active high. Low pulls vgn to vss and vgp to vdd and turns every mirror off. en must rise after vdd has settled, and the start-up figures count from that edge |
| vtune | input | Tuning voltage, 0.1 V to vdd - 0.1 V |
| band1, band0 | input | Coarse band code; code 0 is the highest sub-band |
| iref | input | 50 uA reference current into the macro |
| clk_p, clk_n | output | Buffered differential clock into the divider's input load |
| vgn, vgp | output | Adaptive gate-bias nodes, for observation |

The divider (circuits/divider.spice) has its own supply pin, so that the
macro's power is read without it.

| Divider port | Direction | Description |
|---|---|---|
| clk_p, clk_n | input | The buffer's clock |
| nref | input | The core's nref pin inside huskel, which huskel does not bring out, so the level that places the divider must route it. Mirrored into every tail |
| en | input | Enable, active high. Low turns every tail off |
| i_p, i_n | output | I at f0/2, from the master latch, into a mixer's LO switches |
| q_p, q_n | output | Q at f0/2, from the slave latch, lagging I by 90 degrees |
| div4 | output | f0/4, rail to rail, into a standard cell's input |
| vdd, vss | supply | The divider's own supply, at the macro's vdd |

The band-select logic (rtl/band_select.sv) is synthesisable SystemVerilog with
two clocks, the radio's reference and the divider's f0/4.

| Logic port | Direction | Description |
|---|---|---|
| reference_clock | input | The radio's crystal clock, 16 to 40 MHz |
| reset_n | input | Reset, active low, asserted asynchronously and released synchronously |
| count_clock | input | div4 of the divider |
| vco_enable | input | The macro's en. Counting waits for the macro's start-up after it rises |
| start | input | A rising edge starts a search |
| target[15:0] | input | round(f_channel / 4 x window_cycles / f_reference) |
| window_cycles[7:0] | input | Reference cycles in each counting window, at least 4 us |
| band[1:0] | output | The code under test, then the kept code, into band1 and band0 |
| hold_tune, tune_high | output | Ask the loop filter to hold vtune at 0.1 V (tune_high low) or vdd - 0.1 V |
| busy, done | output | A search is running; it has ended |
| no_code | output | No code holds the target |
| margin[16:0] | output | The kept code's margin in counts, signed |

## Results

The datasheet, doc/datasheet.md, gives every row with its least, typical and
greatest value, the figures beyond the rows and the plots. The table below is
signoff's spec/table.md from the CI run of commit 3b978e2 (`bash .ci/run` in a
fresh clone with an empty HOME, on all eight cores, 2026-12-25), which ended
SIGNOFF OPEN on signoff/huskel.toml, with adaptive_action the one row missed
and on signoff/pending, and SIGNOFF PASS on signoff/core.toml. Every figure of
the macro comes from the extracted core (the merged netlist of the drawn core,
with the tank-route resistance in the macro netlist), and the model row
compares the real-number model with it. signoff marks the rows "on the
schematic" because the buffer, which is not drawn, is simulated from its
schematic. The divider's nine rows (after the model row and the six
project rows of the core) simulate the buffer and the stage from their
schematics. The band-select logic's seven rows are read once (marked tt):
its testbench and reset test run the logic in Icarus, the testbench around
the model with every corner's parameter file, and the slack rows come from
the stock OpenROAD flow's routed block at the standard cells' slow and fast
corners. The phase-noise and FoM figures are
estimates, from the ISF and .noise densities with the bias FM terms at the
steepest tuning point.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lower end of the contiguous range covered by the four band codes, tuning 0.1 V to VDD - 0.1 V | at most 2.39 | 2.3407 | GHz | ff_cold | 2.2027 | 2.3407 | met on the schematic |
| Upper end of the contiguous range covered by the four band codes, tuning 0.1 V to VDD - 0.1 V | at least 2.49 | 2.5096 | GHz | ss_hot | 2.5096 | 2.6574 | met on the schematic |
| Phase noise at 1 MHz offset, estimated from the ISF and .noise densities | at most -112 | -114.65 | dBc/Hz | ss_hot | -117.23 | -114.65 | met |
| FoM = L(1 MHz) - 20log(f0/1 MHz) + 10log(Pcore/1 mW) | at most -182 | -183.05 | dBc/Hz | tt | -183.05 | -183.05 | met (stretch) |
| Enable to differential amplitude at 90% of its final value | at most 300 | 97.502 | ns | ss_cold | 53.817 | 97.502 | met on the schematic |
| Enable to Vg,n staying within 5 mV of its final value | at most 400 | 108 | ns | ss_cold | 69.563 | 108 | met on the schematic |
| Enable to Vg,p staying within 5 mV of its final value | at most 400 | 137.38 | ns | ss_cold | 83.269 | 137.38 | met on the schematic |
| Times the differential envelope falls below half its final value after first reaching 90% | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Vg,p - Vg,n at steady state less its value before oscillation | at least 150 | 141.04 | mV | ss_hot | 141.04 | 251.74 | missed on the schematic |
| Worst tank node: difference of its peak excursions about its mean, over the smaller excursion | at most 10 | 2.1387 | % | ff_cold | 1.3382 | 2.1387 | met on the schematic |
| Waveform balance over fixed-seed mismatch samples, untrimmed | at most 10 | 1.9157 | % | tt sample 11 | 1.3007 | 1.9157 | met on the schematic |
| Tank common-mode overshoot after a common-mode current step at steady state, against its largest deviation | at most 25 | 2.4938 | % | ss_cold | 0.35805 | 2.4938 | met on the schematic |
| Supply power at steady state, core, bias and buffer, with the reference current counted at VDD | at most 3.6 | 2.8218 | mW | tt | 2.8218 | 2.8218 | met on the schematic |
| Buffered clock frequency at the divider input, centre band code, tuning at VDD/2 | at least 2.39, at most 2.49 | 2.456 | GHz | tt | 2.456 | 2.456 | met on the schematic |
| Buffered clock at the divider input, differential peak-to-peak | at least 400 | 1030 | mV | ss_cold | 1030 | 1168.3 | met on the schematic |
| Largest error of the model's frequency against the transistors, every band code and tuning point | at most 1 | 0.17243 | % | ff_cold | 0.13923 | 0.17243 | met |
| Smallest Vds - Vdsat of MN and MP over the last 100 ns, so neither core device enters triode at its conduction peak | at least 0 | 35.326 | mV | ff_cold | 35.326 | 104 | met on the schematic |
| Enable to differential amplitude at 90% of its final value, after the macro was disabled for 50 ns at steady state | at most 300 | 93.598 | ns | ss_cold | 52.74 | 93.598 | met on the schematic |
| End of the reference ramp to differential amplitude at 90% of its final value, the ramp running from 100 ns to 300 ns after enable | at most 300 | 6.7054 | ns | ss_cold | 0.035676 | 6.7054 | met on the schematic |
| Smallest Vds - Vdsat of MN and MP at every band code and both ends of the tuning range, where the swing is largest | at least 0 | 22.621 | mV | ff_cold | 22.621 | 63.785 | met on the schematic |
| Larger of the degrees of the cycle in which MN's and MP's gate-source voltage exceeds its own threshold, over the last 50 ns, so the steady gate bias sits below threshold | at most 180 | 176.51 | degrees | ss_cold | 160.6 | 176.51 | met on the schematic |
| Peak-to-peak of the cycle-by-cycle differential amplitude over the last 100 ns, over its mean, so the bias loops do not ring | at most 2 | 0.20153 | % | ff_cold | 0.11579 | 0.20153 | met on the schematic |
| Output periods of I, Q and f0/4 that do not hold exactly 2, 2 and 4 clock rises, and of the toggling flip-flop on f0/4 that do not hold 2 f0/4 rises, over 20 ns at 2.15, 2.48 and 2.75 GHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Q lagging I by 90 degrees, worst error at 2.15, 2.48 and 2.75 GHz | at most 2 | 0.043229 | degrees | tt | 0.043229 | 0.043229 | met on the schematic |
| Q lagging I by 90 degrees at 2.48 GHz, every one of 16 fixed-seed mismatch samples | at most 3 | 0.804 | degrees | tt sample 10 | 0.023168 | 0.804 | met on the schematic |
| Smaller differential peak-to-peak of I and Q into the mixer-switch fixture at 2.48 GHz, the top ISM channel | at least 300 | 396.04 | mV | ss_hot | 396.04 | 447.93 | met on the schematic |
| Smallest duty cycle of the f0/4 CMOS clock at 2.15, 2.48 and 2.75 GHz | at least 45 | 50.943 | % | ss_cold | 50.943 | 51.615 | met on the schematic |
| Largest duty cycle of the f0/4 CMOS clock at 2.15, 2.48 and 2.75 GHz | at most 55 | 53.231 | % | ss_hot | 51.492 | 53.231 | met on the schematic |
| Supply current of the stage at 2.48 GHz, buffer excluded | at most 0.6 | 0.54994 | mA | tt | 0.54994 | 0.54994 | met on the schematic |
| First clock rise to the start of steady division of I, Q and f0/4, from four set latch states, a balanced one and power-up with en high | at most 20 | 5.8357 | ns | ss_hot | 3.8785 | 5.8357 | met on the schematic |
| Supply current of the stage with en low | at most 1 | 0.082553 | uA | ss_hot | 0.00016826 | 0.082553 | met on the schematic |
| Failed checks of the band-select testbench's cases that are not listed as misses: chosen code, no_code and margin around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown or floating outputs of the band-select logic from the first reference edge after reset through a whole search | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the standard cells' slow corner, 5% derate | at least 0 | 0.1424 | ns | tt | 0.1424 | 0.1424 | met |
| Worst hold slack of the routed logic at the standard cells' slow corner, 5% derate | at least 0 | 0.2235 | ns | tt | 0.2235 | 0.2235 | met |
| Worst setup slack of the routed logic at the standard cells' fast corner, 5% derate | at least 0 | 0.9007 | ns | tt | 0.9007 | 0.9007 | met |
| Worst hold slack of the routed logic at the standard cells' fast corner, 5% derate | at least 0 | 0.0786 | ns | tt | 0.0786 | 0.0786 | met |
| Violations left by the detailed router on the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |

Beyond the rows, the same run printed a disabled supply current of 0.002 to
0.70 uA (iref excluded), a supply pushing of +56 to +100 MHz/V from a 10 mV
step, a mean tuning gain of -82 to -112 MHz/V per code, with the frequency
falling as vtune rises, and conduction angles of 154 to 177 degrees, with
every steady gate bias 6 to 66 mV below its device's threshold. The divider
drew 0.550 mA at tt on its own supply (0.469 to 0.615 mA over the corners),
beside the macro's 2.82 mW.

## Layout

The core is drawn by layout/core.tcl from the kit's device generators
(`make layout`, into build/layout/core.gds, never committed). The configuration
signoff/core.toml judges its DRC, LVS and extraction, with one row on the core
alone (the tank's resonance at code 1 with the pair held off) and one planted
layout fault. Every check of both configurations simulates the project's own
netlist of the core, build/extracted/core_merged.spice, which `make extracted`
makes from Magic's by merging parallel fingers and series resistor segments and
moving couplings under 1 fF to ground (layout/merge.tcl). It must be remade
after any change to the layout or the circuits, and `make test` does so.

The drawing is that of the class-C pair, with MN and MP on 8 um fingers in
common-centroid arrays, their sensing fingers at the centroid, the coupling
MIMs grown and the fixed MIMs shrunk, on which `signoff run signoff/core.toml`
ends SIGNOFF PASS (CI run of commit 2854a44, 244.1 x 434.5 um, 106,061 um^2,
2.7 times the area goal). The loss of the tank routes enters the macro netlist
as 0.13 ohm in series with each tank pin, computed from the drawn geometry
(0.135 ohm on this drawing). The design notes ("Layout of the core", "The
drawing for the class-C pair" and "Revision 2 on the extracted core") give the
floorplan, what sets the area, the extracted tank's shift, the route
resistance and the merged netlist's run time.

![Drawn core](doc/core_layout.png)

## Tools

The project needs these tools, which the chip machine image provides:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on
  signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (OSDI models).
- tclsh 8.6 with its tcltest package, for the measurements and their tests.
- Magic 8.3 and KLayout's Python module ($PYTHON_EXE), for the layout.
- Icarus Verilog 13 (iverilog and vvp), for the real-number model, the
  band-select logic's testbench and reset test, and the mixed run's logic.
- Yosys with read_slang and the stock OpenROAD-flow-scripts under
  `$FLOW_HOME` (ihp-sg13g2 platform), for the band-select logic's flow.
- gnuplot (the Debian package gnuplot-nox), for the datasheet's plots only;
  CI does not draw them.

`.ci/run` installs the Debian packages it needs (tcl, make, patch)
and then runs `make test`.

## Commands

| Command | What it does |
|---|---|
| `make layout` | Draws the core into build/layout/core.gds |
| `make extracted` | Draws the core, extracts it and writes the merged netlist that both configurations simulate |
| `make picture` | Redraws doc/core_layout.png from the layout |
| `make sim` | Remakes the merged netlist, runs the startup bench at the typical corner and prints its figures, then one line a row ("row NAME, met" or "missed"). The exit status is that of `signoff sim`: non-zero, and so make's "Error 1", whenever a row it runs is missed, which is a result of the design and not a broken build |
| `make test` | Draws and extracts the core, runs the tcltest suites, then `signoff run` whole on signoff/huskel.toml and signoff/core.toml, then prints signoff/pending |
| `make crossings` | Runs the startup, band and sequence benches at the three crossing corners (benches/crossings.toml), outside CI: every bench at every corner, then fails naming each one whose `signoff sim` failed (clock_centre, a typical-corner window, misses at all three) |
| `make model` | Compiles the real-number model |
| `make model-test` | Runs the model's self-checking testbench on synthetic parameters (part of `make test`) |
| `make model-curves MODEL_RUNS="DIR ..."` | Tuning curves of the model at 50 mV steps, from the parameters that model bench runs wrote under DIR |
| `make model-supply MODEL_RUNS="DIR ..."` | Supply current of the model from 1.08 to 1.32 V, from the same parameters |
| `make plots RUN=DIR LABEL="..."` | Redraws the datasheet's plots from a sign-off run's folder (build/signoff/huskel), outside CI |
| `signoff sim benches/design.toml start_gain --corner C` | Net conductance across the tank at resonance at every band point, for sizing, outside CI |
| `signoff sim benches/design.toml divider_macro --corner tt` | The whole macro from enable with the divider in place of its load fixture, outside CI (5 minutes on one core) |
| `signoff sim signoff/huskel.toml band_select --corner tt` | The band-select logic's self-checking testbench around the model, with every corner's parameter file (half a CPU minute); band_select_reset runs the reset test |
| `tclsh flow/band_select/run.tcl --out DIR` | The stock OpenROAD flow on the band-select logic into DIR, then its slack at the slow and fast corners, violations, cells and area (3 CPU minutes); CI runs it as the bench band_select_flow |
| `tclsh tests/cases/band_select/corners.tcl RUN "NAME"` | Writes the testbench's four corner parameter files from the model bench of the sign-off run folder RUN |
| `make mixed` | The synthesised band-select logic in d_cosim with the transistor-level macro and divider at tt, searching a 2440 MHz channel, outside CI (about 5.3 hours on one core; MIXED_STOP=320n ends it early) |

The CI run of commit 7c545c3, with the band-select logic's testbench, reset
test, flow and fault, took 73.5 minutes of wall time and 143.1 CPU minutes
pinned to two of this machine's eight cores, inside the 100 minutes and 150
CPU minutes aimed at there. The design notes give every run's times.

## Files

| Folder | Contents |
|---|---|
| rtl/ | The band-select logic |
| flow/ | The OpenROAD flow's configuration, constraints and script for the band-select logic |
| circuits/ | One block a file: vco_pair, tank, bias_n, bias_p, cml_buffer, inductor, the core and the top huskel; the divider and its blocks (cml_latch, cml_latch_low, cml_to_cmos, cml_to_cmos_amplifier) |
| benches/ | ngspice decks (startup, sequence, disturb, band, balance, divider, divider_start, divider_mismatch), their Tcl post scripts, the divider-load and mixer-switch fixtures, the three harnesses (the macro's, the divider's, and the macro with the divider for the design runs), the triode probe (replicas of MN and MP), the phase-noise and model command benches, the band-select testbench and reset test (band_select/) and the mixed run's deck |
| measure/ | Tcl package huskel_measure of waveform measurements |
| layout/ | Magic script of the core, the EXTBlock, netlist merging and picture scripts |
| model/ | Real-number SystemVerilog model of the macro and its testbench |
| signoff/ | The sign-off configurations (macro and drawn core), the locked limits and the pending list |
| tests/ | tcltest suites, inputs made here (cases/), planted faults (faults/) |
| doc/ | Datasheet, design notes, the design review table, plots and the scripts that make them (doc/scripts/) |

## Open items

signoff/pending lists every row that is not met, with its best figure, and every
part of the specification that is not built yet. adaptive_action at the slow
corners and three crossings outside CI (an envelope that rings with fast
devices and worst-case passives and at the lowest band code with slow devices
and best-case passives, and MN or MP in triode at ff devices, 85 C and
1.08 V) are the misses left. At ff devices, 85 C and 1.08 V the divider's
f0/4 output does not divide at 2.75 GHz, above the macro's top frequency
there, and the divider's benches were not run at the other two crossings.
The mixed run of the band-select logic with the transistors
has not been run through a whole search. The datasheet is in doc/datasheet.md.
