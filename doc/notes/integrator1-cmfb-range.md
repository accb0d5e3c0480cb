# OTA1 CMFB linear range

## What failed
A scratch sweep at ss_cold forced the output difference with a servo and read both outputs. The differential gain stays above 69 dB up to 1.2 V differential, but the lower output stops near 0.81 V. At 0.6 V differential (the intended plus and minus 0.3 V per side) the outputs sit at 0.81 V and 1.11 V, so the common mode has moved up by about 0.2 V.

## Cause
Each CMFB pair compared one output with VCM and ran in weak inversion for gain, so it was linear over only about 100 mV. When one output fell further, its pair switched fully, and the sum of the VCM-side currents no longer tracked the common mode alone.

## Fix
FP and FN are now averaged by two 5 kOhm resistors into one sense gate, so the replica pair sees only the common mode and its range no longer matters. The replica has one 80 uA tail, a W=40 sense device and two W=20 VCM halves (L=2) whose drains still join the first-stage outputs through the cascodes. Degeneration was not used because it lowers the CMFB transconductance, and the output common-mode offset grows in the same ratio.

At ss_cold the same sweep now gives 0.603 V and 1.203 V at 0.6 V differential, so the common mode stays within 3 mV. The gain is 72 dB. The averaging pole and the larger sense gate cost a few degrees, and pm_cmfb is 56.6 to 58.7 degrees over the four corners. We did not reach the 60 degree target. Lower resistors raise the margin but load the outputs, which lowers the differential crossover.
