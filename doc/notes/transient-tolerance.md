# Whole-modulator transients: truncation tolerance

## What was seen
The logic's bridges and d_cosim are XSPICE devices, and with any of them in a deck ngspice cuts the truncation tolerance from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every whole-modulator log). `set xtrtol=7` in `.spiceinit` keeps it at 7. The loop's trajectory is chaotic, so the two settings part within a few periods after reset and one run of each cannot tell accuracy from a new trajectory. We compared the spread of each figure over several onsets instead.

## What was run
The tone and spectrum decks of benches/tone.py and benches/spectrum.py at tt, written by benches/modulator.py at commit 251f817 and run by hand in scratch folders, one ngspice thread each, six to eight runs at a time on the 8-core machine (so the CPU counts are those of a loaded machine). The tone runs moved the onset of the 250 kHz tone earlier by 0 to 7 steps of 3.3 ns. The spectrum runs gave the tone a starting phase of 0, 40, 80 or 120 degrees. The first tone and spectrum runs under the committed setting reproduce the CI figures of commit 251f817 exactly (0.924 % and 83.81 % for the tone).

| figure | trtol 1 (as committed) | xtrtol 7 |
|---|---|---|
| tone gain error, 8 onsets | 0.862 to 0.924 % | 0.887 to 0.902 % |
| tone quantizer peak, 8 onsets | 63.8 to 86.1 % | 77.8 to 88.3 % |
| longest full-scale run, 8 onsets | 0 | 0, once 1 |
| tone run, CPU | 345 to 418 s | 209 to 310 s |
| spectrum SNDR from the transient, 4 phases | 65.69, 65.63, 63.73, 63.48 dB | 64.24, 68.16, 63.77, 67.08 dB |
| spectrum run, CPU | 1182 to 1426 s | 684 to 867 s |

The spectrum's figures come from the new measure (doc/notes/spectrum-measure.md). Their spread, about 4 dB over four phases under either setting, is the spread of a 1024-sample record; the model over the same record gives 66.3 to 73.6 dB over sixteen phases without impairments. The harmonics stay below -72 dBc in every record under either setting.

## Decision
The spreads agree and xtrtol 7 costs about 0.6 of the CPU, so every deck that benches/modulator.py runs now has `set xtrtol=7` in its `.spiceinit`. It only acts on decks that hold XSPICE devices, the whole-modulator transients. The characterization decks of the centering keep their own settings.
