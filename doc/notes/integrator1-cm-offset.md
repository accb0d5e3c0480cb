# OTA1 output common-mode offset

## What failed
After the gain fix, the output common mode sat 45 to 80 mV away from VCM at some corners, and two of ten mismatch samples failed the 50 mV check of the psrr bench.

## Cause
The CMFB only corrects the difference between the PMOS load current and the NMOS currents (input pair plus CMFB). Two systematic errors ate most of its 20 uA range. Mirrors written as one wide device did not scale with width (a W=60 copy of a W=5 diode gave 8 % more current), and the mirror feeding the load bias sat at 0.7 V while the tails sit at 0.3 V.

## Fix
Every NMOS mirror copy is now a multiple of the W=5, L=1 unit (m=), and the load-bias mirror has a cascode whose gate is VCM, so its drain sits at the tail voltage. The CMFB current was doubled to 2 x 40 uA to halve the offset that mismatch leaves. Nominal offset is now under 9 mV and the mismatch spread is about 16 mV sigma. The DAC references had the same width problem (the N side came out 5 % low), and they are now two unit devices as well.
