# OTA1 headroom over the output swing

## What failed
At ff_hot the first-stage PMOS cascodes xm7a and xm7b kept 81 mV of vds - vdsat with the output at rest, but went into triode as the output swung. The headroom bench (first integrator with the bias cell, DC servo on the input, differential output stepped from -0.6 to +0.6 V) read -99 mV on xm7a at 0.6 V differential. The same sweep at ss_hot found the output devices xm5a and xm5b in triode by 20 mV at the top of the swing. The opamp's incremental gain fell accordingly at the ends of the swing.

## Cause
The first-stage outputs sit one output-device Vsg below VDDA, and that Vsg moved by 0.27 V over the swing at ff_hot. Two things added up. The output device was short (L=0.35), so its threshold followed its drain voltage. The output sinks xm6a and xm6b (W=5, L=1 in weak inversion) had about 4 kOhm of output resistance at ff_hot, so their current rose from 214 to 357 uA with the output. On top of that, the load devices xm9a and xm9b were given 0.3 V, about twice what they need.

## Fix
- Output devices W=140, L=1: long for a steady threshold, wide so that they stay saturated at 1.2 V out from 1.62 V at the hot corners.
- Output sinks W=7, L=2 (m=20), the same current at tt with a far better output resistance.
- 18 kOhm (was 30 kOhm) in the PMOS cascode-gate generator, so the loads keep about 0.2 V, and 12 kOhm (was 18 kOhm) in the NMOS one, which hands 60 mV from the input pair to the NMOS cascodes at ss_hot.

The headroom bench now gives the smallest OTA1 margin as 89 mV at tt, 65 mV at ss_cold, 88 mV at ss_hot and 113 mV at ff_hot (`signoff sim signoff/hawcen.toml headroom`), and a scratch sweep of the crossed corners keeps every signal-path device of OTA1 at 61 mV or more. Two bias-generator devices stay below 50 mV at sf, -40 C, 1.62 V (xmb1c 25 mV and xmb5 49 mV), where the regular-Vt PMOS gate VBP sits at 0.4 V. They only set the copies of the bias current, so the bench does not count them. The loop1 bench gives pm_diff 104 to 112 degrees and pm_cmfb 55.9 to 57.3 degrees over the four locked corners (`signoff sim`, schematic).

We also tried 100 kOhm CMFB sense resistors with 1 pF across each, to take the sense network's 60 uA off each output at 0.3 V per side. That bought under 10 mV of margin, and the 1 pF on each output is outside the opamp model that the centering fits (the fit residual of the first integrator rose from 0.07 to 0.4 at tt), so the 5 kOhm sense resistors stay.
