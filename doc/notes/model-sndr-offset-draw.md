# Model SNDR: one comparator draw at ss_cold

## What failed
After R_ref moved into the first integrator, the first opamp got its unit tails and the DAC its stiffer gate lines, the model bench read 63.1 dB in sample 5 at ss_cold, against the 64 dB of the sndr row (`signoff sim signoff/hawcen.toml model --corner ss_cold --samples 10`, on a scratch clone of the design as it now stands). The other nine samples read 66.5 to 68.9 dB. The whole signoff run at commit 9af5ef0 gave the same figures at ss_cold, and sample 5 read 63.5 dB at tt, 64.3 dB at ss_hot and 63.1 dB at ff_hot, while the other 36 samples read 66.5 to 69.2 dB. Sample 5 is one mismatch draw at every corner. In the whole run at commit 8265d06 the worst sample of the 40 read 65.4 dB, also ss_cold sample 5.

## Cause
The sample's own threshold ramp puts its seven thresholds at:

| comparator | d0 | d1 | d2 | d3 | d4 | d5 | d6 |
|---|---|---|---|---|---|---|---|
| threshold (mV) | -192.9 | -124.4 | -68.4 | 6.6 | 71.1 | 125.6 | 185.6 |
| ideal (mV) | -187.5 | -125.0 | -62.5 | 0.0 | 62.5 | 125.0 | 187.5 |

The three thresholds beside mid-scale are 5.9, 6.6 and 8.6 mV off, so the steps there are 75.0, 64.5 and 54.5 mV wide against 62.5 mV. The quantizer is then bent near mid-scale, where a -3 dBFS tone spends most of its time, and its third harmonic falls near the band edge, where the NTF is weakest. This is the case that the third review found (doc/design_review.rst, case 2). Sample 6 has a larger single error (11.1 mV) but spread over outer steps, and reads 66.5 dB.

Sample 5 is most likely not the draw that read 65.4 dB before. An added device changes the order of the mismatch draws (bias-supply-rejection.md), and the threshold deck now holds R_ref's eight units in a subcircuit of their own and the bias cell without them. The comparators themselves did not change, and their threshold sigma stays 3.2 to 4.2 mV at ss_cold over these ten samples.

## Fix

Each comparator now has a five-bit offset trim (comparator-offset-trim.md), and the IP has the pins for a search at zero input (CAL and CTRIM, offset-search-in-logic.md). The model bench runs that search for every sample, and the sample's thresholds come from its ramp at the codes found. At ss_cold the ten samples read 67.15 to 68.86 dB, against 63.1 to 68.9 dB before. The thresholds after the search spread by 1.55 and 2.08 mV sigma at d0 and d6 and by 0.24 to 0.75 mV at d1 to d5, and the largest error of any threshold in a sample is 2.6 to 3.6 mV (`signoff sim signoff/hawcen.toml model --corner ss_cold` on the working tree before commit). At every corner the ten samples read: tt 67.17 to 69.16 dB (a `.ci/run` of commit ca4c6c5, stopped at its 34th minute), ss_cold 67.15 to 68.86, ss_hot 67.28 to 68.07 and ff_hot 67.07 to 68.90 dB (`signoff sim`, with ff_hot samples 9 and 10 run again alone after a fault in the bench's printing). The trim's devices change the order of the mismatch draws again, so sample 5 is not the draw above.
