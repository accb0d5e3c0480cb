# First integrator layout, MIM clearance to the tracks

## What failed
While the wiring was reworked (integrator1-layout-wiring.md), the devices of row 0 were hung
from the top of their row and the first track was drawn 1 um above the tallest device. The
kit's KLayout deck then reported 8 capm.2b_a errors (metal3 within 1.2 um of a MIM's bottom
plate) and Magic 29 capm.11 errors (within 1.34 um).

## Cause
A MIM's bottom plate is metal3, like the tracks, and the C1 bank's capacitors now reached the
edge of the row. The old 2 um clearance had hidden the rule.

## Fix
Rows that hold a MIM keep 1.6 um between their devices and the nearest track, on both sides,
and other rows 1 um. Both decks then report no errors (`signoff run signoff/integrator1.toml`).
