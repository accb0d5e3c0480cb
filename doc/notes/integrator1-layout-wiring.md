# First integrator layout, virtual-ground wiring

## What failed
The first placement put every device of integrator1 in one row, 2.6 mm long and 0.6 mm tall.
Magic's extraction gave 2.14 pF of wiring on VGP, 2.16 pF on VGN and 0.43 to 0.46 pF on FP and
FN, against the schematic's 20 fF estimates. Six rows with a channel each brought this down to
375 fF on VGP, 389 fF on VGN, 142 fF on FP and 170 fF on FN, which was still far too much for
the loop's excess delay. Some of it is real, because a virtual ground joins the R_in heads, the
twelve C1-bank switches, the 28 DAC switches, the reset switches, the hold and the 80 um gate of
the input pair.

## Where the capacitance was
We took the capacitors at each net from Magic's ext2spice netlist of `signoff run
signoff/integrator1.toml` (build/signoff/integrator1/netlists/integrator1.spice) and grouped
them by the net at the other end. Before is the layout of commit a212880, after is the layout
of this change. For the before column we extracted the same GDS again in Magic with a label on
every track, so that inner nets keep their names. Its totals agree with that sign-off run's
netlist to 0.1 fF.

| other net | VGP before | VGP after | VGN before | VGN after | FP before | FP after | FN before | FN after |
|---|---|---|---|---|---|---|---|---|
| VSS (substrate) | 88.6 | 52.4 | 79.4 | 53.6 | 48.9 | 32.8 | 63.0 | 31.8 |
| own feedback node (VGP to FP, VGN to FN) | 49.0 | 41.8 | 57.3 | 40.4 | 49.0 | 41.8 | 57.3 | 40.4 |
| the other virtual ground | 52.8 | 15.3 | 52.8 | 15.3 | | | | |
| DAC switch nodes (sp2, spd, sn2, snd) | 71.6 | 19.5 | 78.1 | 21.7 | | | | |
| C1 bank plates (bp0 to bp5, bn0 to bn5) | 36.6 | 11.5 | 38.7 | 16.4 | 37.8 | 37.8 | 40.0 | 34.9 |
| TRIM and trimb lines | 18.7 | 2.8 | 19.6 | 2.7 | 1.4 | 0.5 | 2.5 | 0.4 |
| SEL and SELB lines | 16.3 | 3.2 | 18.5 | 3.8 | | | | |
| first-stage outputs xa, xb | 10.5 | 0.0 | 10.2 | 0.0 | 1.2 | 0.0 | 1.2 | 0.0 |
| input pair na, nb, tail | 9.4 | 6.5 | 9.7 | 6.5 | | | | |
| VDDA | 7.9 | 8.4 | 12.1 | 4.9 | 2.7 | 0.5 | 3.7 | 0.9 |
| RST and rstb | 3.2 | 0.3 | 3.4 | 0.4 | 0.2 | 0.2 | 0.5 | 0.3 |
| the rest | 10.2 | 2.1 | 9.5 | 1.8 | 0.8 | 0.2 | 1.7 | 0.2 |
| total (fF) | 374.7 | 163.9 | 389.2 | 167.4 | 141.9 | 113.8 | 170.0 | 108.9 |

Per layer, the node records of Magic's .ext file (from the labelled extractions of both
layouts) give the drawn area and perimeter of each net.

| layer of VGP | area before (um2) | perimeter before (um) | area after (um2) | perimeter after (um) |
|---|---|---|---|---|
| poly (gates of the input pair and the hold, outside the channel) | 51.5 | 185 | 51.5 | 185 |
| li and metal1 (inside the device cells) | 71.0 | 681 | 71.0 | 681 |
| metal2 (lines from the terminals) | 209.1 | 2100 | 47.3 | 483 |
| metal3 (tracks) | 479.8 | 2401 | 214.4 | 1074 |
| metal4 (spines, and the top plate of xcfixp) | 403.6 | 247 | 399.3 | 225 |

VGN follows VGP within 10%. The device layers did not change, and the wiring on metal2 and
metal3 fell to a quarter and a half.

Four things made most of the old figure:

- Each virtual ground had a metal3 track across the whole of row 0 (837 and 848 um) and of the
  DAC switch row (361 and 368 um), and a 71 um spine at the left edge of the block, because the
  R_in heads sat at the left end and the hold at the right end.
- The virtual grounds took the lowest tracks of each channel, so every other line of rows 0 and
  1 rose past them on metal2 (405 lines crossed VGP in row 0 and 218 in row 1). That is the
  coupling to the TRIM, SEL and bank nets.
- Every device stood on the bottom of its row, so a 2 um switch rose 15 to 25 um to the channel
  above the tallest device, beside the line of its own other terminal. This made most of the
  72 to 78 fF to the DAC switch nodes.
- VGP and VGN ran side by side at 2 um pitch over their whole length (53 fF between them).

RST was not the problem. The coupling from FN to RST is 0.28 fF (2.84e-16 F in the netlist),
and each virtual ground had 1.6 fF to RST and 1.6 fF to rstb.

Some of the remainder comes with the generated devices. Magic's extraction of the 19.62 um
xcfixp cell by itself gives 34.5 fF between its plates beside the device, so most of the 41 fF
from a virtual ground to its own feedback node adds to C1 and does not load the virtual ground.
A 4 um wide DAC switch cell by itself gives 0.46 fF from source to drain and 0.33 fF to its well.

## Fix
The wiring of layout/integrator1.py was reworked as follows:

- Row 0 holds the devices on a virtual ground in one group, mirrored about the input pair: the
  N half of the C1 bank and the N hold devices to the left of the input resistors and the input
  pair, the hold's sense pair and P devices and the P half to the right. The reset switches sit
  next to C1's fixed part, so each bank half ends with the last bit's capacitor. The CMFB and
  the tail are moved to the left end of the row, next to the spines of their nets.
- Rows 0 and 1 drop VGP, VGN, FP, FN (and in row 0 the bank plates) to tracks of their own below
  the row, while all other lines go up. Row 0's tracks lie under the block, where nets whose
  spans do not overlap share a level (VGP with FN, VGN with FP, the twelve plates on one level).
  Row 1's tracks lie at the top of the channel below it, with a VDDA track between them and the
  channel's other tracks. No line of another
  net crosses a virtual-ground track, and RST and the select lines stay on the other side of
  their devices.
- VGP and VGN are joined between the rows by two metal4 spines 3 um apart in the middle of the
  input pair, and the DAC switch row is centred on them.
- The pairs run at 3 um pitch. Devices in the other rows hang from the top of their row, so
  their lines to the channel are short, and the gap between device cells is 1.5 um.
- OP, xb, xa and ON keep the lowest tracks of their channels at 3 um pitch, with VSS as the next
  track.

The virtual grounds now carry 163.9 and 167.4 fF, FP and FN 113.8 and 108.9 fF. The first-stage
outputs went from 251 and 242 fF to 222 and 215 fF, and OP and ON from 72 and 85 fF to 54 and 67
fF. The block is 775 by 478 um.

## Runs

| run | result |
|---|---|
| `make layout` | 326 units, 183 nets, 41 spines, 775.4 x 478.4 um |
| `signoff run signoff/integrator1.toml`, before (commit a212880) | SIGNOFF PASS, pm_diff 104.81 to 111.13 deg |
| `signoff run signoff/integrator1.toml`, after | SIGNOFF PASS, pm_diff 106.45 (tt), 110.17 (ss_cold), 107.01 (ss_hot), 103.06 (ff_hot) deg, limit 55 deg |

The phase margin falls by 1 to 2 deg, because a lighter virtual ground raises the feedback
factor. The whole modulator (signoff/hawcen.toml) was not run on the extracted netlist.

## Open
The aim of 150 fF on each virtual ground is not met. Without the coupling to the feedback node,
which adds to C1, the load is 122 fF on VGP and 127 fF on VGN. What is left is mostly the
substrate under about 540 um of track per net, the DAC switches' own coupling and 15 fF between
the two virtual grounds. Splitting the DAC switches into two rows that face one pair of tracks
would halve the longest track, but the 18 um tall source dummies (xmpd) would then lengthen the
steering nodes' lines by as much as the tracks save.

The steering nodes (sp2, sn2) carry 60 to 136 fF each (88 to 217 fF before), most of it on
their spines at the block's edges, and each is on a virtual ground through its closed switch.
They were not part of this change.
