# DAC reference compliance

## What failed
The IDACP pin sat at 0.28 V at ss_cold. The bias block sinks IDACP through an NMOS cascode, which needs more than that.

## Cause
IDACP is the gate of the diode-connected PMOS reference, so it sits one Vsg below VDDA. The regular-Vt W=24, L=8 device needed 1.34 V at ss_cold.

## Fix
The reference and unit source devices are low-Vt (W=32, L=12, same area class as before). IDACP now sits at 0.72 V (ss_cold), 0.90 V (ss_hot), 1.05 V (tt) and 1.36 V (ff_hot, against a 1.48 V ceiling). With the real bias cell, IDACP and IDACN differ from the bias cell's output into an ideal 0.9 V sink by at most 0.20 % (IDACP at ss_cold) and 0.04 % (IDACN). The bias cell was not changed.
