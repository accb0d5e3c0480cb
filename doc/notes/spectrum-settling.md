# Spectrum: the DAC gate lines after reset

## What failed
The first spectrum runs started their record 1 us after reset and showed a slow change of the loop's gain during the record. The record's start was moved to 2 us after RST_N, which hid part of it but fixed nothing in the design.

A scratch run of the spectrum deck at tt to 42 us with the gate lines saved (commit 251f817, trtol as committed) shows what happens. The output tone's amplitude, fitted through a Hann window over 6.4 us windows, rises from 0.5237 to 0.5265 of full scale between 0.3 and 30 us, a change of 0.54 % with a time constant near 10 us; over the spectrum record (2.2 to 18.6 us) it moves by 0.3 %. At the same time the DAC's gate lines drift:

| line | filter | at 0.3 us | at 2.2 us | at 10 us | at 20 us |
|---|---|---|---|---|---|
| vbn (sink) | 500 kohm, 20 pF | +2.38 mV | +1.86 mV | +0.89 mV | +0.32 mV |
| vbnc (sink cascode) | 500 kohm, 5 pF | +11.4 mV | +5.7 mV | +0.5 mV | 0 |
| vbpc (source cascode) | 500 kohm, 20 pF | -0.87 mV | -0.76 mV | -0.43 mV | -0.20 mV |
| vbp (source) | 500 kohm, 40 pF | +0.03 mV | +0.03 mV | +0.02 mV | +0.01 mV |

(each against its value at 40 us). The lines carry no ripple worth the name (vbn 3 uV peak to peak over four periods), so nothing pumps them while converting. The error is copied in at reset: the filter bypass is closed while RST is high, and under reset IDACN sits 2.4 mV and the NMOS cascode generator (gn1) 12 mV away from the levels they take once the loop converts. IDACN returns within 50 ns of RST_N rising, but the lines, let go at the same moment, keep the reset levels and take the filters' 11 and 2.5 us to forget them. The sink current follows vbn, so the DAC's gain drifts by the amount seen in the output.

## Fix
The bypass now has its own pin on the first integrator (BYP), driven by the logic: BYPASS is high while RST_N is low or CAL is high and for 64 falling clock edges after both have let go (logic/hawcen_logic.sv). For that first microsecond the loop converts with the lines shorted to the references, which by then hold their converting levels, so the lines are let go at the right level. RST still resets the integrators. The logic's unit test checks the 64 periods after reset and after a CAL pulse in the middle of the sequence.

## What was run after the fix
The same scratch deck on the new netlists with the bypass held by the logic (DAC cell still with its dummies, xtrtol 7), to 24 us, each line against its value at 23 to 24 us:

| line | at 1.3 us (bypass just open) | at 2.2 us | at 10 us |
|---|---|---|---|
| vbn | +0.11 mV | +0.10 mV | +0.04 mV |
| vbnc | +3.3 mV | +2.5 mV | +0.2 mV |
| vbpc | -1.38 mV | -1.26 mV | -0.55 mV |
| vbp | +0.02 mV | +0.02 mV | +0.01 mV |

The cascode lines still carry a few millivolts, which move the cell current very little, and the source and sink lines start within 0.11 mV. The output tone's amplitude, fitted as before over 6.4 us windows from 0.3 to 22.7 us, stays between 0.52649 and 0.52665 of full scale, a spread of 0.03 %, against the 0.54 % ramp before the fix. Four spectrum records of this netlist (1024 samples, phases 0 to 120 degrees) averaged bins 3 and 7 at -81 and -82 dBc, against -75 and -76 dBc over the eight records of the design before (doc/notes/spectrum-dac-transitions.md).

The IP's output is therefore valid once BYPASS falls, 64 clock periods (1 us) after RST_N rises with CAL low; doc/datasheet.md says so, and the spectrum record starts 2 us after RST_N.
