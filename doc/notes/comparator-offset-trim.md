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

The blocker row (a 0 dBFS tone at 9 MHz at tt, `signoff sim signoff/hawcen.toml blocker --corner tt`) read 120.3 % at commit ca4c6c5, against 62.7 % before the trim. The first suspect was the trim cascodes. They do leave saturation when a preamp output swings toward VDDA. With comparator 0's input held at +300 mV, pp sits at 1.69 V and pulls sp up from 1.48 to 1.74 V through xmcp, and the units lose their drain voltage. The threshold hardly remembers it, though. Comparator 0 was run alone at code 15 (scratch decks at tt) with its input at the threshold, then 40 ns at +300 mV, then back at the threshold:

| return to the threshold | decision error, trim | decision error, trim devices removed |
|---|---|---|
| step, 15 ns before the clock edge | 3.1 mV | 3.2 mV |
| 30 ns ramp, 6 ns before the edge | 2.9 mV | 2.8 mV |
| step, 3 ns before the edge | 53 mV | 35 mV |

The errors are input-referred. The residue after 15 ns is the preamp's own recovery and is the same with or without the trim. Only a return within a few nanoseconds shows the charge that sp dumps into pp, and the loop never moves the quantizer input that fast (in the blocker runs it moved at most 110 mV in 3 ns and 250 mV in a period, against 490 mV in 1 ns here). In the blocker runs every decision fell within 9.1 mV of the ideal ladder threshold with the trim and within 5.3 mV without it, both well under a tenth of the 62.5 mV step.

The peak itself belongs to the continuous quantizer input between clock edges, where the 9 MHz tone near the signal gain's peak adds to the quantization error. How far it builds depends on the loop's state at the tone's onset. The bench's deck was run in a scratch folder with the tone's delay moved by fractions of the clock period T (15.625 ns), over the first 0.8 us after the onset, so each figure is a lower bound on the bench's 2 us figure (the phase-0 run reproduces 120.26 %, with its peak 293 ns after the onset):

| onset delay | trim | trim devices removed |
|---|---|---|
| 0 | 120.3 % | 73.7 % |
| T/8 | 94.0 % | 64.4 % |
| T/4 | 84.3 % | 66.4 % |
| 3T/8 | 60.5 % | 61.3 % |
| T/2 | 66.4 % | 65.4 % |
| 5T/8 | 63.8 % | 72.5 % |
| 3T/4 | 59.4 % | 63.5 % |
| 7T/8 | 71.6 % | 65.1 % |
| 9T/8 | 60.3 % | 60.3 % |
| 5T/4 | 59.7 % | 63.4 % |
| 11T/8 | 74.4 % | 60.2 % |
| 3T/2 | 72.1 % | 97.0 % |

The figure at one onset is a draw from a wide distribution, so a single run cannot tell a cause from a new trajectory. Over these twelve onsets the design with the trim reads a median of 69.0 % (59.4 to 120.3 %, two above 90 %), and without the trim devices a median of 64.7 % (60.2 to 97.0 %, one above 90 %). The circuit without the trim reaches 97 % at one onset, so the tail is the loop's own with a full-scale tone at the signal gain's peak, and the phase-0 reading of 62.7 % before the trim says little on its own. The trim may widen it a little, but twelve onsets cannot establish that, and no comparator-level effect at the loop's own slew rates was found that would explain it. The trim is left as it is and the row stays in signoff/pending. Meeting it needs margin in the loop against the onset of an out-of-band full-scale tone, judged over many onsets, and not a single run.
