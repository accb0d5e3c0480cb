# Bias reference loops ringing

The two DAC reference loops were first compensated with capacitors from the amplifier outputs to the rails. Each loop looked fine alone, but the closed-loop response from VREFP to X peaked near 20 MHz at every corner, and the Tian loop gain crossed 0 dB three times with about 25 degrees of real margin.

The cause is the common mode of X and Y. R_ref carries only their difference, so for a common move both nodes are high impedance, and each loop then sees the compensation integrator in series with the node capacitance. Two integrators with no damping ring.

We now compensate each loop with a Miller capacitor from its own node (X or Y) to its amplifier output. At high frequency this ties X and Y to low impedance, the peaking is gone, and the reference bench reports 80 to 89 degrees on both loops.
