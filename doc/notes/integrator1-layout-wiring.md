# First integrator layout, virtual-ground wiring

## What failed
The first placement put every device of integrator1 in one row, 2.6 mm long and 0.6 mm tall.
It matched the schematic and met pm_diff (101.4 to 111.9 deg), but Magic's extraction gave
2.14 pF of wiring on VGP, 2.16 pF on VGN and 0.43 to 0.46 pF on FP and FN, against the
schematic's 20 fF estimates.

## Cause
Every terminal rises on its own line to a channel above the tallest device of its row. The
500 kOhm filter resistors (about 500 um long) and the 100 um filter capacitors set that
height for the whole row, so each of the 51 lines on a virtual ground was several
hundred um long. Each track also ran along most of the row.

## Fix
Long resistors are now drawn as straight segments of at most 45 um in series, large MIM
capacitors as arrays of units, and the devices stand in six rows with a channel each, joined by
metal4 spines at the edges. The virtual grounds, feedback nodes and outputs take the lowest
tracks of a channel at 2 um pitch. The block is now 893 x 482 um, and VGP and VGN carry 375
and 389 fF, FP and FN 142 and 170 fF. pm_diff on the extracted netlist is 106.5 to 116.1 deg.
The remaining virtual-ground load is still well above the estimate, so the centering should be
rerun on the extracted netlist.
