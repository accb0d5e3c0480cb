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

The figures below come from the whole `signoff run signoff/hawcen.toml` of one `.ci/run` on a
clean clone of commit 71d74cc, on the schematic netlists with estimated junction areas and wire
loads (the first integrator's only at its ports, in the top level, because its layout exists).
That run ended in SIGNOFF FAIL for one row, the supply rejection at ss_hot (45.5 dB in one of ten
samples), which was then listed in `signoff/pending`. The `.ci/run` of commit c73f4b0 gave the
same figures in every row and ended with exit code 0: SIGNOFF OPEN for hawcen, with every miss
listed, and SIGNOFF PASS for integrator1. The first integrator is laid out (`make layout`), and
`signoff run signoff/integrator1.toml` judges its DRC, LVS, extraction and phase margin on the
extracted netlist; the whole modulator still simulates its schematic. Limits are the
specification's; "model" marks a figure of the Python model.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| SNDR with every impairment, worst of 10 samples (sndr) | ≥ 64 dB | 66.83 | 67.54 | 67.19 | 67.11 | model, each sample's own trimmed thresholds, DAC units and supply coupling |
| SNDR, -3 dBFS, whole modulator (sndr_transistors) | ≥ 66 dB | 67.0 | | | | transistors, spectrum bench, with the front end's noise from .noise |
| continuous quantizer-input peak, -3 dBFS (quantizer_range) | ≤ 100 % | 83.8 | 77.8 | 72.2 | 68.3 | transistors, tone bench |
| longest full-scale run (full_scale_run) | ≤ 4 | 0 | 0 | 0 | 0 | transistors, tone bench |
| tone gain error (tone_gain) | ≤ 3 % | 0.92 | 1.22 | 0.93 | 0.78 | transistors, tone bench |
| power while converting (power) | ≤ 7.5 mW | 3.51 | 2.33 | 3.10 | 5.23 | transistors, tone bench; the logic in d_cosim draws none (not yet estimated) |
| supply rejection at 500 kHz, worst of 10 samples (psrr) | ≥ 46 dB | 49.9 | 47.5 | **45.5** | 51.4 | schematic, psrr bench with the bias cell; ss_hot unmet and listed |
| phase margin, first opamp, differential (pm_diff) | ≥ 55° | 106.4 | 119.2 | 118.0 | 94.6 | schematic, loop1 at the corner's trim code; 109.8, 121.8, 121.2 and 98.3 extracted (`signoff run signoff/integrator1.toml` of the same CI run) |
| phase margin, first opamp, common mode (pm_cmfb) | ≥ 50° | 67.2 | 69.2 | 69.5 | 65.1 | schematic, loop1 at the corner's trim code |
| phase margin, second opamp (pm2_diff, pm2_cmfb) | ≥ 55°, ≥ 50° | 86.1, 75.1 | 88.3, 78.8 | 88.0, 76.8 | 83.4, 71.1 | schematic, loop2 with the bias cell |
| DAC reference loop margin (reference_pm) | ≥ 50° | 68.0 | 71.0 | 70.6 | 66.8 | schematic, reference |
| bias start-up with its real loads (startup) | ≤ 50 µs | 9.1 | 14.4 | 11.6 | 8.1 | schematic, startup; RST_N held low for 20 µs |
| comparator delay, 10 mV (comparator_delay) | ≤ 2 ns | | 0.75 | 1.01 | | schematic, comparator with the bias cell |
| comparator offset sigma, 30 samples, trim at code 16 (comparator_offset) | ≤ 20 mV | 3.69 | | | | schematic, offset with the bias cell |
| jitter code against its closed form and the cited figures | ≤ 5 %, ≤ 10 % | 0.29, 0.32, 0.10 | | | | model, jitter bench |

The project's own rows: the smallest vds - vdsat of the first opamp's signal path over a 0.6 V
differential output swing is 79, 53, 80 and 106 mV at the four corners, and of the DAC's unit and
cascode devices 148, 191, 134 and 102 mV (headroom, limit 50 mV). With the input cut at ss_cold and
ff_hot the virtual-ground common mode stays within 18 and 25 mV of 0.9 V, the output common
mode within 7 and 10 mV, the input pair's current within 3.2 and 7.1 % and IB1 within
0.3 and 0.2 % (input_cut). A 0 dBFS tone at 250 kHz peaks the quantizer input at
93.5 % with runs of at most two full-scale codes (tone_full, tt). A 0 dBFS tone at 9 MHz peaks
it at 120.3 % (blocker, tt), against the project's 100 %, and the row is listed. That figure is
one draw from a wide spread: with the tone's onset moved in eighths of a clock period, twelve
scratch runs read 59.4 to 120.3 %, and twelve without the comparators' trim devices 60.2 to
97.0 % (`doc/notes/comparator-offset-trim.md`).

The spectrum run (sndr_transistors) reads 67.0 dB at tt (68.0 dB from the transient
alone). With the earlier retiming flip-flop, whose QB came from one inverter and Q from two, it
read 51.8 dB, set by a second harmonic at -52 dBc that came with the top level's estimated wire
loads on the select lines. Each flip-flop now has matched paths for D and its complement and
ends in cross-coupled NOR gates, so both switches of a DAC cell conduct through every transition
in either direction, and the second harmonic is at -81 dBc. The figure moves by 1 to 3 dB with
small changes of the loop (`doc/notes/spectrum-sndr.md`), so the margin is thin.

Each comparator has a five-bit offset trim, and CAL and CTRIM pins for a search at zero input
that the SoC runs (doc/datasheet.md, "Comparator offset search"). The model bench runs that
search for every mismatch sample. Before the trim, one sample (a comparator draw with uneven
steps beside mid-scale) read 63.1 dB. With it the 40 samples read 66.83 to 69.12 dB
(`doc/notes/model-sndr-offset-draw.md`). The trim's devices also changed the order of the
mismatch draws in the supply-rejection bench, and its new sample 4 reads 45.5 dB at ss_hot,
0.5 dB short (`doc/notes/bias-supply-rejection.md`).

The stretch rows are missed: SNDR 70 dB (model) and supply rejection 55 dB (schematic).

The crossed corners (sf and fs at both temperatures and supplies, ss at -40 C with low
resistors and capacitors, ff at 85 C and 1.62 V, tt with split resistors and capacitors) are
run by `make crossings`, outside CI, and recorded in `doc/records/crossings.md`. Its misses
(supply rejection at fs and ff at 85 C and 1.62 V, 47.9 mV of headroom on one cascode at fs,
85 C, 1.98 V, and the trim range's end at ss, -40 C with low resistors and capacitors) are
listed in `signoff/pending`. The record predates the changes of commit 92984e4 and the
comparators' trim; the supply rejection at the three hot 1.62 V crossings, the trim codes there
and the comparator's delay at every crossing were run again alone
(`doc/notes/bias-supply-rejection.md`, `doc/notes/reference-resistor-unit.md`,
`doc/notes/comparator-offset-trim.md`).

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
| `make crossings` | runs each block's shortest bench at the crossed corners that the locked set leaves out and writes `doc/records/crossings.md` (more than an hour on 3 cores; gates nothing) |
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
| `benches/` | ngspice decks, and command benches that write their decks at the corner's trim code |
| `signoff/` | configurations, locked limits, pending list |
| `doc/` | datasheet, design review table, design notes, model and crossing records |
| `tests/faults/` | planted faults, each a patch applied to a copy by `signoff run` |

## Run time

The whole-modulator transients (tone, tone_full, blocker, spectrum) run on ngspice's KLU solver
with a 1 ns step limit; the truncation-error control still takes short steps at the clock and DAC
edges (`doc/notes/transient-step.md`). The `.ci/run` on a clean clone of commit c73f4b0, with an
empty HOME, took 67 minutes here, with one or two scratch simulations beside it. signoff starts
the benches in the order of the locked rows, so the model bench's 40 samples fill the machine
first; the spectrum run started at minute 15 and set the end at minute 66.
`signoff run signoff/integrator1.toml` takes about 2 minutes after it. The same run of commit
71d74cc took 101 minutes with two to six scratch simulations beside it, and the same figures: the CPU
count of a run grows with the machine's load (the spectrum took 4815 s there).

CPU of each run in the CI run of c73f4b0 (`cpu_s`):

| bench | record | CPU |
|---|---|---|
| tone, each corner | reset, 1 µs settling, one 250 kHz period: 334 periods | 1545 to 1696 s |
| tone_full | as tone, 0 dBFS | 778 s |
| blocker | reset, 1 µs settling, 2 µs: 206 periods | 553 s |
| spectrum | reset, 2 µs settling, 1024 samples: 1166 periods | 3033 s |
| model, each sample | block runs, offset search, threshold ramp, 2^16 model periods | 109 to 341 s |

The comparators' trim made a quantizer period about twice as dear, and the CI run of commit
7d5b842 did not finish within its 120 minutes. The model bench's threshold ramp now walks
a window around each ladder tap first and runs its coarse pass only where a threshold lies
outside (two of the 40 samples here), which took a tt sample from 265 to 160 s of CPU
(`doc/notes/model-sample-parameters.md`). The spectrum run alone takes about 50 minutes, so the
30 minutes that CI aims at need a cheaper spectrum record.
