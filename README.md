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
clean clone of commit 8265d06, on the schematic netlists with estimated junction areas and wire
loads (the first integrator's now only at its ports, in the top level, because its layout
exists), except where the source column names another run. The first integrator is laid out
(first cut, `make layout`), and `signoff run signoff/integrator1.toml` judges its DRC, LVS,
extraction and phase margin on the extracted netlist; the whole modulator still simulates its
schematic. Limits are the specification's; "model" marks a figure of the Python model.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| SNDR with every impairment, worst of 10 samples (sndr) | ≥ 64 dB | 66.0 | 65.5 | 65.7 | 66.1 | model, each sample's own thresholds, DAC units and supply coupling; medians 67.5 to 68.3 dB |
| SNDR, -3 dBFS, whole modulator (sndr_transistors) | ≥ 66 dB | 51.8 | | | | transistors, spectrum bench; unmet, see `signoff/pending` and below |
| continuous quantizer-input peak, -3 dBFS (quantizer_range) | ≤ 100 % | 81.0 | 73.5 | 72.5 | 89.8 | transistors, tone bench |
| longest full-scale run (full_scale_run) | ≤ 4 | 0 | 0 | 0 | 1 | transistors, tone bench |
| tone gain error (tone_gain) | ≤ 3 % | 0.21 | 2.44 | 3.05 | 2.19 | transistors, tone bench; unmet at ss_hot, see `signoff/pending` |
| power while converting (power) | ≤ 7.5 mW | 3.34 | 2.22 | 2.95 | 4.96 | transistors, tone bench; the logic in d_cosim draws none (not yet estimated) |
| supply rejection at 500 kHz, worst of 10 samples (psrr) | ≥ 46 dB | 50.1 | 45.6 | 45.3 | 52.0 (9 samples) | schematic, psrr bench with the bias cell; unmet, see `signoff/pending` |
| phase margin, first opamp, differential (pm_diff) | ≥ 55° | 107.0 | 119.9 | 118.0 | 95.2 | schematic, loop1 at the corner's trim code (`signoff sim`, after the CI run); 109.9, 121.9, 121.3 and 98.4 extracted (`signoff run signoff/integrator1.toml`, with R_ref and R_g in the core) |
| phase margin, first opamp, common mode (pm_cmfb) | ≥ 50° | 72.6 | 75.3 | 74.7 | 70.1 | schematic, loop1 at the corner's trim code (`signoff sim`, after the CI run) |
| phase margin, second opamp (pm2_diff, pm2_cmfb) | ≥ 55°, ≥ 50° | 86.2, 75.1 | 88.3, 78.8 | 88.0, 76.8 | 83.5, 71.1 | schematic, loop2 with the bias cell (`signoff sim`, after the CI run) |
| DAC reference loop margin (reference_pm) | ≥ 50° | 66.8 | 69.5 | 69.1 | 65.8 | schematic, reference |
| bias start-up with its real loads (startup) | ≤ 50 µs | 18.6 | 20.0 | 8.1 | 4.4 | schematic, startup; RST_N held low for 20 µs |
| comparator delay, 10 mV (comparator_delay) | ≤ 2 ns | | 0.76 | 1.09 | | schematic, comparator with the bias cell (`signoff sim`, after the CI run) |
| comparator offset sigma, 30 samples (comparator_offset) | ≤ 20 mV | 2.97 | | | | schematic, offset with the bias cell (`signoff sim`, after the CI run) |
| jitter code against its closed form and the cited figures | ≤ 5 %, ≤ 10 % | 0.29, 0.32, 0.10 | | | | model, jitter bench |

The project's own rows: the smallest vds - vdsat of the first opamp's signal path over a 0.6 V
differential output swing is 88, 66, 92 and 108 mV at the four corners, and of the DAC's unit
and cascode devices 152, 198, 143 and 99 mV (headroom, limit 50 mV). With the input cut at
ss_cold and ff_hot the virtual-ground common mode stays within 18 and 26 mV of 0.9 V, the output
common mode within 4 and 10 mV, the input pair's current within 3.3 and 7.1 % and IB1 within
0.3 and 0.2 % (input_cut). A 0 dBFS tone at 250 kHz peaks the quantizer input at 95.4 % with runs of at most two
full-scale codes (tone_full, tt), and a 0 dBFS tone at 9 MHz peaks it at 78.8 % with no
full-scale run (blocker, tt), where it read 140.5 % before the input filter got its second pole.

The spectrum run (sndr_transistors) reads 51.8 dB at tt, where the design at commit 4ed4d7d read
70.4 dB and the model gives 66.0 to 68.4 dB over its 10 samples. The figure is set by a second
harmonic at -52 dBc, which comes with the top level's estimated wire loads: without them the same
run reads 65.9 dB with the second harmonic at -79 dBc, while swapping back the comparator, the
first integrator, the bias cell or the centering one at a time leaves 52.1 to 53.1 dB. The
likely path: the retiming flip-flop makes QB with one inverter and Q with two, so on one
direction of transition both switches of a DAC cell are off for a moment, and the loads widen
it. A trial flip-flop with matched Q and QB paths reads 65.6 dB with the loads kept, and the second harmonic at -73 dBc,
but once the centering is fitted again it reads 63.1 dB and moves the tone gain to 4.9 to 7.5 %
at three corners. The same flip-flop ending in cross-coupled NOR gates, so that both select
lines are low through each transition, keeps the tone gain at 0.8 to 3.6 %; its spectrum is the
next run to read (`doc/notes/spectrum-sndr.md`). The row is listed in `signoff/pending`.

The loop1 bench took the bias cell and the ladder's VCM after that CI run, in place of ideal
bias currents and a 0.9 V source through 60 kΩ. The common-mode margin rose from 56 to 57
degrees to 70 to 75 degrees. Which of the two differences moves it was not traced; the likely
one is VCM, which the ladder tap's capacitor holds still at high frequency where the 60 kΩ source
did not. The table gives the new figures.

After that, loop2, comparator and offset took the bias cell as well, and loop1 and loop2 became
command benches that hold the corner's trim code from `netlist/trim_table.csv` in place of code
32. The comparator now gets 6.9 µA at ss_cold and 14.1 µA at ff_hot from the bias cell and the
quantizer's mirror, and its delay at ss_cold fell from 1.14 to 0.76 ns. The before and after
figures are in `doc/notes/bench-bias-feeds.md`, and the table gives the new ones.

The stretch rows are missed: SNDR 70 dB (model, 65.5 to 69.0 dB over the 40 samples) and supply
rejection 55 dB (schematic).

The crossed corners (sf and fs at both temperatures and supplies, ss at -40 C with low
resistors and capacitors, ff at 85 C and 1.62 V, tt with split resistors and capacitors) are
run by `make crossings`, outside CI, and recorded in `doc/records/crossings.md`. Its misses
(supply rejection at the hot 1.62 V crossings, 47.9 mV of headroom on one cascode at fs, 85 C,
1.98 V, and the trim range's end at ss, -40 C with low resistors and capacitors) are listed in
`signoff/pending`.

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
