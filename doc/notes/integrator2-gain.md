# Integrator 2 opamp gain

The first opamp for the second integrator was a telescopic stage with NMOS cascodes, feeding PMOS output devices. With the 3.3 kOhm summing resistor on each output, the output stage only gives about 10 dB, and the first stage could not make up the rest at ff_hot. There the PMOS output device needs only 0.4 V of gate drive, so the first-stage PMOS loads sat at the edge of saturation and the open-loop gain fell to 57 dB against the 60 dB budget.

We moved to a folded-cascode first stage driving NMOS output devices. The first-stage output now sits one NMOS gate voltage above ground, which leaves room for cascodes on both sides, and A0 is now 73 to 77 dB at every corner.

A first try of the CMFB controlled only a quarter of the top current. The rest came from fixed mirrors whose drain voltages differ from their references, and the CMFB pair had to absorb that error, which put the output common mode 35 mV off at ss_cold. The CMFB now controls half of the top current and the PMOS cascode gate leaves about 0.35 V on the top sources, which brings the offset under 20 mV.
