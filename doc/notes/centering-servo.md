# Centering: block runs found a railed operating point

The centering's first runs of the second integrator at ss_cold reported the outputs at 0.71 V instead of 0.9 V at trim code 0, and at 0.03 V at the other code on a second try. The operating point had the servo's input voltage at -21 V and the opamp railed, with OP equal to ON, which satisfies an ideal integrating servo just as well as the intended point.

The servo is now clamped to +-1 V (a tanh in the behavioural source), every node that matters has a nodeset at 0.9 V, and the run refuses to measure unless OP and ON sit within 50 mV of VCM. The servo's integral part also had a gain so high that it acted far above 1 kHz; its zero now sits a decade below the proportional crossover, which is below 1 kHz as the design review asks. The .noise estimate read 0.01 uV before this change and 45 uV after it.
