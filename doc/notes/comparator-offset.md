# Comparator: offset set by a unity-gain preamp

## What failed

The model's SNDR row needs comparator offsets of about 2 to 2.5 mV sigma, at the outer thresholds and at mid-scale (model-sample-parameters.md traces the missing SNDR to the thresholds). The comparator had 5.48 mV (offset bench, tt, 30 samples).

## Cause

We split the offset by putting a small source in series with the gate of each transistor, and a small series resistance with each poly resistor, in a scratch copy without mismatch. The threshold shift per volt (or per ohm), times the kit's mismatch sigma of that device, is its share. The sum agreed with the bench (5.59 against 5.48 mV).

| group | outer threshold (mV) | mid-scale (mV) |
|---|---|---|
| signal pair, LVT w=8 l=1 | 2.73 | 2.73 |
| reference pair, LVT w=8 l=1 | 2.72 | 2.72 |
| latch input pair | 2.71 | 2.63 |
| rest of the latch (mostly xmn, xmp) | 2.09 | 2.03 |
| tails (m=5 copies sharing one draw) | 1.42 | 0.00 |
| loads, 22 kohm | 1.33 | 1.28 |
| degeneration, 13.2 kohm | 0.93 | 0.86 |
| SR latch and inverters | 0.29 | 0.29 |
| total | 5.59 | 5.33 |

A gate step on the latch input device moved the threshold by the same amount as one on the input pair, so the preamp gain was about 1. With 13.2 kohm of degeneration the pairs stayed linear far beyond the 300 mV they need, and the latch added its whole offset. The tails matter only at the outer thresholds, where their ratio sets the gain of one pair against the other.

## Fix

| device | before | after | why |
|---|---|---|---|
| xma1, xma2 (signal pair) | LVT w=8 l=1 | LVT w=10 l=1, two fingers | as large as the input capacitance allows |
| xmb1, xmb2 (reference pair) | LVT w=8 l=1 | LVT w=20 l=2, two fingers | same w/l, four times the area |
| xra*, xrb* (degeneration) | 1p41, 13.2 kohm | 2p85, 6.65 kohm | gain about 1.8, wider poly |
| xrlp, xrln (loads) | 22 kohm | 28 kohm | gain |
| xmtaila, xmtailb | w=8 l=1 m=5 | w=20 l=4, one device | own draw over 80 um2, lower gm/I |
| xmbias | w=8 l=1 m=2 | w=8 l=4 | ratio 2.5 kept |

The reference pair's gain tracks the signal pair's because w/l is the same. Without mismatch the outer threshold sits 0.51, 1.78, -0.22 and -0.12 mV off at tt, ss_cold, ss_hot and ff_hot (0.42, 0.32, 0.22 and 0.46 mV before). This error comes from the gain of one pair against the other and is the same in every comparator, so it acts mostly as a small quantizer gain error.

The shares after the change, at the outer threshold: signal pair 2.44, reference pair 1.23, latch input pair 1.47, rest of the latch 0.72, loads 0.82, tails 0.40, degeneration 0.38 mV, 3.34 mV in all.

| figure (schematic) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| offset sigma, outer threshold, 30 samples (mV) | 3.62 | 3.64 | 3.71 | 3.82 |
| worst sample (mV) | 7.50 | 8.47 | 6.76 | 7.50 |
| offset sigma, mid-scale, 30 samples (mV) | 3.62 (worst 7.01) | | | |
| delay at 10 mV (ns) | | 1.135 | 1.128 | |
| preamp -3 dB frequency (MHz) | 160 | 132 | 121 | 198 |
| preamp group delay (ns) | 1.14 | 1.31 | 1.44 | 0.98 |

Before the change the preamp reached 244, 205, 191 and 298 MHz with 0.78, 0.88, 0.96 and 0.69 ns of group delay, so the loop sees about 0.35 to 0.5 ns more delay in the comparators.

The signal input now loads the summing node with 25.1 fF at balance (AC run of the input current, clock low, tt), 29.8 fF at -200 mV and 22.1 fF at +200 mV. The seven comparators sum to 176 fF at zero input, 156 to 208 fF at ±200 mV and 144 to 240 fF at ±300 mV. Before, it was 16.5 fF at balance and 115 fF for seven. With the reference at the outer threshold, the small-signal gain at ±300 mV is still 1.27 to 1.32 (tt) and 0.82 to 1.43 (ss_cold), against 1.86 and 2.02 at the threshold, so the pair is not fully steered inside the range.

The larger reference pair kicks the taps harder. In a quantizer check at tt (ramp of ±250 mV, a deck with an ideal 10 uA bias that has since been removed; the model bench's threshold ramp now runs on the bias cell) the outer reference difference moved by 2.95 mV peak to peak right after the edges (0.82 mV before), but at the decision instants it stayed within 0.034 mV over the whole ramp (0.004 mV before), so the kick settles within a period. The same run gave 455 uA for the quantizer (444 uA before), all seven thresholds 0.56 mV off their ideal values as before (the ramp moves 3.1 mV a period), and no bubbles. The differential kick on the summing node at decision grew from 5.5 to 10.0 mV.

## Why sizing stops near 3.5 mV

The input capacitance is mostly the signal device's gate-source capacitance left over by source degeneration, Cgs/(1 + gm Rs) with some body effect. The degeneration that cuts it also cuts the gain, and the latch share grows with it. For 25 fF per input, the best balance we found is the sizing above, and more input area at the same degeneration costs about 1.8 fF per um2 (w=8, 12 and 16 at 13.2 kohm gave 16.5, 23.9 and 31.2 fF). At that budget the signal pair alone is 2.4 mV, so 2 to 2.5 mV in all needs a per-comparator trim. Scaling the split above, sizing alone would need about four times the input capacitance.

Pairing the inputs as (VIP, VRP) and (VRN, VIN), so that each pair is balanced at its own threshold, raised the gain to 3.8 without degeneration and removed the tail share, but with four equal devices the inputs alone gave 3.9 mV at 8 um2 and 30 fF, so we kept the signal and reference pairs.

## Other failures on the way

- Latch pfets of w=2 l=0.3 left OUT at 1.2 V in the offset bench at ss_cold (outputs not complementary).
- Cross-coupled nfets of w=4 l=1 slowed the delay at ss_cold to 1.56 ns. Loads of 33 kohm slowed it to 2.36 ns, because the latch inputs sat too low. Both were dropped.
- The delay bench stepped the reference through 30 kohm 4 ns before the edge. The larger reference pair could not follow (4 wrong decisions at ss_hot), although the chip's taps never move. The bench now holds each threshold for a whole run with the tap's decoupling capacitor, and the offset bench has the same capacitor.
