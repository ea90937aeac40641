# Huskel

Huskel is a 2.44 GHz class-C current-reuse LC VCO macro for the local oscillator
of a 2.4 GHz ISM radio, on IHP SG13G2 sg13_lv devices at 1.2 V. One NMOS and one
PMOS share a single 1 mA branch through a 3 nH tank inductor, and each device's
gate is set by an adaptive mirror that starts the oscillator with a strong bias
and pulls it back as the swing grows. A common-mode loop holds the tank midpoint
at vdd/2, and a CML buffer drives the divider's clock inputs.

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
   core = vco_pair + tank + bias_n + bias_p   (to be drawn; inductor and buffer are not)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| en | input | Enable, active high. Low pulls vgn to vss and vgp to vdd and turns every mirror off |
| vtune | input | Tuning voltage, 0.1 V to vdd - 0.1 V |
| band1, band0 | input | Coarse band code; code 0 is the highest sub-band |
| iref | input | 50 uA reference current into the macro |
| clk_p, clk_n | output | Buffered differential clock into the divider's input load |
| vgn, vgp | output | Adaptive gate-bias nodes, for observation |

## Results

RESULTS_TABLE

## Tools

The project needs these tools, which the chip machine image provides:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on
  signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (OSDI models).
- tclsh 8.6 with its tcltest package, for the measurements and their tests.

`.ci/run` installs the Debian packages it needs (tcl, make, patch)
and then runs `make test`.

## Commands

| Command | What it does |
|---|---|
| `make sim` | Runs the startup bench at the typical corner and prints its figures |
| `make test` | Runs the tcltest suites, then `signoff run signoff/huskel.toml` whole, then prints signoff/pending |

A whole sign-off run takes about 45 minutes of wall time and over 250 CPU minutes
on 8 cores; the design notes give the measured times.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One block a file: vco_pair, tank, bias_n, bias_p, cml_buffer, inductor, the core and the top huskel |
| benches/ | ngspice decks (startup, disturb, band, balance), their Tcl post scripts, the divider-load fixture, the bench harness and the phase-noise command bench |
| measure/ | Tcl package huskel_measure of waveform measurements |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest suites, inputs made here (cases/), planted faults (faults/) |
| doc/ | Design notes and the design review table |

## Open items

signoff/pending lists every row that is not met, with its best figure, and every
part of the specification that is not built yet. The real-number model, the drawn
core, the datasheet and two of the planted faults are among them.
