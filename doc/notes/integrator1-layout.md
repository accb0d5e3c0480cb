# First integrator layout

The drawn core is `integrator1` of netlist/integrator1.spice, flat, with ota1, the seven
`dac_cell` instances, R_ref (`reference_resistor`) and R_g (`resonator_resistor`) drawn in
place. `make layout` runs layout/integrator1.py, which reads the netlists, has Magic's
generators of the kit draw every device cell into build/layout/cells, and places and wires them
with klayout.db into build/gds/integrator1.gds. The script draws no device itself, only wires,
vias and labels.

## Floorplan and wiring

Devices stand in six rows, bottom first:

| row | contents |
|---|---|
| 0 | CMFB pair, the line of tail, CMFB tail and load-bias units, CMFB cascodes and standby pair at the left end, then every device on a virtual ground mirrored about the input pair (N half of the C1 bank, N hold devices, the line of input resistors and R_ref, input pair, hold sense pair and P devices, P half), then trim and reset inverters and the hold's bias |
| 1 | steering switches and switch dummies of the DAC cells, then R_g's segments, centred on the virtual grounds' spines |
| 2 | DAC array: source units, source cascodes, sink units, sink cascodes |
| 3 | rest of the opamp: bias, cascodes, loads, output stage, Miller capacitors |
| 4 | DAC references, cascode-gate generators, filter bypass switches |
| 5 | gate-filter resistors and capacitors, input filter capacitors |

Every terminal leaves on its own vertical line, metal2 from a transistor or resistor and metal4
from a MIM plate, to the metal3 track of its net in that row. A net that is used in several rows
has a metal4 spine at the left or right edge of the block, on the side nearer its terminals,
with a via to its track in each row. Because every line has its own x and every track its own y
(or, below row 0, a span of its own), no two nets can touch, and the scheme needs no router.

Most lines go up to a channel above their row, and the devices of rows 2 to 5 hang from the top
of their row so that short devices have short lines. Rows 0 and 1 stand on the bottom and send
VGP, VGN, FP and FN (and in row 0 the bank plates bp and bn) down to tracks of their own, so no
line of another net crosses them:

- row 0's go under the block, where nets whose spans do not overlap share a level (VGP with FN,
  VGN with FP, the twelve plates on one level),
- row 1's go to the top of channel 0, with a VDDA track between them and the channel's other
  tracks.

VGP and VGN are joined between the two by metal4 spines 3 um apart in the middle of the input
pair. OP, xb, xa and ON take the lowest tracks of their channels at 3 um pitch, with VSS as the
next track. Every port of integrator1 is labelled on metal3 in the top cell, on the first track
of its net. The wiring capacitance and how it was brought down are in
integrator1-layout-wiring.md.

Device sizes follow the schematic, split only where a generator or matching needs it:

- transistors wider than 20 um get fingers of equal width, snapped to 10 nm,
- resistors longer than 45 um are drawn as equal straight segments in series (the 500 kOhm
  filters as 12 segments of 41.5 um, each half of R_g as 21 segments of 41.95 um), so no
  resistor is bent,
- MIM capacitors wider than 30 um (the generator's limit) are square arrays of equal units.

R_g is drawn at the rg_l of netlist/centering.spice. LVS compares it with the default rg_l of
integrator1 and of resonator_resistor, so after a new centering both defaults must take the new
length before the layout is built again.

The schematic writes the units of the tail, the CMFB tail and the load bias as separate devices
because the kit gives every copy of an m= instance the same mismatch draw
(bias-supply-rejection.md). The script places them with `units()`, which takes the next device
of a group for each digit of its pattern. The output common mode follows the load current
against the other two, so the three sets share one line with a common centroid. The line made
row 0 919 um long, against 774 um for the widest row before, where the same units left in row 3
would have cost no width at all. The vbp filter capacitor is drawn as two 20 pF parts (xcfp and
xcfpb) so that row 5 keeps its height, and that row now sets the block's width at 937 um.

## Matching

| set | first cut |
|---|---|
| input pair xm1a, xm1b | four 20 um units each, ABBA ABBA in one line, dummy at each end |
| CMFB pair xmc2, xmc3 about xmc1 | 20 um units, xmc2 xmc1 xmc3 xmc1 xmc1 xmc3 xmc1 xmc2, dummies at the ends |
| tail, CMFB tail and load bias (xmt, xmct, xmb1 and their units xmtu1 to xmtu11, xmctu1 to xmctu7, xmb1u1 to xmb1u7) | the 28 units in one symmetric line, T C B T C T B T C B T C T B and its mirror image (T tail, C CMFB tail, B load bias), a dummy at each end, so the three centroids fall on the middle |
| DAC array | four lines (source, source cascode, sink, sink cascode) with the same order: dummy, cells 0 2 4, unit copy or replica, reference, cell 3, reference, dummy, cells 5 6 1, dummy. The cells' and the references' centroids fall on the middle unit |
| input resistors and R_ref | one line of R_in's six parts and R_ref's eight, N R P R R P R D R N R R N R P, between two shorted dummies. Both sides of R_in and R_ref have their centroid on the middle dummy (reference-resistor-unit.md) |
| R_g, xrg/xrgp and xrg/xrgn | 21 segments a half in ABBA pairs, mirrored about a middle dummy, with a dummy at each end. The centroids of the halves are 0.1 segment pitch apart, because 21 pairs do not split evenly. The segments on the virtual grounds stand next to the DAC switches |
| C1 bank | the N half is placed as the mirror image of the P half, about the input pair |
| VGP/VGN, FP/FN | adjacent tracks at 3 um pitch, VGP and VGN with spines side by side |

The arrays are one-dimensional, so the input pair and the DAC lines cancel a gradient along
the row only. The DAC cells' switches (row 1) follow the cell order of the array, but they
have no dummies of their own. Dummies tie every terminal to their rail, so LVS drops them.

## Results

From `signoff run signoff/integrator1.toml` (dac_cell, reference_resistor and resonator_resistor
are listed with `layout = ""`, because they are drawn flat inside the core):

| check | result |
|---|---|
| Magic full DRC, KLayout DRC of the kit | 0 errors each (drc PASS) |
RESULTS
| planted fault | caught (faults PASS) |

Wiring capacitance per net, from build/signoff/integrator1/netlists/integrator1.spice (all
capacitors at the net):

| net | VGP | VGN | FP | FN | xota/xa | xota/xb | OP | ON |
|---|---|---|---|---|---|---|---|---|
| fF | 167 | 174 | 114 | 109 | 229 | 220 | 54 | 67 |
| fF, before R_ref and R_g moved in | 164 | 167 | 114 | 109 | 222 | 215 | 54 | 67 |

R_ref and R_g added 2.6 fF to VGP and 7.0 fF to VGN. The VGN track crosses the resistor line,
which is nine units longer, while VGP starts at its right end. R_g adds only its two last
segments' lines to the virtual grounds, because those segments stand next to the DAC switches.
Its poly body is part of the kit's resistor model (61 fF at each end with typical parameters),
so it is not in these figures. The block is 48 um wider, which lengthens every track to a right-hand spine,
and most nets with such a spine gained 10 to 30 fF (vbpc 63 fF, xa and xb 7 and 5 fF, the DAC
steering nodes up to 27 fF, integrator1-layout-resonator-row.md).

The virtual grounds still carry far more than the 20 fF estimate of the schematic. About 41 fF
of each is coupling to the feedback node of the same side, most of it inside the generated
xcfixp cell, and adds to C1, so the centering should be rerun on the extracted netlist before
the trim table is trusted.

## Layout fault

tests/faults/layout_dummy_nets.patch makes the end dummies of the input pair and the CMFB
keep drain and source on the nets of the first device of their set, with only gate and bulk
on the rail. Run through `signoff extract` on the patched script's GDS, the match fails with
44 nfet_01v8_lvt devices in the layout against 42 in the schematic (parallel ones as one) and
unmatched nets at xota/tail, xota/na and xota/nb, and `signoff run` reports the fault caught.

## Open items

- The whole modulator (signoff/hawcen.toml) still simulates the schematic of this block, and
  the centering must fit the extracted netlist.
- The virtual grounds are above the 150 fF aimed at (integrator1-layout-wiring.md).
- Spines on the right follow the widest row. Placing each at the right edge of the rows it
  passes would take back most of what the wider resistor line added.
- The DAC switches, the hold devices and the reset switches have no dummies.
- The arrays are single lines. A two-dimensional common-centroid placement of the input pair
  and the DAC units would also cancel a gradient across the rows.
