# Comparator: offset above the estimate on the first sizing

## What failed

The first sizing aimed at 5 mV of input offset sigma from the Vth constants in models_global.spice. Thirty mismatch samples at tt gave between 6.9 and 8.5 mV (two draws), well above the estimate though still under the 10 mV design target.

## Cause

For sky130_fd_pr__nfet_01v8 the kit multiplies the mismatch term by factors in 1/l, 1/w and 1/(w*l). At w=1, l=0.15 the product is about 2.4, so the latch's cross-coupled nmos had about 20 mV sigma each, not 8.7 mV. The LVT and pfet models add their mismatch without these factors.

## Fix

The cross-coupled nmos went to w=2 l=0.5 and the latch inputs to w=8 l=0.5. The preamp input devices shrank to w=8 l=1 to bring the input capacitance down to 19 fF, with the tail current raised to 25 uA per pair to keep the preamp bandwidth. Adding the injected sensitivities device by device gives 5.5 mV, and 30 samples under signoff give 5.5 mV. Note that m= copies share one draw, which is why the mirrors use it and the matched pairs do not.
