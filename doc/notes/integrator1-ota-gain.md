# OTA1 gain at ff_hot

## What failed
The first OTA1 used low-Vt PMOS devices for the first-stage loads and cascodes. At ff_hot the loop1 bench found the differential loop gain below 0 dB at 100 kHz, and the open-loop gain read inside the integrator was 50 dB.

## Cause
The first-stage output sits one output-device Vsg below VDDA. At ff_hot that Vsg is below 0.5 V, so the load and its cascode share less than 0.5 V. The low-Vt PMOS loads sat at the edge of saturation and their output resistance was only 14 kOhm, which set the first-stage gain.

## Fix
The loads are now regular-Vt PMOS (W=228, L=1), 0.3 V across them from a resistor in the cascode-gate generator, and the cascodes stay low-Vt but wide so they work in weak inversion. The output device is a narrower low-Vt PMOS (W=20, L=0.35), which raises its Vsg at ff_hot and still leaves the first stage 0.28 V of margin at ss_cold. The open-loop gain is now 70 to 76 dB over the four corners.
