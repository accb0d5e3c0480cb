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
clean clone of commit 9af5ef0, on the schematic netlists with estimated junction areas and wire
loads (the first integrator's only at its ports, in the top level, because its layout exists).
Commit ca4c6c5 added the comparators' offset trim, and no whole run of it has finished yet. The
rows that it changes carry the figures of `signoff sim` runs of its circuit (marked "ca4c6c5").
Some of those ran on the working tree just before or after the commit, when it differed only in
comments, in the quantizer decks' solver or in the logic's CAL input, which these benches hold
low. The model's tt samples come from a `.ci/run` of ca4c6c5 that was stopped at its 34th minute.
The first integrator is laid out (`make layout`), and `signoff run signoff/integrator1.toml`
judges its DRC, LVS, extraction and phase margin on the extracted netlist; the whole modulator
still simulates its schematic. Limits are the specification's; "model" marks a figure of the
Python model.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| SNDR with every impairment, worst of 10 samples (sndr) | ≥ 64 dB | 67.17 | 67.15 | 67.28 | 67.07 | model, each sample's own trimmed thresholds, DAC units and supply coupling (ca4c6c5; ff_hot samples 9 and 10 run again alone, after a print fault in the bench, 68.03 and 67.86 dB) |
| SNDR, -3 dBFS, whole modulator (sndr_transistors) | ≥ 66 dB | 67.3 | | | | transistors, spectrum bench, with the front end's noise from .noise |
| continuous quantizer-input peak, -3 dBFS (quantizer_range) | ≤ 100 % | 83.8 | 77.8 | 80.4 | 68.3 | transistors, tone bench; tt, ss_cold and ff_hot ca4c6c5, ss_hot 9af5ef0 |
| longest full-scale run (full_scale_run) | ≤ 4 | 0 | 0 | 0 | 0 | transistors, tone bench |
| tone gain error (tone_gain) | ≤ 3 % | 0.92 | 1.22 | 0.88 | 0.78 | transistors, tone bench; tt, ss_cold and ff_hot ca4c6c5, ss_hot 9af5ef0 |
| power while converting (power) | ≤ 7.5 mW | 3.51 | 2.33 | 3.07 | 5.23 | transistors, tone bench; tt, ss_cold and ff_hot ca4c6c5, ss_hot 9af5ef0; the logic in d_cosim draws none (not yet estimated) |
| supply rejection at 500 kHz, worst of 10 samples (psrr) | ≥ 46 dB | 53.8 | 49.4 | 49.7 | 54.1 | schematic, psrr bench with the bias cell |
| phase margin, first opamp, differential (pm_diff) | ≥ 55° | 106.4 | 119.2 | 118.0 | 94.6 | schematic, loop1 at the corner's trim code; 109.8, 121.8, 121.2 and 98.3 extracted (`signoff run signoff/integrator1.toml` of the same CI run) |
| phase margin, first opamp, common mode (pm_cmfb) | ≥ 50° | 67.2 | 69.1 | 69.5 | 65.1 | schematic, loop1 at the corner's trim code |
| phase margin, second opamp (pm2_diff, pm2_cmfb) | ≥ 55°, ≥ 50° | 86.1, 75.1 | 88.3, 78.8 | 88.0, 76.8 | 83.4, 71.1 | schematic, loop2 with the bias cell |
| DAC reference loop margin (reference_pm) | ≥ 50° | 68.0 | 71.0 | 70.6 | 66.8 | schematic, reference |
| bias start-up with its real loads (startup) | ≤ 50 µs | 9.1 | 20.0 | 11.6 | 8.1 | schematic, startup; RST_N held low for 20 µs |
| comparator delay, 10 mV (comparator_delay) | ≤ 2 ns | | 0.75 | 1.09 | | schematic, comparator with the bias cell; ss_cold ca4c6c5, ss_hot 9af5ef0 |
| comparator offset sigma, 30 samples, trim at code 16 (comparator_offset) | ≤ 20 mV | 3.69 | | | | schematic, offset with the bias cell (ca4c6c5) |
| jitter code against its closed form and the cited figures | ≤ 5 %, ≤ 10 % | 0.29, 0.32, 0.10 | | | | model, jitter bench |

The project's own rows: the smallest vds - vdsat of the first opamp's signal path over a 0.6 V
differential output swing is 79, 53, 80 and 106 mV at the four corners, and of the DAC's unit and
cascode devices 148, 191, 134 and 102 mV (headroom, limit 50 mV). With the input cut at ss_cold and
ff_hot the virtual-ground common mode stays within 18 and 25 mV of 0.9 V, the output common
mode within 7 and 10 mV, the input pair's current within 3.2 and 7.1 % and IB1 within
0.3 and 0.2 % (input_cut). A 0 dBFS tone at 250 kHz peaks the quantizer input at
93.5 % with runs of at most two full-scale codes (tone_full, tt, ca4c6c5). A 0 dBFS tone at
9 MHz peaked it at 62.7 % before the offset trim (blocker, tt, 9af5ef0) and at 120.3 % with it
(ca4c6c5), within 0.3 µs of the tone's onset. Without the trim devices, or with the reference
select gates shorted, it read 73.7 and 69.5 %: the project's row blocker_range is unmet and
listed (`doc/notes/comparator-offset-trim.md`).

The spectrum run (sndr_transistors) reads 67.3 dB at tt (68.3 dB from the transient
alone). With the earlier retiming flip-flop, whose QB came from one inverter and Q from two, it
read 51.8 dB, set by a second harmonic at -52 dBc that came with the top level's estimated wire
loads on the select lines. Each flip-flop now has matched paths for D and its complement and
ends in cross-coupled NOR gates, so both switches of a DAC cell conduct through every transition
in either direction, and the second harmonic is at -81 dBc. The figure moves by 1 to 3 dB with
small changes of the loop (`doc/notes/spectrum-sndr.md`), so the margin is thin.

Each comparator now has a five-bit offset trim, and CAL and CTRIM pins for a search at zero
input that the SoC runs (doc/datasheet.md, "Comparator offset search"). The model bench runs
that search for every mismatch sample. Before the trim, one sample (a comparator draw with
uneven steps beside mid-scale) read 63.1 dB. With it the 40 samples read 67.07 to 69.16 dB
(`doc/notes/model-sndr-offset-draw.md`). The trim doubles the quantizer's simulation cost
a period, so the model bench takes about twice its former time.

The stretch rows are missed: SNDR 70 dB (model) and supply rejection 55 dB (schematic).

The crossed corners (sf and fs at both temperatures and supplies, ss at -40 C with low
resistors and capacitors, ff at 85 C and 1.62 V, tt with split resistors and capacitors) are
run by `make crossings`, outside CI, and recorded in `doc/records/crossings.md`. Its misses
(supply rejection at fs and ff at 85 C and 1.62 V, 47.9 mV of headroom on one cascode at fs,
85 C, 1.98 V, and the trim range's end at ss, -40 C with low resistors and capacitors) are
listed in `signoff/pending`. The record predates the changes of commit 92984e4; the supply
rejection at the three hot 1.62 V crossings and the trim codes there were run again alone
(`doc/notes/bias-supply-rejection.md`, `doc/notes/reference-resistor-unit.md`).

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
| `benches/` | ngspice decks, and command benches that write their decks at the corner's trim code |
| `signoff/` | configurations, locked limits, pending list |
| `doc/` | datasheet, design review table, design notes, model and crossing records |
| `tests/faults/` | planted faults, each a patch applied to a copy by `signoff run` |

## Run time

The whole-modulator transients (tone, tone_full, blocker, spectrum) run on ngspice's KLU solver
with a 1 ns step limit; the truncation-error control still takes short steps at the clock and DAC
edges. Against a 50 ps limit on the default solver this took about two thirds off the CPU time,
gave the same 82 output codes over 1.5 us after reset, and reproduced the tone figures and the
spectrum figure of the CI run at commit 8265d06 (`doc/notes/transient-step.md`). The model
bench's threshold ramp walks its fine windows at 0.5 mV a period.

CPU of each run (`cpu_s`), `signoff sim` at commit faf7fa5 in scratch clones, eight or nine runs
side by side on this 8-core machine:

| bench | record | CPU |
|---|---|---|
| tone, each corner | reset, 1 µs settling, one 250 kHz period: 334 periods | 1070 to 1210 s |
| tone_full | as tone, 0 dBFS | 1121 s |
| blocker | reset, 1 µs settling, 2 µs: 206 periods | 732 s |
| spectrum | reset, 2 µs settling, 1024 samples: 1166 periods | 3585 s |
| model, each sample | block and threshold runs, 2^16 model periods | 150 to 170 s (two tt samples) |

Before the change the CI run at commit 8265d06 took 108 minutes, and that of commit 372109a did not
finish within the CI's 120. A `.ci/run` on a clean clone of commit dfb4e28, with an empty HOME,
took 85 minutes here and ended with exit code 0 (SIGNOFF OPEN for hawcen with every miss listed,
SIGNOFF PASS for integrator1); one to five simulations of mine ran beside it for most of that
time. signoff starts the benches in the order of the locked rows: the model bench's 40 samples
(180 to 246 s of CPU each) filled the machine from minute 2 to 22, and the spectrum run (3684 s)
then set the end at minute 83, while the tone runs (1186 to 1317 s) had ended at minute 43. The
30 minutes that CI aims at need a shorter spectrum record or a cheaper one, and a cheaper model
bench.

The `.ci/run` on a clean clone of commit 9af5ef0, with an empty HOME, took 110 minutes here with
up to six other simulations beside it for its first hour, and ended with exit code 1 for one
reason only: the spectrum row met its limit while `signoff/pending` still listed it, and the row
has since been taken out. The flip-flop with NOR outputs made the whole-modulator runs dearer:
the spectrum run took 4671 s of CPU (4.0 s a period) and started at minute 31, after the model
bench's samples. That is close to CI's 120 minutes, so the spectrum record's cost is the first
thing to cut.
