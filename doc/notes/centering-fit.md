# Centering: fit with negative summing weights

The first fit solved the summing weights by least squares with only their sum held to one. For some trim codes the best weights had a negative ELD share, which no resistor can realise, and the alternation between codes and weights then settled on code 0 with a residual of 94 %. In the time-domain model that loop was unstable.

Negative or vanishing weights are now penalised in the least-squares solve, so a code whose weights cannot be built is never chosen. Note also that the first integrator's transfer could not be fitted at all once the input filter was added (C1 came out at 0.11 pF); the fitted circuit now includes R_in in halves with the filter capacitor between them.
