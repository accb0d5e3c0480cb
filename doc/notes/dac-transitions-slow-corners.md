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
spread of one record (doc/notes/spectrum-measure.md). The DAC's own error lies 7 to 9 dB under
each record's noise, and an ideal cell read 2.0 dB higher in one record at ss_cold (below).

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
9 dB under each record's total noise. Neither trtol 1 nor a 0.1 ns step limit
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
overlap. Every smaller node lowers the error, but each change to the source half, and even the
sink's, moves the supply rejection of sample 4 at ss_hot, which holds 46 dB by 0.2 dB today. The
last variant keeps every corner's supply rejection at or above today's, but takes only 2 dB off an
error that lies 7 to 9 dB under the records' noise, at the price of a new layout, so it was not
adopted.

## The report's comparison with an ideal cell
The report replaced each cell by ideal current steering. The same was run here on a scratch copy
of commit ae0347d: every cell became four behavioural current sources of 4.03 uA (the ss_cold unit
current that the probed records fit) steered by tanh of SEL - SELB over 50 mV, each multiplied by
tanh of its own voltage over 50 mV so that the operating point converges, everything else as on the
bench, at the report's conditions (ss_cold, 250 kHz, every CTRIMk at 16, 1024 samples from 1.5 us),
read with the bench's measure over the record's 16 in-band bins.

| cell | SNDR of the record | third harmonic at the output | DAC error by the fit, whole band |
|---|---|---|---|
| as designed | 67.22 dB | -76.6 dBc | -75.2 dBc |
| ideal steering | 69.18 dB | -82.0 dBc | -81.1 dBc |

The report read 60.45 and 72.32 dB for the same pair. Here the cell costs 2.0 dB in this record,
which is within one record's spread; the fit's -81.1 dBc on an ideal cell is the floor of the method
(the fit itself and the record's length), not an error of the cell.

## Cells that keep the steering node away from the virtual grounds
Four scratch cells of commit ae0347d (a fifth at the end), each judged as above: the DAC's error in
the same record (ss_cold, 250 kHz, every CTRIMk at 16, 1024 samples from 1.5 us) and the psrr bench
at the four corners (worst of 10 samples; the cell as it stands reads 46.8, 43.4, 46.2 and 49.0 dB
at tt, ss_cold, ss_hot and ff_hot).

| cell | DAC error, third harmonic | DAC error, whole band | SNDR of the record | psrr at tt, ss_cold, ss_hot, ff_hot |
|---|---|---|---|---|
| A: switches between the unit and a cascode on each side (W=4 L=1, the references' and generator's cascodes alike), switches W=8 with same-size dummies on the other side, NMOS sink switches W=4 with dummies, a bleed of 1/8 unit on each cascode, no source dummy | -91.4 dBc | -83.4 dBc | 69.75 dB | **43.97, 42.3, 38.4, 43.3** dB |
| B: as A with cascodes W=8 L=2 and bleeds of 1/16 unit | -75.0 dBc | -74.6 dBc | 63.36 dB | 46.07, 43.96, **41.8**, 46.54 dB |
| C: as A with the source switches W=2 driven between VDDA and a line VLP about 1.2 V below it (D's generator with 16.9 kOhm), no source-side dummies, sink switches W=1 with dummies | not run | not run | not run | **42.0, 40.1, 34.7, 39.8** dB |
| D: the cell as it stands with saturated source switches (W=8 L=0.35, well at VDDA) driven between VDDA and VLP, no source dummy, the unit's drop 0.33 V; VLP from a switch replica at 8 units under 15.6 kOhm from VDDA, with 20 pF to VDDA | -83.9 dBc | -73.8 dBc | 67.63 dB | 50.1, 45.9, **44.6**, 51.3 dB |

A takes the DAC's error to the method's floor and its record reads as the ideal cell's, so keeping
the steering node off the virtual grounds is what removes the error. Its supply rejection is what
fails. AC probes at 500 kHz in the psrr deck without mismatch show why: the switch now sits between
nodes that follow VDDA, with its gate on a rail that does not, and the unit's drain has no cascode
of its own. The on switch's channel couples the ripple into the on side (the dummies cancel that
part), and the short cascode's drain-induced shift and the switch's on-resistance, which moves with
its gate voltage, leave 3 to 5 % of the ripple across the unit. In a first cell of this kind
(cascodes W=4 L=0.5, switches W=1, at ff_hot) the cascode's shift was 3.6 % of the ripple, the unit
saw 5.1 %, and 82 mV above its saturation voltage the unit's output conductance was 0.79 uS, so each
cell put 46 nA per volt of ripple into its on side; in C at ss_hot (cascodes W=4 L=1) the shift was
3.7 % and the on side took 32 nA per volt in phase with the ripple. Long cascodes (B) cut that, but
their source node, larger and on a bleed of 1/16, settles over several periods (about 10 ns by its
capacitance and the bleed's transconductance) and the error returns. Nor do long cascodes restore
the supply rejection by themselves: at ss_hot alone, A with cascodes of W=8 L=2, W=16 L=2 or W=4 L=2
and bleeds of 1/8 read 41.4, 42.9 and 35.9 dB at worst, and on the W=8 L=2 cascodes, with the source
switches and their dummies at W=16 41.1 dB, with the sink's at W=8 41.7 dB, and without the source
dummies 33.5 dB; C's gate line removed the switch's part and left the cascodes' and the NMOS sink
switches', which sit with their gates at VDDA.

D keeps the cell's order. Its switches at L=0.35 have an intrinsic gain near 6, so the steering node
follows the supply at 0.85 and the virtual grounds by about the same sixth: the fit's term from the
virtual grounds halves (-0.084 against -0.185 of a unit per volt and transition) but a part the fit
does not hold grows, and the whole-band error does not fall. Longer switches lowered the supply
rejection further (sample 4 at ss_hot without mismatch: 45.4 dB at L=1 against 51.4 dB at L=0.35).
In the headroom bench with the switches added, the unit's drop at 0.33 V left the unit 46.7 mV at
ff_hot, and at 0.35 V the cascode kept 48 mV at ss_hot, against the row's 50 mV.

## What would remove it
Cell A's order with its supply rejection restored: a cascode of its own between the unit and the
switches, so that nothing the switches do reaches the unit, switch gates referenced to VDDA on the
source half and to VSS on the sink half, and per-side cascodes whose source node settles within a
period. A further device in the source stack leaves about 10 mV at ss_hot beyond the headroom row's
50 mV on each saturated device (saturation voltages of 0.247, 0.150 and 0.141 V for the unit, its
cascode and a W=8 L=1 cascode, and a 20 mV switch, against 0.72 V), so the sizes have to be chosen
for it, and the new gate lines need generators that take the drivers' charge. This is a new cell
with its bias lines and drawn core, which was not built.

A fifth scratch cell took the first step of this on the source half alone. E: the unit and its
cascode as they stand but the cascode W=32 L=2 (the references' and generator's alike) and the
unit's drop 0.34 V, then the switches W=2 with dummies, then a second cascode on each side (W=16
L=1, its gate line from a replica under 123 kOhm from VDDA, filtered and bypassed like VBPC) with
bleeds of 1/8, no source dummy, the sink as it stands. Its supply rejection read 48.9, 43.4,
**43.2** and 50.9 dB at tt, ss_cold, ss_hot and ff_hot; its DAC error and headroom were not run.
