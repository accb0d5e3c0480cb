# Out-of-band blocker at 9 MHz

## What failed
A 0 dBFS tone at 9 MHz peaked the continuous quantizer input at 140.5 % of the ladder range at tt (blocker bench, transistors, 50 ps step), against the project's 100 % row. The input filter of the time (one pole at 3.9 MHz) kept the DAC within range, so the longest full-scale run was 2 codes.

## Cause
In the CIFF loop the signal transfer from the virtual grounds to the summing node peaks out of band, and a 9 MHz tone that gets through the input filter 8 dB down still reaches the quantizer input nearly whole through the first integrator and R_ff1. The model at tt, with the loop as centered then, gives 107.5 % for the same tone (transistors read higher, partly because the continuous node also carries the comparators' kick-back).

## Attempts
We compared input filters in the model at tt (model/loop.py with the tt corner characterized from the schematic during the OTA1 headroom work, the summing resistors then committed, 1500 periods, 0 dBFS):

| input filter | droop at 1 MHz | 9 MHz attenuation | peak at 9 MHz | peak at 250 kHz |
|---|---|---|---|---|
| one pole, 7.9 pF between the midpoints (as landed) | 0.27 dB | 8.0 dB | 107.5 % | 99.2 % |
| one pole, 15.8 pF | 1.01 dB | 13.5 dB | 70.8 % | 95.1 % |
| one pole, 23.7 pF | 1.99 dB | 16.9 dB | 55.8 % | 97.4 % |
| two poles, R_in in thirds with 7.9 pF across each inner pair of nodes | 0.53 dB | 13.3 dB | 69.3 % | 95.0 % |

The two-pole filter gives the same 9 MHz attenuation as doubling the single capacitor with half the in-band droop, for the same total capacitance, so it was adopted.

## Fix
R_in is now three 10-square strips a side (3.5 kOhm each, 10.6 kOhm in all) with a 7.9 pF MIM capacitor across each inner pair of nodes. The model (model/loop.py), the integrator fit of the centering (model/characterize.py) and the designed full scale follow the three parts. The transistor figure of the blocker row comes from the blocker bench in the whole signoff run.
