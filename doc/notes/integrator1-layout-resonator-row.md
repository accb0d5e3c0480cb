# First integrator layout, R_g beside the DAC switches

R_g (`resonator_resistor`, two halves of 880.95 um at 0.35 um) is drawn in row 1, to the right of
the DAC steering switches. Its segments on the virtual grounds stand next to the switches and
drop to the virtual grounds' tracks at the top of channel 0, like the switches' own lines.

## What failed
The first placement appended R_g's 42 segments and their dummies to row 1 and centred the whole row on the input
pair. `signoff extract signoff/integrator1.toml integrator1` gave up to 209 fF on the DAC
steering nodes (xdac*/sp2, xdac*/sn2), where the committed layout has 60 to 136 fF. The
extracted loop1 at tt, run with the old trim code 25
(`HAWCEN_TRIM_TABLE=... signoff sim signoff/integrator1.toml loop1 --corner tt`), crossed over at
22.7 MHz instead of 26.9 MHz, because every steering node loads its virtual ground through the
on switch.

## Cause
Two things added up:

- Centred with R_g, the switches moved 48 um to the left. For several cells the mean x of the
  steering node's lines then fell left of the block's middle, so its spine moved from the right
  edge to the left edge, and its track in the DAC array's channel ran about 670 um across the block
  (xdac4/sn2 went from 87 to 209 fF).
- R_g's segments (41.95 um) are several times as tall as the switches. Row 1 stands on its
  bottom, so every switch line rose past R_g to a channel above its top.

## Fix
The switches are centred on the pair by themselves, and R_g follows them to the right
(REACH_THROUGH in layout/integrator1.py). The channel of row 1 starts above the switches, and only
the nets that R_g alone uses (its inner nodes and Y2P/Y2N) take tracks above R_g's top. The
steering nodes now carry 80 to 148 fF. What is left over the committed layout comes from the
block being 48 um wider (row 0 holds nine more resistor units), which lengthens every track to a
right-hand spine.
