# Spectrum: in-band floor of the whole modulator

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

## Where it stands
The cause is not found, and the row is listed in signoff/pending with its figure. The model at tt, fitted from this design's block runs, keeps 69.6 to 70.7 dB and a quantizer peak of 84 to 91 % with no impairment while its loop delay is moved from 1 ns below to 1.5 ns above the measured 9.31 ns (a scratch run of model.sndr_bench's sndr and quantizer_peak), so a small error in the fitted delay does not explain the loss either. The next runs are the full spectrum bench at an out-of-band gain of 1.85 and a comparison of the transistor loop's response with the model's fit (the agreement bench that the specification asks for).
