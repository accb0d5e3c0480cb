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
The two plots come from the tone and spectrum runs of the CI run at commit 9af5ef0 (`python3 -m
benches.plot_tone` and `python3 -m benches.plot_tone spectrum` on their run folders). The
spectrum reads 67.3 dB with the front end's noise.

![First integrator layout](plots/integrator1_layout.png)

The layout of the first integrator, 967 by 523 µm (`make layout`). Devices stand in six rows,
and each terminal goes to a horizontal track of its net. Row 0 holds the opamp's unit tails and
load bias in one line, the line of R_in and R_ref, the input pair and the C1 bank's mirrored
halves; row 1 the DAC switches and R_g's segments. The virtual grounds and the feedback nodes
have tracks of their own below the two lowest rows, and their two rows are joined in the middle
of the input pair. Other nets shared between rows are joined at the edges. It passes Magic's and
KLayout's DRC and matches the schematic in netgen (`signoff run signoff/integrator1.toml`).

## Performance

Figures from the whole `signoff run signoff/hawcen.toml` of the CI run at commit 9af5ef0
(schematic netlists, transistors unless marked model).

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| SNDR at -3 dBFS, model with jitter, each sample's thresholds, DAC units and supply coupling, worst of 10 | 63.5 dB | 63.1 dB | 64.3 dB | 63.1 dB | ≥ 64 dB (unmet in one sample) |
| SNDR at -3 dBFS, whole modulator on transistors (spectrum) | 67.3 dB | | | | ≥ 66 dB |
| front-end noise in 1 MHz, input-referred, .noise with flicker | 48.3 to 49.6 µV | 49.8 to 51.4 µV | 56.0 to 57.3 µV | 46.2 to 47.3 µV | |
| quantizer-input peak at -3 dBFS, continuous | 85.3 % | 78.1 % | 80.4 % | 71.9 % | ≤ 100 % |
| gain error at 250 kHz | 0.29 % | 1.22 % | 0.88 % | 0.45 % | ≤ 3 % |
| power | 3.48 mW | 2.31 mW | 3.07 mW | 5.17 mW | ≤ 7.5 mW at tt |
| supply rejection at 500 kHz, worst of 10 samples | 53.8 dB | 49.4 dB | 49.7 dB | 54.1 dB | ≥ 46 dB |
| reference pin current (each) | 0.78 µA | 0.72 µA | 0.68 µA | 0.87 µA | design target ≤ 1 µA |
| 0 dBFS at 9 MHz, quantizer-input peak | 62.7 % | | | | project's ≤ 100 % |

The power does not include the DWA logic, which runs inside d_cosim and draws no supply
current in the simulation; the estimate from the hardened logic will be added with the flow.
The model's SNDR misses 64 dB in one mismatch sample, a comparator draw with uneven steps beside
mid-scale (doc/notes/model-sndr-offset-draw.md); the other samples read 66.5 to 69.2 dB. The SNDR
of the whole modulator on transistors meets its limit by 1.3 dB; it moves by 1 to 3 dB with
small changes of the loop (doc/notes/spectrum-sndr.md).

## Known limitations

- The model's SNDR falls below 64 dB in one of ten comparator mismatch draws; the offset margin
  is thin, and a per-comparator offset trim is not built.
- The supply rejection misses 46 dB at fs and ff at 85 C and 1.62 V (44.3 and 43.3 dB), where
  the DAC's PMOS source half sets it (doc/notes/bias-supply-rejection.md).
- The SNDR of the whole modulator on transistors (67.3 dB at tt) has 1.3 dB of margin, and
  it was run at tt only.
- The first integrator's virtual grounds carry 166 and 174 fF of wiring in its layout, and the
  whole modulator is still simulated with the schematic. The DAC array is drawn in
  one-dimensional lines.
- The logic has not been through the flow.
