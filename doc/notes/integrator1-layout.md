# First integrator layout

The drawn core is `integrator1` of netlist/integrator1.spice, flat, with ota1 and the seven
`dac_cell` instances drawn in place. `make layout` runs layout/integrator1.py, which reads the
netlists, has Magic's generators of the kit draw every device cell into build/layout/cells, and
places and wires them with klayout.db into build/gds/integrator1.gds. The script draws no
device itself, only wires, vias and labels.

## Floorplan and wiring

Devices stand in six rows, bottom first:

| row | contents |
|---|---|
| 0 | input resistors, input pair, standby pair and tail, CMFB, C1 bank with reset, trim inverters and VG hold |
| 1 | steering switches and switch dummies of the DAC cells |
| 2 | DAC array: source units, source cascodes, sink units, sink cascodes |
| 3 | rest of the opamp: bias, cascodes, loads, output stage, Miller capacitors |
| 4 | DAC references, cascode-gate generators, filter bypass switches |
| 5 | gate-filter resistors and capacitors, input filter capacitors |

Every terminal rises on its own vertical line, metal2 from a transistor or resistor and metal4
from a MIM plate, to one metal3 track per net in a channel above its row. A net that is used
in several rows has a metal4 spine at the left or right edge of the block, on the side nearer
its terminals, with a via to its track in each row. Because every line has its own x and
every track its own y, no two nets can touch, and the scheme needs no router.

The virtual grounds, the feedback nodes, the first-stage outputs and the outputs take the
lowest tracks of a channel, at 2 um pitch instead of 0.8 um, which keeps their lines short and
their coupling low. Their order (OP, xb, FP, VGP, VGN, FN, xa, ON) is symmetric, so each
virtual ground lies next to its own feedback node and the two sides see the same neighbours. Every port of integrator1 is labelled on metal3 in the top cell, on the
first track of its net.

Device sizes follow the schematic, split only where a generator or matching needs it:

- transistors wider than 20 um get fingers of equal width, snapped to 10 nm,
- resistors longer than 45 um are drawn as equal straight segments in series (the 500 kOhm
  filters as 12 segments of 41.5 um), so no resistor is bent,
- MIM capacitors wider than 30 um (the generator's limit) are square arrays of equal units.

## Matching

| set | first cut |
|---|---|
| input pair xm1a, xm1b | four 20 um units each, ABBA ABBA in one line, dummy at each end |
| CMFB pair xmc2, xmc3 about xmc1 | 10 um units, xmc2 xmc1 xmc3 xmc1 xmc1 xmc3 xmc1 xmc2, dummies at the ends |
| DAC array | four lines (source, source cascode, sink, sink cascode) with the same order: dummy, cells 0 2 4, unit copy or replica, reference, cell 3, reference, dummy, cells 5 6 1, dummy. The cells' and the references' centroids fall on the middle unit |
| input resistors | six equal units, P1 N1 N2 P2 P3 N3, between two shorted dummies |
| C1 bank | the N half is placed as the mirror image of the P half |
| VGP/VGN, FP/FN | adjacent tracks in every channel, with spines side by side |

The arrays are one-dimensional, so the input pair and the DAC lines cancel a gradient along
the row only. The DAC cells' switches (row 1) follow the cell order of the array, but they
have no dummies of their own. Dummies tie every terminal to their rail, so LVS drops them.

## Results

From `signoff run signoff/integrator1.toml` (dac_cell is listed with `layout = ""`, because its
cells are drawn flat inside the core):

| check | result |
|---|---|
| Magic full DRC, KLayout DRC of the kit | 0 errors each (drc PASS) |
| LVS (netgen) | match, 281 devices and 136 nets (lvs PASS) |
| extraction | capacitance only, 14.6 pF of wiring in all (pex PASS) |
| block size | 893 x 482 um, 0.431 mm2 |
| pm_diff on the extracted netlist (loop1, fed from the bias cell) | 107.8, 111.1, 108.1 and 104.8 deg at tt, ss_cold, ss_hot and ff_hot; limit 55 deg |
| planted fault | caught (faults PASS) |

Wiring capacitance per net, from build/extracted/integrator1.spice (all capacitors at the net):

| net | VGP | VGN | FP | FN | xota/xa | xota/xb | OP | ON |
|---|---|---|---|---|---|---|---|---|
| fF | 375 | 389 | 142 | 170 | 251 | 242 | 72 | 85 |

The virtual grounds carry far more than the 20 fF estimate of the schematic. About 50 fF of
each is coupling to the feedback node of the same side, which adds to C1, so the centering
should be rerun on the extracted netlist before the trim table is trusted. FN carries 28 fF
more than FP, 14 fF of it to VSS. That imbalance is not traced yet.

## Layout fault

tests/faults/layout_dummy_nets.patch makes the end dummies of the input pair and the CMFB
keep drain and source on the nets of the first device of their set, with only gate and bulk
on the rail. Run through `signoff extract` on the patched script's GDS, the match fails with
44 nfet_01v8_lvt devices in the layout against 42 in the schematic (parallel ones as one) and
unmatched nets at xota/tail, xota/na and xota/nb, and `signoff run` reports the fault caught.

## Open items

- The whole modulator (signoff/hawcen.toml) still simulates the schematic of this block. The
  virtual grounds' wiring must come down first, and the centering must fit the extracted
  netlist.
- The DAC switches, the hold devices and the reset switches have no dummies.
- The arrays are single lines. A two-dimensional common-centroid placement of the input pair
  and the DAC units would also cancel a gradient across the rows.
