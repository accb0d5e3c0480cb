# Model: loop delay on a grid, and impairments taken from the specification

## What failed

The model bench gave 61.1 to 61.9 dB at the four corners against the 64 dB limit. Two faults of the model lay under that figure. The time-domain model switched the DAC and the ELD path on a grid of T/8, so the 0.568 T delay that the retiming deck gives at tt ran as 0.625 T, while the centering had fitted the loop at 0.568 T. On the committed design with ideal impairments (a 2^14-sample run in the unit tests) that cost 1.2 dB, 73.8 dB against 72.6 dB. The bench also ran impairments that were no parameters of the corner: comparator offsets drawn at the specification's 20 mV limit, and supply ripple injected at the input through the 46 dB supply-rejection limit, although that limit is stated at the first integrator's output and so is about 29 dB too pessimistic at the input. Every corner used the same seed.

## Fix

Both paths of `model/modulator.py` now switch at the exact delay. `simulate` keeps its slices of T/8 for the continuous peaks and splits the slice that holds the edge. `simulate_sampled` takes one step of the pulse-invariant loop a period, with separate columns for the DAC and the ELD path (they carry different levels once the elements mismatch) and a jitter column that delivers the charge (old - new) dT at the edge. The unit tests check that both paths give the same codes with every impairment on, at 0.3, 0.568 and 0.97 T.

The bench now takes each mismatch sample's own figures from `model/sample_parameters.py`:

| figure | simulation |
|---|---|
| seven thresholds | ramp through the quantizer, ladder on the bench reference, IBQ from the bias cell, clock through the top-level buffer |
| seven unit weights | integrator1 with the bias cell, each cell flipped against the other six, current read at each virtual ground |
| supply coupling | integrator1 with the bias cell and a DC servo, VDDA to y1 at 500 kHz with four and then three elements high, and the signal transfer at the same frequency |

The supply carries 10 mV (amplitude) of ripple at 500 kHz. The jitter and noise draws take their seed from the sample number and the corner.

## Threshold ramp

A single ramp at 0.1 mV a period over the whole range needs about 4300 periods, and the quantizer costs about 0.17 s of CPU a period, so one sample would take 12 minutes of CPU for its thresholds alone. We run a coarse ramp at 3 mV a period, then a second ramp that starts 10 mV below the first coarse crossing, moves quickly between the crossings and walks a 6 mV window around each at 0.5 mV a period (0.2 mV until the run time of CI was cut: sample 1 at tt then read its seven thresholds within 0.25 mV of what the 0.2 mV ramp had read in a whole run of commit ec644ec on this machine, and its SNDR as 68.75 against 68.49 dB, `signoff sim signoff/hawcen.toml model --corner tt --samples 2`). Both passes take 256 periods.

At ss_cold a comparator near its threshold decides both ways for a few periods (low, high, low, high over 0.4 to 0.6 mV of the ramp), and its threshold moves by about 0.5 mV with its recent decisions. The first reader demanded a single change and failed nine of ten samples at ss_cold. Read as below, three of those ten still failed, because the windows were 4 mV wide and the fine ramp began inside the first one, so a comparator crossed outside its window. The windows are now 6 mV wide with a run of low decisions ahead of the first, and the threshold is read as the start of the region where the output changes plus one step for each low sample in it, less half a step. For a clean change that is the midpoint of the two edges around it. The bench fails when a crossing falls outside its window or an output changes over more than 1 mV past one step.

Once the offset search sets each comparator's trim, every threshold lies within a few millivolts of its ladder tap (2.6 mV at most over two tt samples), so the coarse ramp mostly finds what is already known. The bench now walks an 8 mV window around each tap first, at the same 0.5 mV a period and with the same run of low decisions ahead of the first window (144 periods). When a threshold changes outside its window, the reading is refused as before, the bench writes the reason to `nominal/missed.txt` in the sample's folder, and it runs the coarse and fine passes (264 periods). A sample at tt then took 160 s of CPU against 265 to 271 s, and read every threshold within 0.5 mV of the two-pass reading (`signoff sim signoff/hawcen.toml model --corner tt --samples 2`, before and after the change, with no fallback in either sample). The other corners were not run with this pass on its own.

## Supply coupling through the DAC

With the bias cell in place and no mismatch, VDDA reaches y1 at -26.5 dB at tt (10 mV of ripple gives 0.47 mV at y1), against 52.8 dB of rejection (worst of ten samples) from the psrr bench with ideal bias currents. The coupling changes sign exactly when the static code goes from four elements high to three, so it is the DAC full scale following VDDA, 2.15 % per volt at 500 kHz, and not an additive term. In the loop this part multiplies the DAC level and puts sidebands on the signal. The bench separates the two parts: the even part is referred to the input through the measured signal transfer and added to the input, and the odd part modulates the DAC levels. The ELD drivers run from VDDA, so the ELD levels follow the ripple in full.

## Result

The model bench with ten mismatch samples (`signoff sim signoff/hawcen.toml model --corner C --samples 10`, schematic) gave:

| corner | comparator | nominal (dB) | min (dB) | median (dB) | max (dB) | samples below 64 dB |
|---|---|---|---|---|---|---|
| tt | first sizing, 5.5 mV sigma | 68.3 | 62.2 | 65.1 | 68.2 | 3 of 10 |
| ss_cold | first sizing | 66.7 | 61.5 | 65.7 | 67.2 | 2 of 9 |
| ff_hot | first sizing | 68.5 | 63.1 | 65.5 | 68.8 | 2 of 10 |
| tt | resized for offset | 68.1 | 63.8 | 66.2 | 68.1 | 1 of 10 |
| ss_cold | resized for offset | 67.4 | 64.2 | 67.1 | 67.7 | 0 of 9 |

Sample 6 at ss_cold gave no figure in either run, because the retiming deck of the characterization read its delay two periods late (40.3 ns). The first integrator was being reworked over these runs, and the two runs with the resized comparator had its three-part input filter with the committed centering, which was fitted to the two-part one. The resized comparator no longer decides both ways near its threshold at ss_cold.

With the first comparator the sample thresholds spread by 5.3 mV sigma (pooled over the seven comparators and ten tt samples), and with the resized one by 3.3 mV. Rerunning the model on four samples of the first tt run (61.8 to 67.9 dB) with their threshold errors removed gave 68.2 to 68.7 dB, and with their DAC errors removed instead it moved by less than 0.6 dB, so the comparator offsets are what is left to fix. The DAC unit weights spread by 0.08 to 0.45 %.
