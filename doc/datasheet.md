# HAWCEN datasheet

HAWCEN is a second-order continuous-time delta-sigma modulator on SKY130 for a 1 MHz
baseband. It samples at 64 MS/s (OSR 32) with a 3-bit flash quantizer, a seven-element
current-steering NRZ DAC with data-weighted averaging, and an opamp-RC loop filter whose
feedforward and excess-loop-delay resistors come from design centering. This revision is a
first cut on transistors at the schematic level, with estimated junction areas and wire loads.
Nothing is laid out yet.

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
| RST_N | input | low resets both integrators and holds the DWA pointer |
| TRIM[5:0] | input | capacitor-bank code, static, from the trim table |
| THERM[6:0], SUM[2:0] | output | comparator code and its count, registered on the falling edge |

## Operation

The input is summed with the DAC current at the first integrator's virtual grounds through
R_in, which is split into two halves with a 7.9 pF capacitor between the midpoints (a 3.9 MHz
pole at typical that takes 8 dB off a 9 MHz input). The first integrator (OTA1: telescopic
first stage, Miller output stage, replica CMFB sensing the feedback side) drives the second
(OTA2: folded cascode) and, crossed, the passive summing node. R_g from the second integrator
back to the first places the NTF zeros in band. The ELD path is seven resistors a side driven
rail to rail from VDDA. The comparators decide on the rising clock edge, the logic (in d_cosim)
counts the code and rotates the DAC elements, and negative-edge flip-flops made of kit
transistors retime the selects, so the DAC and the ELD path switch half a period after the
decision.

The loop's NTF has optimised zeros and an out-of-band gain of 1.85, chosen by the centering as
the lowest J + 3Q among the NTFs whose continuous quantizer input stays under 90 % of the ladder
and whose integrators stay within 0.6 V differential at -3 dBFS at every corner (model).

## Trim

The trim code sets both capacitor banks in the same ratio (1.3 % steps, 1.82:1 range). The
generated table (netlist/trim_table.csv, from `make centering`) is:

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| code | 27 | 8 | 3 | 57 |

## Plots

![Tone run at typical](plots/tone_tt.png)

The tone run at typical: the input, the continuous quantizer input and the output code over
one period of a -3 dBFS, 250 kHz tone, from reset (bench tone, tt, schematic).

DATASHEET_RESULTS
