# Supply rejection through the bias cell

## What failed
The psrr bench fed the first integrator from ideal bias currents and an ideal VCM. Fed as on the chip (bias cell from the 50 Ohm references, VCM from the quantizer ladder, y1 loaded by the second integrator's R_2 and the summing network, the corner's trim code), the first integrator's rejection at 500 kHz fell to 26.5 dB at tt without mismatch, against the specification's 46 dB.

## Cause
The upper DAC reference loop was Miller compensated from X to its amplifier output GA. At 500 kHz the 3 pF Miller capacitor holds GA to X, which sits at VREFP, so the gates of xmpx and xmpo could not follow VDDA. The amplifier would have to push about 9 uA per volt of ripple through that capacitor with a 2.5 uA tail, so X moved by 0.34 V per volt of VDDA, and IDACP and IDACN carried the ripple (0.18 V/V on IDACP). The 16 kHz gate filters in the first integrator take only about 30 dB off that.

The fixed-gm core added a smaller part. Its 4x device xmn2 had VBP on its drain, which moves with VDDA, so the core current followed the supply by about 7 %/V and IB1 carried 7.5 mV/V (ss_cold).

## Fix
- xcma now runs from GA to VDDA, so at high frequency the PMOS gates follow the supply. With this change alone IDACP carried 1.6 mV/V instead of 0.18 V/V at tt. The lower loop keeps its Miller capacitor from Y, which holds the X/Y common mode at low impedance, so the ringing described in bias-reference-ringing.md does not return. The reference bench gives 65.8 to 69.5 degrees at the four locked corners (the lower loop sets it, the upper loop has 85 to 88 degrees and crosses over once, near 3 to 5 MHz).
- xmn1 and xmn2 have low-Vt cascodes (xmn1c, xmn2c) on VBNC. IB1 ripple fell from 7.5 to 2.7 mV/V at ss_cold, and the core devices keep 0.16 V of vds. With both drains now at the same voltage the core current rose by 3 to 6 %, so xrs went from 8.4 to 8.52 um, which brings it back within 0.7 % of its old value at tt.

## What remained after the reference fix
The psrr bench (10 samples, schematic) then missed 46 dB in one sample at ss_cold and ss_hot, and one sample gave no figure at ff_hot.

| corner | worst of 10 |
|---|---|
| tt | 50.5 dB |
| ss_cold | 45.9 dB |
| ss_hot | 45.7 dB |
| ff_hot | 52.3 dB over 9 samples, sample 6 gave no figure |
| ff, 85 C, 1.62 V | 41.9 dB over 9 samples, sample 6 gave no figure |

Splitting each response into the part that flips with the DAC code and the part that does not (4 high and 3 low against 3 high and 4 low) shows where the rest comes from. Without mismatch the DAC part is 50.7 dB at ss_hot and 45.2 dB at ff, 85 C, 1.62 V, and it is almost all the PMOS source half. The cascode xmpc has an intrinsic gain near 50, so its source sp1 moves by 18 mV per volt of VDDA against the supply, and that charges the capacitance at sp1 (mostly the cascode's own gate capacitance). A probe in a scratch copy of the cell read 30 nA/V in the cascode and 7 nA/V in the unit device. A longer cascode (W=32, L=4) made it worse (44.6 dB at ss_hot), and so did a shorter one (W=8, L=1, 49.4 dB). A longer unit device (W=43, L=16) changed nothing, nor did ideal gate lines (within 1.3 dB), nor quiet select lines. With mismatch the code-independent part adds to it.

## Output common mode under mismatch

### What failed
Sample 6 tripped the bench's check at ff_hot, with the output common mode 50.2 mV from VCM, and the same sample was 47 to 53 mV off at every corner. Over the ten samples the offset spread with a sigma of about 24 mV.

### Cause
In a scratch copy of the bench deck we put a 1 mV source in series with each opamp gate in turn (ff_hot, no mismatch) and read the change of the output common mode. Three devices set almost all of it: the load-bias mirror xmb1 (7.8 mV per mV), its PMOS diode xmb2 (8.2 mV per mV) and the tail xmt (6.0 mV per mV). The CMFB corrects only the difference between the load current and the tail and CMFB currents, so an error in any of these moves the output. Each of the three was one mismatch draw. xmb1 is a single W=5, L=1 unit and xmb2 a W=28.5 device, and xmt was written as m=12 of the unit. The kit's models give every copy of an m= instance the same draw, scaled to the area of one unit, so the twelve copies did not average. With the kit's threshold coefficients these three come to about 17 mV sigma.

### Fix
- The tail and the CMFB tail are twelve and eight separate units (xmt with xmtu1 to xmtu11, xmct with xmctu1 to xmctu7), so their draws average.
- The load bias now runs at 80 uA from eight separate units (xmb1 with xmb1u1 to xmb1u7) into an exact copy of one load half and its cascode (xmb2 as xm9a, xmb2c as xm7a), and xmb1c keeps the input device's density (W=106.667). The branch draws 70 uA more than before.
- An intermediate step with four units and a W=114 diode cut the spread to 9.5 mV sigma but left the mean at -9.5 mV (ff_hot), because a half-width copy does not scale exactly.

After both fixes and the CMFB change below, the output sits within 13.4 mV of VCM in every sample (table at the end), with a sigma of 7.1 to 7.7 mV.

## CMFB split

### What failed
At ss_cold sample 4 the code-independent part alone was 45.7 dB.

### Cause
We read the code-independent part, (A + B)/2 of the two codes, with a 1 mV gate offset on each device of the opamp, the hold and the DAC references in turn (ss_cold, no mismatch) and weighted each by the kit's sigma for its size. The CMFB halves xmc2 and xmc3 gave 1.5 mV/V each and the hold's sources xmhop and xmhon 1.4 mV/V each. Everything else stayed below 0.31 mV/V. At 500 kHz the CMFB must supply the current that moves the first-stage outputs with VDDA through the Miller capacitors, and any split between xmc2 and xmc3 turns that current into a differential error.

### Fix
The CMFB pair has four times the area: W=40, L=4 halves and a W=80, L=4 sense device. At ss_cold sample 4 the code-independent part rose to 53.6 dB and the response to 50.4 dB (scratch copy of the bench deck). The larger sense gate lowers the averaging pole, and pm_cmfb fell from 72.6 to 67.2 degrees at tt (`signoff sim signoff/hawcen.toml loop1 --corner tt`, before and after), while pm_diff and the differential crossover stayed at 104.5 degrees and 46.6 MHz. The longer halves also moved the mean output offset of the ten ff_hot samples from -8.4 to -2.6 mV.

Longer hold sources (W=7.2, L=8) changed the same sample by less than 0.1 dB, so the hold is unchanged.

## The DAC's source half

### What failed
With the opamp fixes above, ss_hot sample 7 still read 45.8 dB. Its code-dependent part alone was 50.4 dB, and 50.3 dB without mismatch.

### Cause
We put a zero-volt source in series with every branch of the cell in a scratch copy of the bench deck and read the currents at 500 kHz (no mismatch, 4 high and 3 low). Take the current that one cell steers to its side, less what its two dummies steer to the other side. That difference has a part in phase with VDDA and a part in quadrature, and the integrator turns the two into orthogonal outputs, so both must be small.

| corner | in phase | quadrature | code-dependent part |
|---|---|---|---|
| tt | 5.6 nA/V | 1.1 nA/V | 56.6 dB |
| ss_cold | 5.1 nA/V | -1.0 nA/V | 57.4 dB |
| ss_hot | 7.9 nA/V | 6.7 nA/V | 50.3 dB |
| ff_hot | 6.8 nA/V | 1.3 nA/V | 55.8 dB |

The part in phase is the source unit's current. Its drain sp1 lags VDDA by 16.4 mV/V at ss_hot, and the unit's output conductance (0.29 uS) turns that into current. Most of the lag is the cascode's intrinsic gain of 54, but 2.1 mV/V of it was the cascode-gate line vbpc itself. The seven cascodes' gate capacitance pulls that line toward their sources, and its 5 pF could not hold it. Another 2.3 nA/V came from 0.085 mV/V left on the unit's gate line vbp. With an ideal gate on the unit, the part in phase fell from 7.1 to 4.8 nA/V at the source unit.

The quadrature part is the capacitance at sp1. Because sp1 lags, the cascode's gate capacitance and the unit's drain charge in proportion to 1/A, which is largest at ss_hot, and the off dummy xmpd has no such path. At the other corners the lag is smaller and the two sides nearly balance.

To check the account, we drove the cascode gates in a scratch copy from an ideal line that moves 1.83 % more than VDDA, so that sp1 tracks the supply. The code-dependent part at ss_hot rose from 50.3 to 54.3 dB, and on the design as it now stands from 52.9 to 59.8 dB (59.8 dB at ss_cold). Sample 7 then read 49.4 dB, held by its code-independent part of 52.1 dB.

### Fix
- xcfpc is 20 pF instead of 5 pF, which holds vbpc to 0.56 mV/V of ripple at ss_hot.
- xcfp is 40 pF in two 20 pF parts instead of 20 pF, which leaves 0.051 mV/V on vbp.
- xmpd is W=18 instead of W=16. Its larger drain puts more current on the other side, against the quadrature part.

The filters then have corners of 8 kHz (vbp) and 16 kHz (vbpc). The bypass switches still short them during reset, and start-up reads 14.2 us at ss_cold. The DAC current and OTA1 are unchanged, so the centering was not fitted again. Per cell the difference is now:

| corner | in phase | quadrature | code-dependent part |
|---|---|---|---|
| tt | 4.5 nA/V | -1.2 nA/V | 58.8 dB |
| ss_cold | 3.9 nA/V | -2.8 nA/V | 58.3 dB |
| ss_hot | 6.6 nA/V | 4.0 nA/V | 52.9 dB |
| ff_hot | 5.3 nA/V | -0.7 nA/V | 58.2 dB |

### Attempts
Scratch copies of the bench deck, split into the two codes, no mismatch unless a sample is named:

| change | ss_hot | ss_hot, sample 7 | ss_cold |
|---|---|---|---|
| as the earlier round left it | 50.3 dB | 45.8 dB | 57.4 dB |
| ideal cascode-gate line at 1.0183 times VDDA | 54.3 dB | | |
| xcfp 40 pF, xcfpc 20 pF | 50.9 dB | | |
| the same and xmpd W=18 (kept) | 52.9 dB | 47.3 dB | 58.3 dB |
| the same and xmpd W=20 | 54.4 dB | 48.9 dB | 55.1 dB |
| kept change, 0.45 V across the unit (xrgp 100 kOhm) | 48.1 dB | | |
| kept change, 0.33 V across the unit (xrgp 72 kOhm) | 51.7 dB | | |
| kept change, ideal cascode-gate line at 1.0183 times VDDA | 59.8 dB | 49.4 dB | 59.8 dB |

xmpd at W=20 buys ss_hot at the expense of ss_cold, as in the earlier round's trial, because the current it cancels scales with 1/A and a junction does not follow that over corners. At W=18, with the lines stiffened, both corners gained. The 84 kOhm of xrgp is already near the best split between the unit and the cascode. More voltage across the unit lowers its output conductance but pushes the cascode toward the linear region, and less does the opposite.

A second cascode does not fit. At ss_hot the source half has 0.72 V from VDDA to the virtual ground, and the unit alone needs 0.24 V of saturation voltage. A W=8, L=0.5 cascode added below xmpc on an ideal gate left xmpc in the linear region and read 45.1 dB. It would also move the quadrature current to the new middle node rather than remove it, because the lowest cascode still sees the whole supply swing on its drain.

The cure that follows the cascode's gain over corners is an active line that holds sp1 at a fixed drop below VDDA at 500 kHz, as the ideal line above did. One way is a replica of the unit and cascode with its drain held low and a small amplifier on vbpc. It is not built, because its operating point has to stay clear of the cascode's headroom at ss_cold, and its effect on the DAC pulses has to be checked in the tone runs.

## Where it stands
Whole psrr bench, `signoff sim signoff/hawcen.toml psrr --corner C --samples 10`, schematic, with the opamp and the DAC as they now stand:

| corner | worst of 10 | before this change | output offset from VCM |
|---|---|---|---|
| tt | 53.0 dB (sample 6) | 49.5 dB | -12.1 to 9.5 mV |
| ss_cold | 49.5 dB (sample 4) | 49.0 dB | -11.2 to 9.4 mV |
| ss_hot | 48.1 dB (sample 5) | 45.8 dB | -11.6 to 10.1 mV |
| ff_hot | 52.9 dB (sample 6) | 49.8 dB | -13.4 to 9.2 mV |

Every sample meets 46 dB, with 2.1 dB to spare at ss_hot. Note that an added device changes the order of the mismatch draws, so a sample number names another draw after each such change. The second part of xcfp did this too. With xcfp as one 40 pF device, and so the same draws as before this change, the worst samples read 51.3, 49.9, 47.3 and 51.5 dB at tt, ss_cold, ss_hot and ff_hot, and the sample columns in the attempts above use those draws.

With the same design, loop1 gives 106.9 degrees for pm_diff and 67.2 degrees for pm_cmfb at tt, headroom at ff_hot gives 106.1 mV for the opamp and 99.0 mV for the DAC, and startup at ss_cold settles in 14.2 us (`signoff sim signoff/hawcen.toml` with each bench at that corner).

We also ran psrr with 10 samples at the three hot 1.62 V crossings through `run_command` of benches/crossings.py. The trim codes are the ones in doc/records/crossings.md (22, 22 and 54), because the trim search was not run again.

| crossing | worst of 10 | doc/records/crossings.md |
|---|---|---|
| sf, 85 C, 1.62 V | 47.8 dB | 45.3 dB |
| fs, 85 C, 1.62 V | 44.3 dB | 42.1 dB, sample 6 without a figure |
| ff, 85 C, 1.62 V, resistors and capacitors low | 43.3 dB | 41.5 dB, sample 6 without a figure |

Every sample now stays within 11.6 mV of VCM at these crossings. fs and ff at 85 C and 1.62 V still miss, and there the DAC part alone is 45.9 dB (fs, before this change) and 47.9 dB (after), with 10.6 nA/V in phase and 10.3 nA/V in quadrature per cell. The active cascode-gate line is the next step for them.

## After the comparators' offset trim

The psrr bench holds the quantizer for its ladder and load, so the comparators' trim devices and the quantizer's CAL gates changed the order of the mismatch draws, and each sample number names a new draw. The CI run of commit 71d74cc (`.ci/run` on a clean clone here) read:

| corner | worst of 10 | before the trim (CI run of 9af5ef0) |
|---|---|---|
| tt | 49.9 dB (sample 4) | 53.8 dB |
| ss_cold | 47.5 dB (sample 4) | 49.4 dB |
| ss_hot | 45.5 dB (sample 4) | 49.7 dB |
| ff_hot | 51.4 dB (sample 6) | 54.1 dB |

Sample 4 is the worst draw at three corners, and at ss_hot it misses the specification's 46 dB by 0.5 dB. The circuit of the first integrator and the bias cell did not change, so the design had less margin over the draws than ten samples showed. The row is listed in signoff/pending. The cure is the one that the crossings already ask for, an active cascode-gate line for the DAC's PMOS sources, so that the supply reaches the unit currents less.

### Attempt: an active cascode-gate line (not adopted)

A first cut of the active line was built in a scratch clone of commit c73f4b0, on the schematic only. A copy of the source unit and its cascode runs at the unit current from vbp, with its drain on a diode near the virtual grounds' level (0.91 V at ss_hot). An NMOS pair with a 10 uA tail and a PMOS mirror compares the copy's source with gp2 and drives vbpc through a follower in its own p-well, tied to its source (with its body at VSS the follower's gain was about 0.85, and the line tracked worse than a fixed gate). gp2 is then read unfiltered, so its sink copy needs the filtered line vbn and a cascode of its own, or gp2 lags VDDA by 13 mV/V at ss_cold. The vbpc filter, its reset bypass and the diode copy go, and the line draws about 24 uA more. Broken at the pair's gate, the line's loop has 24 to 29 dB of gain at 500 kHz and 61 to 66 degrees of phase margin over the four corners.

Without mismatch the bench's figure rose from 58.9, 58.6, 53.7 and 58.7 dB to 65.4, 62.2, 58.6 and 67.6 dB at tt, ss_cold, ss_hot and ff_hot, and sp1's ripple at ss_hot fell from 13.2 to about 3.3 mV/V. The worst of 10 samples (`signoff sim signoff/hawcen.toml psrr --corner C --schematic --samples 10`) read 51.1, 46.1, 47.5 and 52.0 dB. The new devices reorder the draws, and a scratch netlist that kept the draws of the present design read 47.5, 47.2 and 52.7 dB at ss_cold, ss_hot and ff_hot. Most samples gained 1 to 10 dB, but ss_hot sample 8 lost 5.0 dB and ff_hot sample 10 lost 3.8 dB, and the worst samples are held by the code-independent part (46.3 dB at ss_cold), which the line should not reach. How it does was not found. Headroom at ss_cold (53.4 mV for the opamp, 198.0 mV for the DAC), start-up at ss_cold (14.2 us) and loop1 at ff_hot (94.6 and 65.1 degrees) still met their rows. The tone, spectrum and blocker runs, the line's noise and the extracted core were not run, and the layout would need the copy in the unit and cascode rows, a matched pair and the follower in a deep n-well. The line is not in the design until the code-independent loss is understood.
