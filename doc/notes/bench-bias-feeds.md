# Block benches fed from the bias cell

Every block bench now takes its bias the way the chip does. The bias cell runs from the bench reference (1.025 V and 0.775 V through 50 Ohm), and each of its outputs that the block under test does not use goes into the consumer's own reference device. VCM comes from the quantizer's ladder, and the integrators hold the corner's trim code from `netlist/trim_table.csv`. A plain deck cannot read that table, so loop1 and loop2 are now command benches (`benches/loop1.py`, `benches/loop2.py`) that write their deck with the code and print it as `trim_code`. The figure names are unchanged.

| bench | block's bias | other bias outputs | VCM |
|---|---|---|---|
| loop1 | IB1, IDACP, IDACN | IB2 into the second integrator's reference diode, IBQ into the quantizer | quantizer ladder |
| loop2 | IB2 | IB1 into the open-loop opamp copy, IDACP and IDACN into copies of the first integrator's reference devices, IBQ into the quantizer | quantizer ladder |
| comparator, offset | IBQ through a copy of the quantizer's mirror (output xmb6) | IB1, IB2, IDACP and IDACN into their consumers' reference devices, the other six mirror outputs into copies of the comparator's bias diode | ladder taps as before |

The comparator benches copy the quantizer's mirror instead of instantiating the quantizer, because we want the figures to keep their meaning: the delay and offset of one comparator at the outermost threshold, and `idd_ua` as that comparator's own supply current. The bias cell and the mirror sit on a source of their own for that reason. A unit test holds the copy equal to `netlist/quantizer.spice`. The comparator bench also prints `ib_ua`, the current that reaches the comparator's IB pin.

In loop2 the second integrator now gets R_g from the centering (`rg_l` in `netlist/centering.spice`) as at the top level, and the bias cell and ladder run from their own source, so `vdda_ma` is still the integrator's own current.

## Figures

The figures are on the schematic, from `signoff sim signoff/hawcen.toml BENCH --corner CORNER`, except the extracted row, which comes from `signoff run signoff/integrator1.toml` (its before column is the earlier record in `integrator1-layout.md`). The "before" column is the previous bench at tt: loop1 already had the bias cell but held trim code 32, and loop2, comparator and offset had an ideal 10 uA source (loop2 also took VCM from 0.9 V through 60 kOhm and code 32).

| figure | before, tt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| trim code | 32 | 25 | 6 | 2 | 55 |
| loop1 pm_diff_deg | 104.6 | 107.0 | 119.9 | 118.0 | 95.2 |
| loop1 pm_cmfb_deg | 72.6 | 72.6 | 75.3 | 74.7 | 70.1 |
| loop1 pm_diff_deg, extracted (first-cut wiring) | 107.8 | 110.0 | 121.1 | 119.9 | 99.3 |
| loop1 pm_diff_deg, extracted (reworked wiring) | | 108.9 | 120.9 | 119.6 | 97.4 |
| loop1 dm_crossover_mhz | 46.6 | 44.2 | 31.0 | 30.9 | 63.5 |
| loop2 pm_diff_deg | 86.0 | 86.2 | 88.3 | 88.0 | 83.5 |
| loop2 pm_cmfb_deg | 71.9 | 75.1 | 78.8 | 76.8 | 71.1 |
| loop2 op_offset_mv | 3.7 | 3.8 | 19.0 | 6.3 | 9.1 |
| loop2 a0_db | 75.7 | 75.8 | 72.7 | 73.5 | 77.2 |
| comparator ib_ua | 10 (ideal) | 9.94 | 6.88 | 9.84 | 14.08 |
| comparator delay_ns | 0.515 | 0.513 | 0.760 | 1.091 | 0.415 |
| comparator idd_ua | 57.0 | 56.9 | 41.2 | 54.4 | 76.3 |
| comparator kickback_mv | 11.0 | 11.1 | 8.3 | 5.5 | 15.2 |
| offset sigma, 30 samples (mV) | 3.62 | 2.97 | 3.16 | not run | 2.99 |

The old comparator bench was also run at the other corners. It gave 1.135, 1.128 and 0.383 ns of delay at ss_cold, ss_hot and ff_hot, with 54.3, 54.6 and 60.0 uA of supply current.

## What moved

The first integrator's differential margin follows the trim code. A smaller C1 code lowers the crossover (31 MHz at ss_cold with code 6) and raises the margin, and the larger code at ff_hot does the opposite. Its common-mode margin did not move. In loop2 the common-mode margin rose by 3 degrees at tt, and we did not trace whether VCM, the code or R_g moved it.

The comparator's bias current is no longer 10 uA at every corner. The fixed-gm cell gives 6.9 uA at ss_cold and 14.1 uA at ff_hot. At ss_cold the delay falls from 1.14 to 0.76 ns. The likely cause is the preamp's output level: with less tail current the outputs sit higher under their 28 kOhm loads and the latch starts with more drive (the comment on those loads in `netlist/comparator.spice` describes the same dependence the other way round). We did not trace it further. At ff_hot the delay rises from 0.38 to 0.42 ns and the supply current from 60 to 76 uA. Every row is still met, and the slowest corner for delay is now ss_hot (1.09 ns against 2 ns).

The offset sigma at tt went from 3.62 to 2.97 mV. The new deck places the bias cell and the mirror ahead of the comparator, so a seed most likely draws different mismatch for the comparator itself. A 30-sample sigma has about 13 % spread of its own, so the change is consistent with a different set of draws and is not read as an effect of the bias.
