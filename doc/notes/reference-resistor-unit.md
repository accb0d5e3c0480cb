# DAC reference resistor from R_in's unit

The signal gain of the modulator is set by R_ref/R_in, because the DAC full scale is (VREFP - VREFN)/R_ref mirrored into seven units and the input current is the input voltage over R_in. R_ref (xrref1 to xrref8 in netlist/reference_resistor.spice) is a string of eight parts with exactly the geometry of R_in's parts (sky130_fd_pr__res_high_po, w = 1.41, l = 14.1, 10 squares, 3.5 kOhm at tt). R_in has three such parts a side, so the drawn ratio is 8/3 at every corner and the designed full scale is 7 x 0.25 V x 3/8 = 0.656 V.

## Placement
R_ref sits in the first integrator as the instance xrref, so that it can share a centroid with R_in. The bias cell brings the resistor's ends out as its ports X and Y, and the top level wires them to the integrator's REFX and REFY. Decks that use the bias cell without the first integrator (reference, comparator, offset, loop2, the model's integrator2 and threshold decks) instantiate `reference_resistor` themselves, so the string is written in one file only.

The layout draws R_ref and R_in's six parts in one line of 15 units between two end dummies:

    N R P R R P R D R N R R N R P

Here P and N are the two sides of R_in, R is a unit of R_ref and D a dummy. P stands at slots 2, 5 and 14 and N mirrors it at 12, 9 and 0, so both sides of R_in and the eight R_ref units have their centroid on the middle dummy. A linear gradient along the row then cancels in R_ref/R_in.

X and Y carry the reference current (8.9 uA at tt) while the bias loops hold them at VREFP and VREFN, so any wire between the bias cell and the resistor adds to R_ref. 10 Ohm of wire moves the gain by 0.035 %. The top level must route the current and the loops' sense lines (the gates of xma1 and xmb1) as separate wires that join only at REFX and REFY.

## What failed
The tone bench read a gain error of 3.05 % at ss_hot in the whole signoff run at commit 8265d06 (schematic), against the 3 % limit of the tone_gain row.

## Cause
R_ref was a single 0.35 um strip of 77 squares (27.8 kOhm). High-poly strips of different width share neither their width bias nor their head resistance, and the kit moves both with the resistor corner, so the ratio of the two strips moved. We read the resistors alone at each corner's models and temperature (scratch deck, 1 V across each):

| corner | R_in part | old R_ref | old ratio | new R_ref | new ratio |
|---|---|---|---|---|---|
| tt | 3525 | 27777 | 7.880 | 28202 | 8.000 |
| ss_cold | 3873 | 29741 | 7.679 | 30984 | 8.000 |
| ss_hot | 4105 | 31590 | 7.696 | 32837 | 8.000 |
| ff_hot | 3128 | 25311 | 8.091 | 25027 | 8.000 |

The old ratio fell 2.3 % at the high resistor corner and rose 2.7 % at the low one, which is most of the error at ss_hot.

## Fix
Eight parts in series give 28.2 kOhm at tt, the whole count nearest to 27.8 kOhm. The DAC current falls by 1.5 % at tt (8.88 uA per reference output), and the centering takes the new full scale from the part counts (model/characterize.py, R_REF_PARTS). An earlier try with R_ref as one 1.41 um strip lost the first integrator's virtual-ground common mode at ss_cold (doc/notes/tone-gain.md). That did not recur with the string, and the input_cut bench reads 18.2 mV at ss_cold.

The string adds substrate capacitance on X and Y, but the reference loops barely moved. X stays within 1.1 mV of VREFP and Y within 0.9 mV of VREFN at the four corners (operating point of the reference bench's deck), the same as with the old strip.

The centering was run again (`make centering-install`). It now picks an out-of-band gain of 1.85 instead of 1.90, because 1.90 peaked the quantizer input at 106 % in the model, and R_eld and R_g follow it.

| corner | trim code (was) | fit residual | reference_pm (deg) | tone gain error (was) | quantizer peak |
|---|---|---|---|---|---|
| tt | 27 (25) | 2.61 % | 68.0 | 0.29 % (0.24 %) | 85.3 % |
| ss_cold | 7 (6) | 5.88 % | 71.0 | 1.22 % (2.43 %) | 78.1 % |
| ss_hot | 2 (2) | 7.27 % | 70.6 | 0.88 % (3.09 %) | 80.4 % |
| ff_hot | 59 (55) | 2.22 % | 66.8 | 0.45 % (2.19 %) | 71.9 % |

The centering figures are from `make centering` of the design as it now stands, with R_ref and R_g in the first integrator, the retiming flip-flop of spectrum-sndr.md and the first opamp of bias-supply-rejection.md. The reference margins come from `signoff sim signoff/hawcen.toml reference` and the tone figures from `signoff sim signoff/hawcen.toml tone` on a scratch clone of the same design (schematic), against the records of the tone runs in tone-gain.md. The headroom bench gives 147.9, 190.5, 133.6 and 101.8 mV on the DAC devices at tt, ss_cold, ss_hot and ff_hot, because xrgn and xrgp in the first integrator are 0.35 um strips and no longer track R_ref exactly.

Note that the trim codes now span 2 to 59, against 2 to 55 before. R_ref used to spread less than R_in over the resistor corners, which partly offset the R C spread that the bank absorbs. The trim search of benches/crossings.py, run alone in a scratch clone with R_ref as it now is, gives code 63 at ss, -40 C with low resistors and capacitors (the end of the range, as before), 58 at ff, 85 C, 1.62 V, 26 with high resistors and low capacitors at tt, and 32 with the reverse.
