# First integrator reset state

## What failed
At power-up with RST high, the lone integrator at ss_cold settled with both outputs at 0.22 V and the virtual grounds at 0.28 V, and it stayed there until RST fell. The whole modulator showed the same state (output common mode at 0.12 V during reset).

## Cause
The reset switches tie each virtual ground to its output. Once the outputs are low, the virtual grounds are low, the input pair is off, and the first-stage loads pull both first-stage outputs high, which turns the output devices off. The CMFB can sink only its own 20 uA per side against the 80 uA of each load, so it cannot pull the first stage back. This state is stable.

## Fix
A standby pair of regular-Vt NMOS devices with their gates on VCM shares the input pair's tail. In normal operation the low-Vt input pair takes all but 1 to 2 % of the tail current. When the virtual grounds sag, the standby pair takes the tail current and keeps the first-stage currents normal, so the CMFB brings the outputs and, through the reset switches, the virtual grounds back to VCM. Tying the virtual grounds to VCM through switches was rejected because VCM has 60 kOhm of source impedance, and the CMFB offset would drive microamps into it.

A scratch transient (VDDA ramped in 100 ns, RST high until 1.1 us) now shows VG and OP/ON within 4 mV of 0.9 V before RST falls at tt, ss_cold, ss_hot and ff_hot, and also with the input left open.
