# Spectrum: second harmonic of the whole modulator

## What failed
The spectrum bench read 51.8 dB at tt in the whole signoff run at commit 8265d06 (sndr_transistors, limit 66 dB). The design at commit 4ed4d7d read 72.6 dB from the transient and 70.4 dB with the front end's noise, and the model gives 66.0 to 68.4 dB at tt over its 10 samples. The front end's noise estimate is unchanged (49.6 uV in 1 MHz, the bench's .noise run at tt repeated by hand), so the transient itself lost about 20 dB.

Between the two commits the comparator was resized for offset (its preamp delay went from 0.7 to 1.14 ns), the centering moved from an out-of-band gain of 1.85 to 1.90, the first opamp's output stage and cascode generators were reworked for headroom, the input filter got its second pole, the DAC gate lines got their bypass during reset, and the top level got estimated wire loads.

## What was run
Short runs of the bench's own deck (reset, 6.2 us, 351 output samples from 0.7 us, KLU) with more nodes saved:

- The seven comparators decide as their inputs say. At each clock edge the quantizer input sits on the decided side of every threshold, except within about 8 mV of it, where the input moves during the preamp's delay.
- The first integrator's virtual ground carries the expected error of a finite-bandwidth integrator (a step of up to 37 mV differential a period), and its outputs swing 0.23 V (y1) and 0.42 V (y2) differential, well inside their range. Nothing clips.
- The DAC gate lines drift by 22 uV (vbp) and 32 uV (vbn) over the 6 us after reset, which moves the DAC current by a few hundredths of a percent. That is far too small for the loss.
- With the comparator of commit 4ed4d7d in the present loop, both integrators sat at their rails from reset for about 1.5 us (y1 at -1.66 V, y2 at +1.78 V differential) and then converted with the same swings as the present design. Why that comparator held the loop at the start was not traced.

Four more short runs swapped one change back each (the opamp's output stage and generators, the one-pole input filter, the top-level wire loads with the DAC cascode generators, the bypass). We judged them by a sine fit and a 1 MHz FIR on the residual, but the same estimator gives 40.9 dB for an ideal second-order 3-bit code stream that the bench's measure puts at 60.7 dB. Over 351 samples the filter lets too much of the shaped noise through, so those four runs decide nothing, and an in-band figure needs the bench's full 1024 samples.

## Full runs with KLU and a 1 ns step

Once the whole-modulator transients ran with KLU and a 1 ns step limit (doc/notes/transient-step.md), a full spectrum run took an hour of CPU, and a round of them ran side by side (`signoff sim signoff/hawcen.toml spectrum --corner tt` in scratch clones of commit faf7fa5, one netlist changed in each; the spectrum read from each record by a scratch script, Hann window, signal bins 4 to 6, second harmonic 9 to 11, third 14 to 16):

| run | SNDR, bench (dB) | second harmonic (dBc) | third (dBc) |
|---|---|---|---|
| present design | 51.8 | -52.0 | -65.4 |
| R_ref as eight units of R_in, OBG 1.85 (the trial in the pending list) | 52.2 | -52.3 | -71.1 |
| comparator of commit 4ed4d7d | 52.4 | -52.7 | -65.4 |
| integrator1 of commit 4ed4d7d | 53.1 | -53.2 | -69.4 |
| bias cell of commit 4ed4d7d | 52.6 | -52.8 | -68.8 |
| centering and trim table of commit 4ed4d7d | 52.1 | -52.2 | -73.8 |
| top level without its 20 estimated wire loads | 65.9 | -79.2 | -66.4 |
| flip-flop with matched Q and QB paths, wire loads kept | 65.6 | -73.2 | -66.6 |
| the same, centering fitted again (see below) | 63.1 | -69.2 | -66.8 |

So the earlier reading of a raised floor was wrong: the figure is set by a second harmonic at -52 dBc, and it comes with the estimated wire loads of the top level (20 fF on each virtual ground and each of the 14 select lines, 40 fF on y1 and 60 fF on y2). The present design at 50 ps on the default solver read 51.77 dB in the CI run at commit 8265d06, and 51.78 dB here, so the step limit does not move it.

An even harmonic in a differential loop needs something that tells the two directions apart. The likely one is the retiming flip-flop: it makes QB with one inverter and Q with two, so on every DAC transition one output leads. All four switches of a DAC cell are PMOS, so when SEL rises both gates are low for a moment (both switches on), and when it falls both are high (both off, and the cascode's drain swings away and then dumps its charge into a virtual ground). The charge error of a transition then depends on its direction, and the number of transitions a period depends on the signal. The 20 fF loads slow the edges and widen that window. A run with a flip-flop whose Q and QB come from two matched paths (D and its complement each through their own master and slave, one inverter at each output), with every wire load kept, read 65.6 dB from the transient (65.0 dB with the front end's noise) and the second harmonic at -73 dBc (same kind of run, scratch clone of commit faf7fa5). That flip-flop is not in the design. It moves the loop delay at tt from 9.31 to 9.19 ns, and with the centering fitted again (R_eld 322175 against 324268 ohm, the trim codes unchanged; `make centering-install` in the scratch clone) the tone runs read a gain error of 4.86, 6.74, 7.54 and 1.96 % at tt, ss_cold, ss_hot and ff_hot (`signoff sim signoff/hawcen.toml tone` there), against 0.24 to 3.09 % with the present flip-flop: the output amplitude at tt fell from 0.520 to 0.496 of full scale for the same input. Why the DAC's gain moves that much with the edges was not traced. With Q and QB crossing at mid-rail, both PMOS switches of a cell are off around every transition in both directions, so the direction no longer matters, but the cascode drains still swing at each one. Its spectrum run after the new centering read 63.1 dB from the transient (62.8 dB with the front end's noise) and the second harmonic at -69 dBc, less than the 65.6 dB before the centering was fitted again.

A second trial keeps the two matched paths and ends them in cross-coupled NOR gates, so that each select line rises only after the other has fallen and both PMOS switches conduct through every transition, either way. The centering fitted to it chose OBG 1.85, with trim codes 28, 8, 4 and 59 and a loop delay of 9.40 ns at tt. Its tone runs read 0.82, 3.58, 3.11 and 2.20 % gain error at tt, ss_cold, ss_hot and ff_hot, close to the present 0.24, 2.43, 3.09 and 2.19 %, with quantizer peaks of 67 to 81 %. Its spectrum read 63.97 dB from the transient and 63.56 dB with the front end's noise (scratch clone of commit 17a768d with this flip-flop and its centering), with the second harmonic at -71 dBc and the third at -67 dBc. That flip-flop is now in the design (commit 92984e4), together with R_ref as R_in's unit, R_g in the first integrator and the first opamp's supply-rejection changes, and the centering fitted to all of it (OBG 1.85, codes 27, 7, 2 and 59). The tone gain then reads 0.29 to 1.22 %.

## The design as committed

The whole signoff run of the CI run at commit 9af5ef0 reads 68.26 dB from the transient and 67.27 dB with the front end's noise, against the 66 dB limit, with the second harmonic at -81 dBc and the third at -70 dBc. The row is met.

Full spectrum runs at tt (`signoff sim signoff/hawcen.toml spectrum --corner tt` in scratch clones, the whole run last):

| run | SNDR, transient (dB) | with the front end's noise (dB) | second harmonic (dBc) | third (dBc) |
|---|---|---|---|---|
| flip-flop with matched paths and NOR outputs alone, its own centering (above) | 63.97 | 63.56 | -71 | -67 |
| the same with R_ref as R_in's unit, its own centering | 62.57 | 62.27 | -77 | -63 |
| commit 92984e4 without the 14 select-line wire loads | 71.07 | 69.34 | -77 | -73 |
| commit 92984e4 with the NOR gates three times as wide, loads kept | 69.28 | 68.06 | -77 | -70 |
| commit 9af5ef0 (the same design as 92984e4), whole signoff run | 68.26 | 67.27 | -81 | -70 |

The harmonic columns come from a scratch script (Hann window, three bins each), the SNDR columns from the bench. Between the second and the last row the first opamp got its unit tails and larger CMFB pair, the DAC its stiffer gate lines, and R_ref and R_g moved into the first integrator, with the centering fitted again; the third harmonic fell by 7 dB. Which of these moved it was not traced. Note that the figure moves by 1 to 3 dB with changes that leave the block figures almost alone (the matched flip-flop lost 2.5 dB when its centering was fitted again, and the select lines' loads are worth 2 dB), so the 1.3 dB of margin is thin.

## Where it stands
The figures in this note were read with the earlier measure, which counted only bins 9 to 16 of the 16-bin band through a symmetric window and read the same records 2 to 4 dB higher than the present one (doc/notes/spectrum-measure.md). The differences between the runs of one table still hold, but none of their absolute figures can be set against the 66 dB limit. The present state of the row is in doc/notes/spectrum-dac-transitions.md.
