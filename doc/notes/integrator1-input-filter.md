# First integrator input filter

## What failed
The second design review found that an out-of-band input near 9 MHz sees about +6 dB of signal gain through the loop and can overload the DAC although it is within full scale.

## Cause
The loop's signal transfer peaks out of band, and the input resistors feed the virtual grounds directly.

## Fix
Each 10 kOhm input resistor is split into two 5 kOhm halves (15 squares each), and a 7.9 pF MIM capacitor sits between the two midpoints. Each midpoint sees about 2.5 kOhm, so the differential pole is at 3.9 MHz at tt (3.1 MHz at ss_cold, 4.9 MHz at ff_hot). The in-band droop is 0.02 dB at 250 kHz and 0.28 dB at 1 MHz at tt (0.42 dB at 1 MHz at ss_cold), and a 9 MHz input is 8 dB down. The whole-modulator blocker run was not repeated here.
