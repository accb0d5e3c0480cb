# First integrator layout, DRC on generated devices

## What failed
The first full layout of integrator1 gave 356 metal1 minimum-area errors (met1.6) and two via1
width errors in Magic's full DRC. Magic also warned that the GDS was off its grid and snapped it.

## Cause
The metal1 errors were all on minimum-length transistors (l = 0.15 um). Magic's generator puts
a metal1 strip of 0.29 x 0.23 um (0.067 um2) on each gate contact, under the 0.083 um2 minimum.
The top strips were already covered by our gate bar, so only the bottom ones failed. The grid
warning came from finger widths and resistor pad centres on 2.5 nm, which Magic snapped to its
5 nm grid, leaving slivers where our vias met the device cells.

## Fix
The script extends every bottom gate strip under 0.09 um2 downwards to that area, snaps finger
widths and cell origins to 10 nm and line ends to 5 nm. Magic's full DRC and the kit's KLayout
deck then report no errors.
