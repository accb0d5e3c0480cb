# Whole-modulator transients: solver and step

## What failed
The CI run of commit 372109a did not finish within its 120 minutes. The whole-modulator transients (tone at four corners, tone_full, blocker and the 1024-sample spectrum) ran with a step limit of 50 ps (100 ps for the spectrum) on ngspice's default sparse solver. On this machine that costs 8 to 10 s of CPU a clock period, so the spectrum alone (1165 periods) takes 2.5 to 3 hours. The model bench's 40 samples run first, and the spectrum could only start after them.

## What was run
The spectrum bench's own deck at tt, cut short and run by hand with ngspice in a scratch folder (one thread each):

| solver | step limit | 0.6 us, CPU | accepted points |
|---|---|---|---|
| default | 50 ps | 383 s | 14454 |
| default | 100 ps | 310 s | 9260 |
| KLU | 100 ps | 215 s | 9531 |
| KLU | 200 ps | 148 s | 6724 |
| KLU | 1 ns | 122 s | 4888 |

With no limit given, ngspice limits the step to the print step, so "tran 50p T" runs as a 50 ps limit.

Then 1.5 us (82 clock periods after reset) with the integrator outputs and the quantizer input saved. Against the default solver at 50 ps (746 s), KLU with a 1 ns limit (252 s) and the default solver with a 1 ns limit (355 s) gave all 82 output codes the same. Before the end of the record the states agreed within 0.12 mV on y1 (out of a 550 mV span), 0.32 mV on y2 and 0.21 mV on the quantizer input, against its 62.5 mV step. The truncation-error control still cuts the step at the clock and DAC edges; the 1 ns limit only lets it grow between them.

The first decision after reset is taken with the quantizer input at zero, on the middle comparator's threshold, so it falls either way from one run to the next (KLU at 100 ps started with code 3 where the others gave 4) and the runs after it are not comparable code by code.

## Fix
benches/modulator.py sets KLU and a 1 ns step limit for every whole-modulator transient (tone, tone_full, blocker, spectrum). The model bench's threshold ramp walks its fine windows at 0.5 mV a period in place of 0.2 mV (doc/notes/model-sample-parameters.md).
