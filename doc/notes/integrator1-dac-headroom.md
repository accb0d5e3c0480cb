# DAC cascode headroom

## What failed
At ff_hot the sink unit device xmns kept 20 mV of vds - vdsat and the source unit xmps 58 mV, against the 50 mV we hold every DAC device to over the virtual-ground range (0.9 V plus and minus 50 mV).

## Cause
The cascode gates come from fixed IR drops. xrgn and xrgp carry a unit current that is (VREFP - VREFN)/R_ref times the unit ratio, and they track R_ref, so the drop across the unit devices stays at about 0.36 V over every corner while their vdsat grows to 0.33 V (sink) and 0.29 V (source) at ff_hot.

## Fix
The NMOS side has room to spare, because the sink cascode xmnc kept more than 340 mV. xrgn went from 80 to 105 kOhm, which puts about 0.47 V across the sink unit. The PMOS side is tight at 1.62 V, so xrgp went only from 78 to 84 kOhm, which splits the margin more evenly between xmps and xmpc. The unit currents stay (VREFP - VREFN)/R_ref times their ratio, because the cascode gates do not set them.

A scratch deck forces both virtual grounds to 0.85, 0.90 and 0.95 V with the bias cell and the first integrator's DAC references in place, and reads vds - vdsat of every conducting device in a cell pointing each way (for example `@m.xdut.xdac0.xmns.msky130_fd_pr__nfet_01v8[vds]` and `[vdsat]`).

| corner | xmps | xmpc | xmns | xmnc |
|---|---|---|---|---|
| tt | 152 | 294 | 207 | 255 |
| ss_cold | 201 | 154 | 263 | 280 |
| ss_hot | 143 | 107 | 174 | 241 |
| ff_hot | 99 | 434 | 152 | 229 |
| ff, 85 C, 1.62 V | 94 | 75 | 148 | 232 |
| sf, -40 C, 1.62 / 1.98 V | 198 / 207 | 151 / 503 | 256 / 262 | 270 / 263 |
| sf, 85 C, 1.62 / 1.98 V | 139 / 146 | 104 / 460 | 163 / 167 | 235 / 231 |
| fs, -40 C, 1.62 / 1.98 V | 161 / 167 | 131 / 487 | 256 / 261 | 285 / 280 |
| fs, 85 C, 1.62 / 1.98 V | 98 / 103 | 79 / 437 | 164 / 168 | 238 / 235 |

Each entry is the smallest margin in mV over the three virtual-ground voltages (the sf and fs corners with nominal resistors and capacitors). The PMOS devices are tightest at 0.95 V and the NMOS devices at 0.85 V. The smallest is 75 mV on xmpc at ff, 85 C, 1.62 V.

The steering switches are driven from the rails, so the one that conducts is in triode by design (vds - vdsat between -270 and -730 mV, with vds of a few mV). Holding them in saturation would need select levels below the rails from the retiming drivers, which the cell does not have, so the table covers the unit and cascode devices only.
