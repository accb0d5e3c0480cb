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

All figures come from one `signoff run signoff/hawcen.toml` at commit 4ed4d7d on the schematic
netlists with estimated junction areas and wire loads (no layout yet), except where another run
is named. Limits are the specification's; "model" marks a figure of the Python model.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| SNDR, -3 dBFS, whole modulator (sndr_transistors) | ≥ 66 dB | 70.4 | | | | transistors, spectrum bench: 72.6 dB from the transient with the front end's .noise estimate (47.2 µV in 1 MHz) added |
| continuous quantizer-input peak, -3 dBFS (quantizer_range) | ≤ 100 % | 78.1 | 70.1 | 69.5 | 74.8 | transistors, tone bench |
| longest full-scale run (full_scale_run) | ≤ 4 | 0 | 0 | 0 | 0 | transistors, tone bench |
| tone gain error (tone_gain) | ≤ 3 % | 0.19 | 2.23 | 2.85 | 2.11 | transistors, tone bench |
| power while converting (power) | ≤ 7.5 mW | 3.26 | 2.11 | 2.81 | 4.91 | transistors, tone bench; the logic in d_cosim draws none (not yet estimated) |
| supply rejection at 500 kHz, worst of 10 samples (psrr) | ≥ 46 dB | 52.8 | 51.9 | 48.9 | 50.3 | schematic, psrr bench, after trim |
| phase margin, first opamp, differential (pm_diff) | ≥ 55° | 96.1 | 97.9 | 97.6 | 99.7 | schematic, loop1 |
| phase margin, first opamp, common mode (pm_cmfb) | ≥ 50° | 57.5 | 57.7 | 58.9 | 57.2 | schematic, loop1 |
| phase margin, second opamp (pm2_diff, pm2_cmfb) | ≥ 55°, ≥ 50° | 85.9, 71.9 | 87.8, 74.5 | 86.7, 74.4 | 84.4, 69.0 | schematic, loop2 |
| DAC reference loop margin (reference_pm) | ≥ 50° | 79.6 | 80.9 | 81.2 | 80.2 | schematic, reference |
| bias start-up (startup) | ≤ 50 µs | 0.46 | 1.47 | 0.51 | 0.45 | schematic, startup |
| comparator delay, 10 mV (comparator_delay) | ≤ 2 ns | | 0.79 | 0.82 | | schematic, comparator |
| comparator offset sigma, 30 samples (comparator_offset) | ≤ 20 mV | 5.5 | | | | schematic, offset |
| SNDR with every impairment (sndr) | ≥ 64 dB | 61.6 | 61.9 | 61.7 | 61.1 | model: unmet, see signoff/pending |
| jitter code against its closed form and the cited figures | ≤ 5 %, ≤ 10 % | 0.29, 0.32, 0.10 | | | | model, jitter bench |

The project's own rows: a 0 dBFS tone at 250 kHz peaks the quantizer input at 90.1 % with
runs of at most one full-scale code (tone_full, tt); a 0 dBFS tone at 9 MHz peaks it at 140.5 %
(blocker, tt), which is unmet and listed in `signoff/pending`; with the input cut at ss_cold and
ff_hot the virtual-ground common mode stays within 18 and 26 mV of 0.9 V, the output common
mode within 5 and 11 mV, the input pair's current within 3.5 and 7.3 % and IB1 within 0.5 %
(input_cut).

The stretch rows are missed: SNDR 70 dB (model, 61.1 to 61.9 dB) and supply rejection 55 dB
(26 of 40 samples below, schematic).

## Using it

The project needs the chip machine's tools (ngspice 45 with its vlnggen script, Verilator, Magic
and a Python with the klayout module in `$PYTHON_EXE`) and the sign-off command `signoff`, which judges every figure against the locked limits in
`signoff/*.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its reason.

Two commands do the main work on a fresh machine, and the others keep records:

| command | what it does |
|---|---|
| `make setup tone` | installs the Python packages, builds the logic library for d_cosim, runs the centering, then a -3 dBFS tone through the whole modulator at the typical corner and plots it to `doc/plots/tone_tt.png` |
| `make setup test` | the unit tests (`python3 -m pytest -q tests`) |
| `make layout` | draws the first integrator (`layout/integrator1.py`, devices from Magic's generators of the kit) into `build/gds/integrator1.gds` and its picture `doc/plots/integrator1_layout.png` |
| `make crossings` | runs each block's shortest bench at the crossed corners that the locked set leaves out and writes `doc/records/crossings.md` (about 30 minutes on 3 cores; gates nothing) |
| `make offset-record` | the model's SNDR against comparator offset sigma, `doc/records/offset_seeds.md` (gates nothing) |

CI (`.ci/run`) runs the unit tests and `make all` (logic, layout, centering), then `signoff run`
on every configuration in `signoff/` and prints `signoff/pending`.

## Design centering

`make centering` simulates the first and second integrators (with the bias block) and the
retiming path at each locked corner, fits each opamp's small-signal circuit (gain, two poles,
output resistance) to the simulated integrator transfer, measures the capacitor banks, the DAC
full scale and the loop delay, and then chooses the NTF and fits R_ff1, R_ff2, R_eld and R_g
common to all corners with one trim code per corner (`model/centering.py`). It writes
`build/centering/centering.spice`, `trim_table.csv` and `report.txt`. The committed copies in
`netlist/` say that they are generated; `signoff run` compares them with the rebuilt ones, and
`make centering-install` copies a new result in after an intended change.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block; `hawcen.spice` is the top level; `centering.spice` and `trim_table.csv` are generated |
| `layout/` | the layout script of the drawn core and the script that plots it |
| `logic/` | DWA and output registers (SystemVerilog), and the d_cosim wrapper |
| `model/` | NTF synthesis, jitter, loop model, characterization and centering |
| `measure/` | SNDR, sine fit, peaks and runs, saturation margins, used by the benches |
| `benches/` | ngspice decks and the command benches of the whole modulator |
| `signoff/` | configurations, locked limits, pending list |
| `doc/` | datasheet, design review table, design notes, model and crossing records |
| `tests/faults/` | planted faults, each a patch applied to a copy by `signoff run` |

## Run time

A whole-modulator transient costs 1.5 to 2.6 s of CPU per clock period (ngspice's own
analysis time, printed by each bench as `cpu_s_per_period`). In one CI run of `.ci/run` on a
clean clone (8 cores, benches side by side) the long benches took:

| bench | record | CPU |
|---|---|---|
| tone, each corner | reset, 1 µs settling, one 250 kHz period: 334 periods | 706 to 767 s |
| tone_full | as tone, 0 dBFS | 672 s |
| blocker | reset, 1 µs settling, 2 µs: 206 periods | 543 s |
| spectrum | reset, 2 µs settling, 1024 samples: 1166 periods | 1742 s |

CI's wall time is set by the spectrum run: `signoff run` on `signoff/hawcen.toml` took 29
minutes and the whole of `.ci/run` 32 minutes, just over the 30 minutes CI aims at.
