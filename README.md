# HAWCEN

HAWCEN is a second-order continuous-time delta-sigma modulator for the baseband of a
narrowband radio receiver, on SKY130. It converts a differential input of ±0.5 V peak in a
1 MHz band at 64 MS/s (OSR 32) from a 1.62 to 1.98 V supply, with a 3-bit flash quantizer and
a seven-element current-steering NRZ DAC. The loop filter is opamp-RC with feedforward
summing, and its coefficients are set by design centering instead of opamp current: a
descriptor state-space model of the loop takes each corner's simulated opamps, and one set of
summing resistors is fitted across all corners to the ideal NTF. Only the capacitor-bank trim
code differs between corners.

```
            R_in                       R_2                       R_ff2
 INP/INN ──/\/\──┬──[ OTA1 ]── y1 ──┬──/\/\──┬──[ OTA2 ]── y2 ──/\/\──┐
                 │  C1 bank, reset  │        │  C2 bank, reset        │
                 │                  └───────────── R_ff1 ─────────────┤ vq (passive sum)
                 │                           │                        │
                 │                           └── R_g (resonator) ◄ y2 ├── R_eld x7, driven 0/VDDA
                 ◄── I DAC, 7 cells ◄─── retime on CLK fall ◄── DWA ◄─┴── 7 comparators on ladder
                                                                          (latch on CLK rise)
```

## Results

RESULTS_TABLE

## Using it

The project needs the chip machine's tools (ngspice 45, Verilator, Yosys, Magic, netgen) and
the sign-off command `signoff`, which judges every figure against the locked limits in
`signoff/*.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its reason.

Two commands do the work on a fresh machine:

| command | what it does |
|---|---|
| `make setup tone` | installs the Python packages, builds the logic library for d_cosim, runs the centering, then a -3 dBFS tone through the whole modulator at the typical corner and plots it to `doc/plots/tone_tt.png` |
| `make setup test` | the unit tests (`python3 -m pytest -q tests`) |

CI (`.ci/run`) runs both, then `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `hawcen.spice` is the top level; `centering.spice` and `trim_table.csv` are generated |
| `logic/` | DWA and output registers (SystemVerilog), and the d_cosim wrapper |
| `model/` | NTF synthesis, jitter, loop model, characterization and centering |
| `measure/` | SNDR, sine fit, peaks and runs, used by the benches |
| `benches/` | ngspice decks and the command benches of the whole modulator |
| `signoff/` | configurations, locked limits, pending list |
| `doc/` | datasheet, design review table, design notes |

CPU_TIME
