# DAC transitions at the slow corners

## What was reported
A run of the whole modulator on transistors at ss_cold and ss_hot was reported to read 60.5 to
61.3 dB from the transient, with a third harmonic near -62 dBc, against the specification's
64 dB. The spectrum bench ran at tt only, and the model has no distortion term, so nothing in
the project would have caught it. The project row `sndr_transistors_slow` now runs the spectrum
bench at both slow corners against 64 dB.

## What the bench reads
`signoff sim signoff/hawcen.toml spectrum` at each corner, on the netlists of commit 2efec60
(2048 samples from 2 µs after RST_N, tone at 312.5 kHz, the comparators at their searched codes):

| corner | SNDR, transient | with the front end's noise | third harmonic | CPU |
|---|---|---|---|---|
| ss_cold | 69.46 dB | 68.12 dB | -76.6 dBc | 3068 s |
| ss_hot | 65.45 dB | 64.73 dB | -77.2 dBc | 3062 s |

The reported third harmonic did not appear. At ss_hot the margin is 0.7 dB, which is within the
spread of one record (doc/notes/spectrum-measure.md). The loop's shaped noise and the front end's
noise set it there, not the DAC (below).

## Measuring the DAC's own error
In scratch copies of the tree we put a 0 V source between the seven cells and each virtual
ground, saved both currents, the virtual grounds and the selects, and ran 1024-sample records
(tone at 312.5 kHz, from 1.5 µs after RST_N). The differential charge of each clock period,
from one rising edge to the next, was fitted by least squares to the elements steered before
and after the transition, and the rest is the DAC's error. A second fit of that error against
products of the switching pattern with the virtual grounds' voltages (the number of elements
that switch times the grounds' difference at the falling edge, that difference alone, the
elements switched each way, and those times the grounds' common mode) leaves 1.3e-3 of its
6.1e-3 rms, in units of one element's charge, and takes its third harmonic from -75.0 to
-93.7 dBc at ss_cold. The largest term is the first: each transition moves the steering nodes by
the virtual grounds' difference, and the nodes' charge goes into the virtual grounds.

| run | DAC error, third harmonic | DAC error, whole band | output SNDR of the record |
|---|---|---|---|
| tt | -77.7 dBc | -75.2 dBc | 66.31 dB |
| ss_cold | -75.0 dBc | -72.9 dBc | 65.78 dB |
| ss_hot | -76.7 dBc | -73.7 dBc | 64.91 dB |
| ss_cold, trtol 1 instead of xtrtol 7 | -74.9 dBc | -72.4 dBc | 68.62 dB |
| ss_cold, trtol 1 and a 0.1 ns step limit | -78.0 dBc | -75.0 dBc | 67.98 dB |
| ss_cold, 250 kHz, every CTRIMk at 16 | -77.0 dBc | -75.2 dBc | 67.22 dB |
| ss_hot, 250 kHz, every CTRIMk at 16 | -79.0 dBc | -74.2 dBc | 67.94 dB |

The mechanism is the one of doc/notes/spectrum-dac-transitions.md. It leaves the DAC's error 7 to
9 dB under each record's total noise, so it does not set the figure. Neither trtol 1 nor a 0.1 ns step limit
moved the DAC's error (that run took 4366 s of CPU against 1614 s), and a record of the deck
without the probes at a 0.2 ns step limit read a third harmonic of -71.3 dBc at the output
against -70.5 dBc at 1 ns (the output's third harmonic at 937.5 kHz sits among the shaped noise
at the band edge), so the bench's step and tolerance do not hide it. Records at 250 kHz with
every CTRIMk at 16, the conditions of the report, read 67.22 and 67.94 dB at ss_cold and ss_hot.

## Attempts to lower it
Each is a scratch variant of the netlists of commit 2efec60, judged by the DAC's error in one
1024-sample record at ss_cold and by the psrr bench (schematic, 10 samples, worst sample) at the four corners. The
design as it stands reads 46.8, 43.4, 46.2 and 49.0 dB.

| attempt | DAC error, third harmonic | DAC error, whole band | psrr at tt, ss_cold, ss_hot, ff_hot |
|---|---|---|---|
| none (as above) | -75.0 dBc | -72.9 dBc | 46.8, 43.4, 46.2, 49.0 dB |
| retiming outputs three times stronger, for shorter edges | -75.4 dBc | -74.1 dBc | not in the psrr deck |
| every steering switch at half its width again | -80.5 dBc | -77.6 dBc | 49.6, 45.4, **41.4**, 51.9 dB |
| switches at minimum, cascodes W=4 L=0.5 and W=2 L=0.5 | -81.7 dBc | -78.0 dBc | not run |
| the same and the source dummy at W=4.5 L=0.5 | -86.5 dBc | -81.0 dBc | **43.7, 40.5, 35.7, 42.5** dB |
| cascodes at half width, source dummy at W=9 | not run | not run | 47.2, 43.8, **42.9**, 49.2 dB |
| sink half only: its cascode W=2 L=1, its switches at half width | -77.7 dBc | -74.8 dBc | 49.3, 45.3, **45.3**, 51.7 dB |
| the same with the source dummy at W=21 | not run | not run | 47.1, 43.7, 46.3, 49.4 dB |

The edges do not matter, so the charge is that of the steering nodes and not of the switches'
overlap. Every smaller node lowers the error, but each change to the source half, and even the sink's,
moves the supply rejection of sample 4 at ss_hot, which holds 46 dB by 0.2 dB today. The last
variant keeps every corner's supply rejection at or above today's, but takes only 2 dB off an
error that is not what limits the figure, at the price of a new layout, so it was not adopted.

## What would remove it
The steering nodes follow the virtual grounds because the switches are in triode. Switches run in
saturation, with their gates driven between VDDA and a bias line instead of the rails, or each
side's cascode placed between its switch and the virtual ground, keep the nodes still whatever
the virtual grounds do. Either changes the cell, its bias lines and the drawn core, and the
supply rejection has to be balanced again at every corner. That is the repair to take if the
row's margin at ss_hot is lost.
