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

The figures below come from one `.ci/run` on a clean clone of commit 27859b6, with an empty
HOME, on the 8-core machine: the whole `signoff run signoff/hawcen.toml` on the schematic
netlists with estimated junction areas and wire loads (the first integrator's only at its ports,
in the top level, because its layout exists). It exited 0 in 32 minutes: SIGNOFF OPEN for
hawcen, every miss listed in `signoff/pending`, and SIGNOFF PASS for integrator1. The first
integrator is laid out (`make layout`), and `signoff run signoff/integrator1.toml` judges its DRC,
LVS, extraction and phase margin on the extracted netlist; the whole modulator still simulates
its schematic. Limits are the specification's; "model" marks a figure of the Python model.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| SNDR with every impairment, worst of 10 samples (sndr) | ≥ 64 dB | 67.25 | 66.85 | 66.98 | 67.34 | model, each sample's own trimmed thresholds, DAC units and supply coupling; 66.98, 66.69, 66.76 and 67.38 in the CI run of commit 1bfba2e |
| SNDR, -3 dBFS, whole modulator (sndr_transistors) | ≥ 66 dB | 67.69 | | | | transistors, spectrum bench (2048 samples), with the front end's noise from .noise |
| the same at the slow corners (sndr_transistors_slow, the project's row) | ≥ 64 dB | | 68.12 | 64.73 | | transistors, spectrum bench, the CI run of commit 1bfba2e |
| continuous quantizer-input peak, -3 dBFS (quantizer_range) | ≤ 100 % | 77.7 | 74.7 | 83.0 | 83.4 | transistors, tone bench |
| longest full-scale run (full_scale_run) | ≤ 4 | 0 | 0 | 0 | 0 | transistors, tone bench |
| tone gain error (tone_gain) | ≤ 3 % | 0.28 | 0.19 | 0.82 | 0.47 | transistors, tone bench |
| power while converting (power) | ≤ 7.5 mW | 3.51 | 2.32 | 3.10 | 5.22 | transistors, tone bench; the logic in d_cosim draws none (not yet estimated) |
| supply rejection at 500 kHz, worst of 10 samples (psrr) | ≥ 46 dB | 46.8 | **43.4** | 46.2 | 49.0 | schematic, psrr bench with the bias cell; ss_cold unmet and listed. The extracted first integrator fails 46 dB at every corner (16.1 to 18.4 dB, below) |
| phase margin, first opamp, differential (pm_diff) | ≥ 55° | 106.2 | 119.2 | 117.8 | 94.5 | schematic, loop1 at the corner's trim code; 113.2, 124.7, 124.1 and 102.3 extracted (`signoff run signoff/integrator1.toml` of the same CI run) |
| phase margin, first opamp, common mode (pm_cmfb) | ≥ 50° | 67.1 | 69.1 | 69.4 | 64.9 | schematic, loop1 at the corner's trim code |
| phase margin, second opamp (pm2_diff, pm2_cmfb) | ≥ 55°, ≥ 50° | 86.1, 75.1 | 88.3, 78.8 | 88.0, 76.8 | 83.4, 71.1 | schematic, loop2 with the bias cell |
| DAC reference loop margin (reference_pm) | ≥ 50° | 68.0 | 71.0 | 70.6 | 66.8 | schematic, reference |
| bias start-up with its real loads (startup) | ≤ 50 µs | 9.1 | 18.8 | 11.6 | 8.3 | schematic, startup; RST_N held low for 20 µs |
| comparator delay, 10 mV (comparator_delay) | ≤ 2 ns | | 0.75 | 1.01 | | schematic, comparator with the bias cell |
| comparator offset sigma, 30 samples, trim at code 16 (comparator_offset) | ≤ 20 mV | 3.69 | | | | schematic, offset with the bias cell |
| jitter code against its closed form and the cited figures | ≤ 5 %, ≤ 10 % | 0.29, 0.32, 0.10 | | | | model, jitter bench |

The project's own rows: the smallest vds - vdsat of the first opamp's signal path over a 0.6 V
differential output swing is 79, 53, 80 and 106 mV at the four corners, and of the DAC's unit and
cascode devices 148, 184, 133 and 102 mV (headroom, limit 50 mV). With the input cut at ss_cold and
ff_hot the virtual-ground common mode stays within 17 and 19 mV of 0.9 V, the output common
mode within 6 and 8 mV, the input pair's current within 1.5 and 2.7 % and IB1 within
0.07 and 0.05 % (input_cut). A 0 dBFS tone at 250 kHz peaks the quantizer input at
94.5 % with runs of at most two full-scale codes (tone_full, tt). A 0 dBFS tone at 9 MHz peaks
it at 71.4 % (blocker, tt). That figure is one onset of the tone: on the design before this one,
twelve scratch runs with the onset moved in eighths of a clock period read 59.4 to 120.3 %
(`doc/notes/comparator-offset-trim.md`), so the margin against the onset stays listed in
`signoff/pending`.

The spectrum run (sndr_transistors) reads 67.69 dB at tt, 68.81 dB from the transient alone,
over 2048 samples from 2 µs after RST_N with the noise counted in every in-band bin outside the
tone's three (`doc/notes/spectrum-measure.md`). The measure of earlier revisions counted only the
upper half of the band through a leaky window and read the same records 2 to 4 dB high. On the
honest measure the design of commit 251f817 read 65.1 dB: the DAC cells' steering nodes, moved by
the virtual grounds' difference at every transition, left a flat in-band floor near -78 dBc a
bin. The steering switches are now at half width and the sink has no dummy
(`doc/notes/spectrum-dac-transitions.md`), and the gate-filter bypass is held by the logic for
64 periods after reset, so the DAC's gain no longer drifts after reset
(`doc/notes/spectrum-settling.md`). One record's figure spreads with the tone's phase: three
more 1024-sample records of the same design read 69.10, 64.05 and 65.64 dB from the transient,
65.80 dB averaged, and the model over the spectrum bench's record reads 65.8 to 69.7 dB over its
10 samples at tt (`sndr_spectrum_record_db`, same CI run). The row's margin is within that
spread.

The project holds the whole modulator on transistors to the specification's 64 dB at ss_cold and
ss_hot as well (sndr_transistors_slow), because the model, which reads 66.69 and 66.76 dB there at
worst in the CI run of commit 1bfba2e, has no distortion term. In that run the spectrum bench
reads 68.12 and 64.73 dB, 69.46 and 65.45 dB from the transient; a `signoff sim` of the same
netlists gave the same figures and third harmonics of -76.6 and -77.2 dBc. The margin at ss_hot
is 0.7 dB, within a record's spread. The DAC cells' transition error, measured
through probes at the virtual grounds, stays 7 to 9 dB under each record's noise at every corner,
with its third harmonic near -75 dBc (`doc/notes/dac-transitions-slow-corners.md`).

Each comparator has a five-bit offset trim, and CAL and CTRIM pins for a search at zero input
that the SoC runs (doc/datasheet.md, "Comparator offset search"). The model bench runs that
search for every mismatch sample. Before the trim, one sample (a comparator draw with uneven
steps beside mid-scale) read 63.1 dB (`doc/notes/model-sndr-offset-draw.md`). With it the 40
samples read 66.85 to 69.47 dB on the present measure in the CI run above.

The supply rejection fails 46 dB on the extracted first integrator at all four corners, far
beyond the schematic's margin: the worst of ten samples reads 16.9, 16.1, 16.6 and 17.8 dB at
tt, ss_cold, ss_hot and ff_hot, and tt without mismatch 17.2 dB. These come from a scratch run of
the psrr bench on commit 2efec60's netlists: `signoff sim` on a copy of signoff/hawcen.toml that
gives integrator1 its layout, with the bench's rg_l parameter dropped because an extracted
subcircuit takes none. The layout couples the PMOS cascode-gate generator's node gp1, which follows VDDA, into the NMOS source gate line vbn
with 92 fF against vbn's 20 pF filter, and gn1 into vbpc, IDACP and vbp with 76, 66 and 26 fF
(read from the extracted netlist). Every sink then moves with the supply, and the DAC's static
code, with one unit of imbalance, integrates it. The row stays listed.

On the schematic the supply rejection misses 46 dB in three of the ten samples at ss_cold (43.4 dB
at worst). Before the DAC's steering switches were halved and its sink dummy removed, the worst samples read 49.9,
47.5, 45.5 and 51.4 dB at the four corners; the change removes devices from every cell, which
reorders the bench's mismatch draws, so the two sets are not the same draws
(`doc/notes/spectrum-dac-transitions.md`, `doc/notes/bias-supply-rejection.md`).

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
with a 1 ns step limit, and with `set xtrtol=7`, which undoes ngspice's cut of the truncation
tolerance to 1 for decks that hold XSPICE devices; eight tone onsets and four spectrum phases
gave the same spread under both settings (`doc/notes/transient-tolerance.md`,
`doc/notes/transient-step.md`). The `.ci/run` on a clean clone of commit 27859b6, with an empty
HOME and nothing else running, took 32 minutes on 8 cores. The hawcen spec phase took 1450 s of
wall time. With the spectrum bench at the two slow corners added, the `.ci/run` on a clean clone
of commit 1bfba2e (empty HOME, nothing else running) exited 0 in 64 minutes on 8 cores and used
302 minutes of CPU, above the 12000 s of CPU that lets a 2-core machine finish within CI's
120 minutes; its hawcen spec phase took 3730 s of wall time.

CPU of each run in that CI run (`cpu_s`):

| bench | record | CPU |
|---|---|---|
| tone, each corner | reset, 1 µs settling, one 250 kHz period: 334 periods | 184 to 226 s |
| tone_full | as tone, 0 dBFS | 170 s |
| blocker | reset, 1 µs settling, 2 µs: 206 periods | 113 s |
| spectrum | reset, 2 µs settling, 2048 samples: 2190 periods | 1184 s |
| spectrum at ss_cold and ss_hot | as spectrum | 2665 and 2663 s (CI run of commit 1bfba2e, where the tt spectrum took 2898 s) |
| model, each sample | block runs, offset search, threshold ramp, 2^16 model periods | 48 to 112 s, 2219 s over the 40 |

