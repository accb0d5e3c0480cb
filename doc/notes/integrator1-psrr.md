# First integrator supply rejection

## What failed
The first cut gave 36 to 49 dB from VDDA to the differential output at 500 kHz against the 46 dB limit. The DAC was the cause. With 4 cells high and 3 low, one unit's worth of PMOS current lands on VGN more than on VGP, so any part of that current that follows VDDA shows up as a differential signal. At 500 kHz, 3.8 nA/V of such current already gives 60 dB.

## Cause
Zero-volt probes in a scratch copy of the cell, and a bench that drives the two virtual grounds from ideal sources and compares a 4/3 code with a 3/4 code, found four paths:
- At ss_cold the cascode-gate generator ran out of room (VBPC at 0.26 V), so VBPC tracked VDDA only to 90 % and the source device's drain moved by 0.14 V per volt.
- The NMOS steering switches sit at 0.9 V with their gates at VDDA. At ss_cold they saturate, and their source then follows the supply by 0.8 V/V.
- The steering node sits at the virtual-ground voltage and couples to nodes that move with VDDA (the cascode drain junction, the off switch's gate), and that current goes to whichever side the cell points at.
- The off switch's gate-to-body capacitance couples the ripple of the select line (the retiming flip-flops run from VDDA) into the side the cell points at.

## Fix
The PMOS source is now a low-Vt W=32, L=12 device with a W=16, L=2 cascode, and the generator is a unit copy through 78 kOhm from VDDA into a cascode replica, so VBPC stays at 0.36 V or more at ss_cold. Both PMOS lines are filtered to VDDA and both NMOS lines to VSS. The sink's steering switches are PMOS devices with their gates low when on, so their resistance does not depend on VDDA. Every switch has its well on its steering node. Each half of the cell has a dummy steering node without current that is always steered to the other side, and the source dummy has a drain as large as the cascode's. Both virtual grounds then see the same coupling at any code.

The code-dependent injection is now 4 nA/V at tt and ss_cold, 8 nA/V at ff_hot and 12 nA/V at ss_hot, and at the hot corners it is the source device's finite output resistance. The residue in psrr.sp is mostly mismatch in the opamp. Supply ripple at the first-stage outputs needs a common-mode correction, and the split of the CMFB current between the two halves turns it into a differential error. The CMFB halves are now W=20, L=2, which moved the ff_hot minimum from 46.4 to 50.5 dB. psrr now gives 48.8 dB at the worst of 40 samples (ss_hot), so the 55 dB stretch is still open.
