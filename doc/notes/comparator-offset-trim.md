# Comparator offset trim: steering switches on the preamp loads

## What failed

The first offset trim steered binary units of about 44 nA straight into the preamp loads pp and pn, bit k's units to pp when high and to pn when low, with one fixed unit on pn so that code 16 is balanced. On the offset bench's deck at tt without mismatch (outermost threshold, a scratch copy of benches/offset.sp with the code's pins set), the threshold moved by -4.8 mV from code 15 to code 16 the wrong way, +6.0 mV at code 16 against -0.5 mV with ideal current sources in place of the units, and 35 / -32 mV at codes 0 / 31 against 20 / -19 mV with ideal sources. A first sizing with units of different widths (w=0.5 to 8) was worse: the w=0.5 unit carried 138 nA against 390 nA for the w=8 bit, and code 16 read +11 mV.

## Cause

Two things:

- A pfet near threshold carries several times more current for its width when it is narrow (at l=4 and the same gate voltage, 2.5 nA/um at w=0.42 against 0.13 nA/um at w=16), so only equal devices give binary ratios.
- pp and pn are the latch's inputs, and the latch kicks them hard at each decision. A switch in triode hangs its unit's drain, and the switch's channel, on whichever side it selects, so the capacitance on pp against pn depends on the code. With the units tied to pp or pn directly and no switches the threshold was monotonic (1.7, -0.5, -2.8 mV at codes 15, 16, 17), so the switches' nodes, seen through their on-resistance, set the error.

## Fix

- Every unit is one device, w=0.42 l=4, and a bit is m=2^k copies of it.
- The switches steer into two summing nodes sp and sn, and a cascode on each (xmcp, xmcn, w=1 l=0.5) carries the current into pp and pn. pp and pn then see one small drain each, whatever the code.
- A fixed unit feeds each side, so neither cascode runs dry at the ends of the range.
- The cascode gate comes from a replica of the cascode under 150 kohm of the loads' poly, so sp and sn sit about 0.32 V below VDDA and follow the loads' drop over corners. At tt the units keep 0.30 V across them (vdsat 0.11 V) and the cascodes 0.34 V (vdsat 0.12 V).

Scratch deck at tt without mismatch after the fix: the threshold reads 19.1, 8.9, 0.07, -1.10, -2.37, -11.0 and -19.5 mV at codes 0, 8, 15, 16, 17, 24 and 31. That is monotonic, 1.2 mV a step, ±19 mV in range.

Headroom at code 16, vds - vdsat from a scratch copy of the offset bench's deck without mismatch:

| corner | units, bit 4 | unit 0 | cascodes | unit current |
|---|---|---|---|---|
| tt, 1.62 / 1.80 / 1.98 V | 172 / 189 / 201 mV | 185 / 201 / 212 mV | 219 / 221 / 224 mV | 42 / 43 / 45 nA |
| ff, 85 C, 1.62 / 1.98 V | 229 / 278 mV | 246 / 292 mV | 217 / 200 mV | 65 / 69 nA |
| sf, -40 C, 1.62 / 1.98 V | 108 / 136 mV | 121 / 146 mV | 173 / 180 mV | 35 / 38 nA |
| fs, 85 C, 1.62 / 1.98 V | 239 / 271 mV | 252 / 282 mV | 239 / 235 mV | 48 / 51 nA |
| ss, -40 C, 1.62 / 1.98 V | 116 / 139 mV | 125 / 146 mV | 213 / 223 mV | 26 / 28 nA |
| ss, 85 C, 1.62 / 1.98 V | 211 / 243 mV | 226 / 255 mV | 270 / 271 mV | 39 / 42 nA |

The ss rows need the run folder's .spiceinit (ng_nomodcheck): without it the kit's model check stops on xbias.xms1 at ss (Pclm negative).

The unit current moves from 26 to 69 nA over these corners. The range that the search reaches was read at the outermost threshold with a scratch copy of benches/offset.sp at codes 0, 15, 16 and 31, without mismatch:

| corner | code 0 (mV) | code 16 (mV) | code 31 (mV) | step (mV) |
|---|---|---|---|---|
| tt | 20.4 | -0.1 | -18.7 | 1.26 |
| ss_cold | 17.7 | 1.4 | -12.9 | 0.99 |
| ss_hot | 20.0 | -0.7 | -19.6 | 1.28 |
| ff_hot | 25.9 | -1.2 | -25.9 | 1.67 |
| ss, -40 C, res and cap low | 18.4 | 1.9 | -13.0 | 1.01 |
| fs, -40 C, 1.62 V | 18.0 | 1.4 | -13.2 | 1.01 |
| ff, 85 C, 1.62 V | 23.7 | -2.5 | -26.4 | 1.62 |

The narrowest side is -14.3 mV from the balance at ss_cold, 3.7 times the offset sigma there (3.90 mV). A chip searches about a common input of its own, though (-6.6 mV in a whole-modulator run at tt, see the datasheet), and that can take up to half of one side. A trim bias mirrored from a w=1 l=4 copy of the bias device, into a diode of 29 units, was tried in the same deck: it shrank every range by a quarter and left the ratio between ff_hot and ss_cold at 1.8, so the spread follows IB and the preamp over the corners, not the narrow mirror device. A unit current made from the reference over a resistor of the preamp's own poly would track the step better. The present mirror stays.

The offset bench, which holds code 16, reads 3.69 mV sigma over 30 samples at tt (`signoff sim signoff/hawcen.toml offset --corner tt`). Before the trim it read 3.62 mV, so the trim's own devices add little.

## The input short of the search

The quantizer's input short (CAL high) is a regular transmission gate, nfet w=4 and pfet w=8 at l=0.15. It measures 1.87 kohm at 0.9 V at tt without mismatch, because the pfet hardly conducts at mid-rail, so a third of the feedforward paths' offsets reaches the comparators during the search.

An LVT gate of the same widths at l=0.35 measured 0.82 kohm, but it failed the model bench's threshold ramp in ff_hot sample 10. The fine ramp read d0 at -179.7 mV and d4 at 59.4 mV, while the coarse ramp of the same deck had found -187.5 and 64.5 mV ("a threshold fell outside its fine window"). With the regular gate the same sample's fine deck read -187.4 and 62.6 mV, inside every window. Both runs used one thread, and a repeat of the LVT deck gave the same figures, so the difference is the device and not the run. The cause was not found: the off LVT gate's leakage across the quantizer inputs at 85 C was not measured. The regular gate stays.

## Crossed corners

The comparator bench, code 16 and 10 mV of overdrive, was run alone at the twelve crossings of `make crossings` (its run_deck, from a scratch script, after commit ca4c6c5). The delay is well within 2 ns at every one:

| crossing | delay (ns) | crossing | delay (ns) |
|---|---|---|---|
| sf_cold_lv | 0.662 | fs_cold_lv | 0.635 |
| sf_cold_hv | 0.389 | fs_cold_hv | 0.378 |
| sf_hot_lv | 0.760 | fs_hot_lv | 0.990 |
| sf_hot_hv | 0.437 | fs_hot_hv | 0.476 |
| ss_cold_rclow | 0.768 | ff_hot_lv | 0.742 |
| tt_rhigh_clow | 0.499 | tt_rlow_chigh | 0.514 |

doc/records/crossings.md predates the trim and was not generated again.

## Open: the 9 MHz blocker

The blocker run, a 0 dBFS tone at 9 MHz at tt, reads a quantizer-input peak of 120.3 % against the project's 100 % (`signoff sim signoff/hawcen.toml blocker --corner tt`, commit ca4c6c5). The peak, 300 mV, comes within 0.3 us of the tone's onset, and the input stays near 160 mV after it (64 %). The design before the trim read 62.7 % (CI run of commit 9af5ef0). Two scratch clones of ca4c6c5 ran the same bench:

- without the trim devices in the comparator: 73.7 %;
- with the reference select gates replaced by 1 ohm: 69.5 %.

Each change alone brings the figure back under 100 %. The peak sits at the onset, and the loop's trajectory is chaotic (tool notes), so one run of each variant cannot tell a cause from a new trajectory. One candidate was seen in a threshold deck at ff_hot (sample 10, with its searched codes): comparator 0's sp - sn moved from -7 mV with the input at -200 mV to +60 mV at +190 mV. The high side's cascode then leaves saturation, and a comparator's trim current follows where the input has just been. Not fixed; the row is listed in signoff/pending. Next: runs of the blocker over several onset phases, to tell a spread from a shift, then cascode headroom over the preamp's whole swing if the trim is the cause.
