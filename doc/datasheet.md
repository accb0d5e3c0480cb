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
(OTA2: folded cascode) and, crossed, the passive summing node. R_g from the second integrator
back to the first places the NTF zeros in band. The ELD path is seven resistors a side driven
rail to rail from VDDA. The comparators decide on the rising clock edge, the logic (in d_cosim)
counts the code and rotates the DAC elements, and negative-edge flip-flops made of kit
transistors retime the selects, so the DAC and the ELD path switch half a period after the
decision.

The loop's NTF has optimised zeros and an out-of-band gain of 1.90, chosen by the centering as
the lowest J + 3Q among the NTFs whose continuous quantizer input stays under 90 % of the ladder
and whose integrators stay within 0.6 V differential at -3 dBFS at every corner (model).

## Trim

The trim code sets both capacitor banks in the same ratio (1.3 % steps, 1.82:1 range). The
generated table (netlist/trim_table.csv, from `make centering`) is:

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| code | 25 | 6 | 2 | 55 |

## Plots

![Tone run at typical](plots/tone_tt.png)

The tone run at typical: the input, the continuous quantizer input and the output code over
one period of a -3 dBFS, 250 kHz tone, from reset (bench tone, tt, schematic).

![Output spectrum at typical](plots/spectrum_tt.png)

The output spectrum of the spectrum run at typical: 1024 samples of the output code, Hann
window, -3 dBFS at 312.5 kHz (bench spectrum, tt, schematic). The dashed line is the band edge.
The tone and spectrum plots come from the design at commit 4ed4d7d, before the changes of the
third design review, and were not made again.

![First integrator layout](plots/integrator1_layout.png)

The first-cut layout of the first integrator, 893 by 482 µm (`make layout`). Devices stand in
six rows, each terminal rises to a horizontal track of its net, and nets shared between rows are
joined at the edges. It passes Magic's and KLayout's DRC and matches the schematic in netgen
(`signoff run signoff/integrator1.toml`).

## Performance

Figures from `signoff run signoff/hawcen.toml` at commit 4ed4d7d (schematic netlists).

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| SNDR at -3 dBFS, transistors with the .noise estimate | 70.4 dB | | | | ≥ 66 dB |
| SNDR at -3 dBFS, model with jitter, 20 mV σ offsets, DAC mismatch, noise | 61.6 dB | 61.9 dB | 61.7 dB | 61.1 dB | ≥ 64 dB (unmet) |
| front-end noise in 1 MHz, input-referred, .noise with flicker | 47.2 µV | 49.1 µV | 54.0 µV | 44.7 µV | |
| quantizer-input peak at -3 dBFS, continuous | 78.1 % | 70.1 % | 69.5 % | 74.8 % | ≤ 100 % |
| gain error at 250 kHz | 0.19 % | 2.23 % | 2.85 % | 2.11 % | ≤ 3 % |
| power | 3.26 mW | 2.11 mW | 2.81 mW | 4.91 mW | ≤ 7.5 mW at tt |
| supply rejection at 500 kHz, worst of 10 samples | 52.8 dB | 51.9 dB | 48.9 dB | 50.3 dB | ≥ 46 dB |
| reference pin current (each) | 0.78 µA | 0.72 µA | 0.68 µA | 0.87 µA | design target ≤ 1 µA |

The power does not include the DWA logic, which runs inside d_cosim and draws no supply
current in the simulation; the estimate from the hardened logic will be added with the flow.

## Known limitations

- The model's SNDR misses 64 dB with comparator offsets at the specification's 20 mV σ; with
  the comparators' own 5.5 mV σ it spreads from 61.3 to 68.5 dB over 20 draws
  (doc/records/offset_seeds.md).
- A 0 dBFS input at 9 MHz overloads the quantizer input (140 %), although the input filter
  keeps the DAC in range.
- The first integrator is not laid out, and the logic has not been through the flow.

