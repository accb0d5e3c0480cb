# Spectrum: the transistors' loss against the model

## What failed
Once the SNDR counted every in-band bin (doc/notes/spectrum-measure.md), the spectrum bench read 65.69 dB from the transient and 65.12 dB with the front end's noise at tt, against the row's 66 dB. The model at tt without mismatch reads 67.49 dB over its long record.

## Comparing like for like
One 1024-sample record holds 12 counted bins, so its figure spreads by several dB with the tone's phase. Every comparison below is over several records: the spectrum deck at tt (1024 samples from 2.2 us, tone at bin 5) with the tone started at 0, 40, 80 and 120 degrees, run by hand in scratch folders with xtrtol 7 (doc/notes/transient-tolerance.md), and read by a scratch script that averages the power spectra of the records and applies the bench's measure to the average. The model runs through its own functions (model/modulator.py) with the block parameters of the tt characterization and the same record.

| run | records | SNDR of the averaged spectrum | bins 7 to 13, each |
|---|---|---|---|
| model, no impairments | 16 phases | 70.5 dB (mean of the records) | -82 to -98 dBc |
| design at commit 251f817 | 8 (4 at each tolerance) | 64.95 dB | -76 to -82 dBc |
| the same with an ideal DAC cell (current sources steered by tanh of the select lines, 4.444 uA) | 2 | 70.58 dB | -83 to -97 dBc |
| gate-filter bypass held for 64 periods after reset (doc/notes/spectrum-settling.md) | 4 | 65.97 dB | -76 to -84 dBc |

The transistors lose about 5 dB to a floor near -78 dBc a bin that is flat across the band, so the error is not shaped by the loop and enters where the DAC does. The ideal cell removes it.

A scratch testbench of the first integrator's DAC alone (the bias cell, the seven cells, retiming flip-flops, ELD drivers, the select sequence of a transistor record rebuilt from its output codes through the DWA) measured the charge of each period into its virtual grounds. With the virtual grounds held at 0.9 V, the charge follows the code within 2.7e-5 of full scale rms and the DAC's differential gain stays within 2e-5 over 18 us. With the virtual grounds driven by the common mode of the same transistor record only, the residual was 9.6e-5. With their difference applied as well, the residual rose to 1.3e-3 of full scale, and the DAC's own charge read 68.06 dB on the bench's measure where the record's codes read 66.53 dB: the loop puts into its codes what the DAC adds to the charge.

## Cause
A cell's steering node (sp2 on the source side, sn2 on the sink side) sits a switch's drop away from the virtual ground it feeds. At every transition it moves by the difference between the two virtual grounds, which in this loop is 10 mV rms at the switching instant, and the charge that this takes from the node's capacitance goes into the virtual ground as an error. The dummies double it, because each dummy node moves the other way on the other side. The error is the product of that difference and the transitions, neither of which is shaped, so it lands in band as a floor.

## Attempts
Each attempt is four records as above, on the netlists of commit 251f817 with one change each, the centering not fitted again.

| attempt | SNDR of the averaged spectrum | bins 7 to 13, each | supply rejection at ss_hot |
|---|---|---|---|
| 1. dummies removed | 65.84 dB | -80 to -86 dBc | not run |
| 2. first opamp's Miller capacitors halved, which should halve the virtual-ground difference | 65.12 dB | -77 to -87 dBc | not run |
| 3. dummies kept, every steering switch at half width | 65.61 dB | -80 to -86 dBc | not run |
| 4. dummies removed and every steering switch at half width | 68.78 dB | -80 to -93 dBc | 38.8 to 44.6 dB over 10 samples (`signoff sim ... psrr --corner ss_hot` with the bypass change and the centering fitted again) |

Attempt 4 brings the floor down to within 2 dB of the ideal cell, but the source dummy is what keeps the supply ripple that the source cascode's drain junction couples into the steering node the same on both virtual grounds. Without it the supply rejection at ss_hot falls well below 46 dB. Attempt 2 did not help, so the error does not simply follow the first opamp's bandwidth; which part of the virtual grounds' motion sets it was not traced further.

## Fix
The sink's steering node sees no supply through a junction, so its dummy goes. The source keeps its dummy, and every steering switch, the dummy's included, is at half its width. With the gate-filter bypass of doc/notes/spectrum-settling.md and the centering fitted again (codes 27, 7, 2 and 58):

| run | SNDR, transient | with the front end's noise | supply rejection at ss_hot, 10 samples |
|---|---|---|---|
| attempt 4 with the bypass and its own centering, spectrum bench (2048 samples) | 69.14 dB | 67.95 dB | 38.8 to 44.6 dB |
| the fix, spectrum bench (2048 samples; `signoff sim signoff/hawcen.toml spectrum --corner tt` in a scratch copy of the working tree, and the same figures in the CI run of commit 27859b6) | 68.81 dB | 67.69 dB | 46.2 to 59.6 dB |
| the fix, three more records of 1024 samples at 40, 80 and 120 degrees, averaged | 65.80 dB | | |

The three extra records read 69.10, 64.05 and 65.64 dB one by one; their averaged floor in bins 7 to 11 is -84 to -95 dBc, near the ideal cell's, while bins 12 to 16 (-71 to -83 dBc) carry more of the shaped quantization noise than the model's. The row's figure of one record therefore stands about 1.7 dB over the limit, which is within the spread of a record, so the margin is thin.

The supply rejection over the four corners with this fix reads 46.8, 43.4, 46.2 and 49.0 dB at tt, ss_cold, ss_hot and ff_hot, worst of 10 samples each (CI run of commit 27859b6). Before it the worst were 49.9, 47.5, 45.5 and 51.4 dB. Removing devices from every cell reorders the bench's mismatch draws, so the samples before and after are not the same draws, and how much of the loss at ss_cold is the design's was not separated. The row stays listed.
