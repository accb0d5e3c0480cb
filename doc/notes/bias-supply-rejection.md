# Supply rejection through the bias cell

## What failed
The psrr bench fed the first integrator from ideal bias currents and an ideal VCM. Fed as on the chip (bias cell from the 50 Ohm references, VCM from the quantizer ladder, y1 loaded by the second integrator's R_2 and the summing network, the corner's trim code), the first integrator's rejection at 500 kHz fell to 26.5 dB at tt without mismatch, against the specification's 46 dB.

## Cause
The upper DAC reference loop was Miller compensated from X to its amplifier output GA. At 500 kHz the 3 pF Miller capacitor holds GA to X, which sits at VREFP, so the gates of xmpx and xmpo could not follow VDDA. The amplifier would have to push about 9 uA per volt of ripple through that capacitor with a 2.5 uA tail, so X moved by 0.34 V per volt of VDDA, and IDACP and IDACN carried the ripple (0.18 V/V on IDACP). The 16 kHz gate filters in the first integrator take only about 30 dB off that.

The fixed-gm core added a smaller part. Its 4x device xmn2 had VBP on its drain, which moves with VDDA, so the core current followed the supply by about 7 %/V and IB1 carried 7.5 mV/V (ss_cold).

## Fix
- xcma now runs from GA to VDDA, so at high frequency the PMOS gates follow the supply. With this change alone IDACP carried 1.6 mV/V instead of 0.18 V/V at tt. The lower loop keeps its Miller capacitor from Y, which holds the X/Y common mode at low impedance, so the ringing described in bias-reference-ringing.md does not return. The reference bench gives 65.8 to 69.5 degrees at the four locked corners (the lower loop sets it, the upper loop has 85 to 88 degrees and crosses over once, near 3 to 5 MHz).
- xmn1 and xmn2 have low-Vt cascodes (xmn1c, xmn2c) on VBNC. IB1 ripple fell from 7.5 to 2.7 mV/V at ss_cold, and the core devices keep 0.16 V of vds. With both drains now at the same voltage the core current rose by 3 to 6 %, so xrs went from 8.4 to 8.52 um, which brings it back within 0.7 % of its old value at tt.

## What remains
The psrr bench (10 samples, schematic, the first opamp as it now stands) still misses the specification's 46 dB by a few tenths of a dB in one sample at ss_cold and ss_hot.

| corner | worst of 10 |
|---|---|
| tt | 50.5 dB |
| ss_cold | 45.9 dB |
| ss_hot | 45.7 dB |
| ff_hot | 52.3 dB over 9 samples, sample 6 gave no figure |
| ff, 85 C, 1.62 V | 41.9 dB over 9 samples, sample 6 gave no figure |

Splitting each response into the part that flips with the DAC code and the part that does not (4 high and 3 low against 3 high and 4 low) shows where the rest comes from. Without mismatch the DAC part is 50.7 dB at ss_hot and 45.2 dB at ff, 85 C, 1.62 V, and it is almost all the PMOS source half. The cascode xmpc has an intrinsic gain near 50, so its source sp1 moves by 18 mV per volt of VDDA against the supply, and that charges the capacitance at sp1 (mostly the cascode's own gate capacitance). A probe in a scratch copy of the cell read 30 nA/V in the cascode and 7 nA/V in the unit device. A longer cascode (W=32, L=4) made it worse (44.6 dB at ss_hot), and so did a shorter one (W=8, L=1, 49.4 dB). A longer unit device (W=43, L=16) changed nothing, nor did ideal gate lines (within 1.3 dB), nor quiet select lines. With mismatch the code-independent part adds to it. In an earlier draw (before the cascodes in the core) ss_cold sample 2 read 43.9 dB, and with every bias pin and VCM held ideal it still read only 46.9 dB, so there the opamp's own supply path sets the floor.

Sample 6 fails the bench's servo check at ff_hot and at ff, 85 C, 1.62 V, where the output common mode sits 50.2 and 53.0 mV from VCM. The same sample is 47 to 53 mV off at every corner, and the samples spread with a sigma of about 24 mV, so this is the opamp's common-mode offset with mismatch and not a supply effect.
