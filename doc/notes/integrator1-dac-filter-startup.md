# DAC gate filters at start-up

## What failed
The startup bench loaded the bias cell with stand-in diodes and left out the DAC gate filters in the first integrator (500 kOhm with 20 pF, tau = 10 us). From power-up the filtered PMOS gate has to fall about 0.9 V from VDDA, and settling to 2 % takes about six time constants, so the DAC unit currents were estimated to need about 59 us against the specification's 50 us.

## Cause
The filters set the time, not the bias cell. Their corners (16 kHz on the gates, 64 kHz on the cascode gates) are set by supply and noise rejection, so we keep them.

## Fix
Each filter resistor is shorted while RST is asserted: a transmission gate on the two PMOS lines and the NMOS cascode line, and an NMOS switch with a narrow PMOS beside it on the NMOS gate line. The PMOS switches have their wells on the line, because the lines sit mid-supply and the body effect left a first, regular-Vt version almost off (0.27 uA through it, and vbp still 43 mV from IDACP 8 us after the ramp at tt). The NMOS gate line first had an NMOS switch alone, which is off at ss_cold (1.62 V on its gate, 0.87 V on the line). The narrow PMOS keeps the coupling of its gate (at VDDA once RST falls) into that line small.

With the switches closed the lines follow the references at once. At ss_cold the references themselves take a few microseconds: the upper loop slews GA down at 2.5 uA into 3 pF, and the PMOS and NMOS references wait for each other's cascode-gate generators (xmgns takes IDACP, xmgps takes IDACN).

## Start-up bench
The bench (benches/startup.py) ramps VDDA, the references and the input common mode from 0 V in 1 us with every node at 0 V, holds RST_N low for 20 us after the ramp, and loads the bias cell with the first integrator (its DAC references, filters and bypass), the second integrator, the summing network and the quantizer. An eighth DAC cell on the first integrator's filtered lines is measured into the virtual grounds. It points opposite to the odd cell, so the DAC stays balanced. Every bias output and both halves of that cell must stay within 2 % of their final value from start_us on.

| corner | start_us | last to settle |
|---|---|---|
| tt | 6.2 | DAC sink |
| ss_cold | 20.0 | IDACP pin, a spike when the switches open; the DAC sink settled at 11.5 |
| ss_hot | 8.1 | DAC sink |
| ff_hot | 4.4 | DAC sink |

RST_N must therefore be held low for at least 15 us after the supply ramp ends. The bench holds it for 20 us. At ss_cold the charge the opening switches leave on IDACP moves the pin current by more than 2 % for a few nanoseconds, so there the figure reads the release time.
