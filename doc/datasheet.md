# HAWCEN datasheet

HAWCEN is a second-order continuous-time delta-sigma modulator on SKY130 for a 1 MHz
baseband. It samples at 64 MS/s (OSR 32) with a 3-bit flash quantizer, a seven-element
current-steering NRZ DAC with data-weighted averaging, and an opamp-RC loop filter whose
feedforward and excess-loop-delay resistors come from design centering. This revision is on
transistors at the schematic level, with estimated junction areas and wire loads, and the first
integrator has a first-cut layout that passes DRC and LVS (its extracted netlist is judged on its
own, the whole modulator still runs its schematic).

Every figure below names the run that made it. "tone", "spectrum", "loop1" and so on are
benches of `signoff/hawcen.toml`, run by `signoff run` or `signoff sim` on the schematic
netlists; "model" figures come from the Python model with block parameters simulated at the
same corner; "centering" figures come from `make centering` (build/centering/report.txt).

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V; VDDD follows VDDA; one ground |
| INP, INN | input | 0.9 V common mode, ±0.5 V differential peak is 0 dBFS |
| VREFP, VREFN | input | reference, 1.025 V and 0.775 V; the ladder spans their difference and the DAC full scale is (VREFP − VREFN)/R_ref |
| CLK | input | 64 MHz, 50 % duty; comparators decide on the rising edge |
| RST_N | input | low resets both integrators and holds the DWA pointer; hold it low for at least 15 µs after the supply ramp, because it also bypasses the DAC gate filters for start-up |
| TRIM[5:0] | input | capacitor-bank code, static, from the trim table |
| THERM[6:0], SUM[2:0] | output | comparator code and its count, registered on the falling edge |

## Operation

The input is summed with the DAC current at the first integrator's virtual grounds through
R_in, which is split into three 3.5 kΩ parts with a 7.9 pF capacitor across each inner pair of
nodes. The two poles take 13 dB off a 9 MHz input and 0.5 dB off the band edge at typical. The first integrator (OTA1: telescopic
first stage, Miller output stage, replica CMFB sensing the feedback side) drives the second
(OTA2: folded cascode) and, crossed, the passive summing node. R_g from the second integrator's
outputs back to the first virtual grounds places the NTF zeros in band; it is drawn in the first
integrator, so the long route between the two carries y2. The ELD path is seven resistors a side driven
rail to rail from VDDA. The comparators decide on the rising clock edge, the logic (in d_cosim)
counts the code and rotates the DAC elements, and negative-edge flip-flops made of kit
transistors retime the selects, so the DAC and the ELD path switch half a period after the
decision. Each flip-flop has matched paths for D and its complement and ends in cross-coupled
NOR gates, so both switches of a DAC cell conduct through every transition, in either
direction. The DAC full scale is set by R_ref, eight of R_in's units drawn in one line with
R_in in the first integrator, so the signal gain R_ref/R_in holds over the resistor corners.

The loop's NTF has optimised zeros and an out-of-band gain of 1.85, chosen by the centering as
the lowest J + 3Q among the NTFs whose continuous quantizer input stays under 90 % of the ladder
and whose integrators stay within 0.6 V differential at -3 dBFS at every corner (model).

## Trim

The trim code sets both capacitor banks in the same ratio (1.3 % steps, 1.82:1 range). The
generated table (netlist/trim_table.csv, from `make centering`) is:

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| code | 27 | 7 | 2 | 59 |

## Plots

![Tone run at typical](plots/tone_tt.png)

The tone run at typical: the input, the continuous quantizer input and the output code over
one period of a -3 dBFS, 250 kHz tone, from reset (bench tone, tt, schematic).

![Output spectrum at typical](plots/spectrum_tt.png)

The output spectrum of the spectrum run at typical: 1024 samples of the output code, Hann
window, -3 dBFS at 312.5 kHz (bench spectrum, tt, schematic). The dashed line is the band edge.
The tone plot comes from the tone run of the CI run at commit 8265d06 (`python3 -m
benches.plot_tone` on its run folder). The spectrum plot comes from a spectrum run of the
present design with KLU and a 1 ns step limit (`signoff sim signoff/hawcen.toml spectrum
--corner tt` at commit faf7fa5, then `python3 -m benches.plot_tone spectrum` on its run
folder). It reads 51.8 dB, and the second harmonic at 625 kHz, -52 dBc, is what sets that
figure (see below).

![First integrator layout](plots/integrator1_layout.png)

The first-cut layout of the first integrator, 775 by 478 µm (`make layout`). Devices stand in
six rows, and each terminal goes to a horizontal track of its net. The virtual grounds and the
feedback nodes have tracks of their own below the two lowest rows, and their two rows are joined
in the middle of the input pair. Other nets shared between rows are joined at the edges. It
passes Magic's and KLayout's DRC and matches the schematic in netgen (`signoff run
signoff/integrator1.toml`).

## Performance

Figures from the whole `signoff run signoff/hawcen.toml` of the CI run at commit 8265d06
(schematic netlists, transistors unless marked model).

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| SNDR at -3 dBFS, model with jitter, each sample's thresholds, DAC units and supply coupling, worst of 10 | 66.0 dB | 65.5 dB | 65.7 dB | 66.1 dB | ≥ 64 dB |
| SNDR at -3 dBFS, whole modulator on transistors (spectrum) | 51.8 dB | | | | ≥ 66 dB (unmet) |
| front-end noise in 1 MHz, input-referred, .noise with flicker | 49.4 to 50.3 µV | 51.4 to 52.7 µV | 57.4 to 58.4 µV | 46.8 to 47.6 µV | |
| quantizer-input peak at -3 dBFS, continuous | 81.0 % | 73.5 % | 72.5 % | 89.8 % | ≤ 100 % |
| gain error at 250 kHz | 0.21 % | 2.44 % | 3.05 % | 2.19 % | ≤ 3 % (unmet at ss_hot) |
| power | 3.34 mW | 2.22 mW | 2.95 mW | 4.96 mW | ≤ 7.5 mW at tt |
| supply rejection at 500 kHz, worst of 10 samples | 50.1 dB | 45.6 dB | 45.3 dB | 52.0 dB (9 samples) | ≥ 46 dB (unmet) |
| reference pin current (each) | 0.78 µA | 0.72 µA | 0.68 µA | 0.87 µA | design target ≤ 1 µA |
| 0 dBFS at 9 MHz, quantizer-input peak | 78.8 % | | | | project's ≤ 100 % |

The power does not include the DWA logic, which runs inside d_cosim and draws no supply
current in the simulation; the estimate from the hardened logic will be added with the flow.
The SNDR of the whole modulator on transistors misses its limit by 14 dB, through a second
harmonic at -52 dBc that the model, with no wire loads and no direction-dependent DAC error,
does not show (doc/notes/spectrum-sndr.md).

## Known limitations

- The supply rejection misses 46 dB in two of ten mismatch samples at ss_hot and one at
  ss_cold, and further at the hot 1.62 V crossings (doc/records/crossings.md).
- The gain error at ss_hot is 3.05 %, because R_in and R_ref do not track in their end
  resistance at the high resistor corner.
- The SNDR of the whole modulator on transistors is 51.8 dB at tt against 66 dB. A second
  harmonic at -52 dBc sets it; it comes with the estimated wire loads of the top level, and the
  retiming flip-flop, whose Q lags QB, is the next step: a trial with matched outputs read
  65.6 dB but moved the gain by up to 7.5 % (doc/notes/spectrum-sndr.md).
- The first integrator's layout is a first cut: its virtual grounds carry 164 and 167 fF of
  wiring, and the whole modulator is still simulated with the schematic.
- The logic has not been through the flow.
