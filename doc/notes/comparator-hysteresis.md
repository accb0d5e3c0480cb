# Comparator: hysteresis from the SR latch load

## What failed

The first comparator drove the NAND SR latch straight from the StrongARM nodes ln and lp. At tt with 10 mV overdrive at the +187.5 mV threshold, OUT never left its first state, and the bench reported every second decision wrong.

## Cause

A NAND gate's input capacitance depends on the state it holds. With OUT low, the pull-down stack under ln had its lower device on and its source grounded, so ln carried the full channel capacitance, while the matching stack under lp floated. The heavier node falls more slowly, which favours the decision already stored. With a preamp gain near 1 this imbalance outweighed a 10 mV input. Kickback into the 22 kohm preamp loads made it worse, because the input pair enters triode while the latch discharges.

## Fix

An inverter now buffers each latch node, and a NOR SR latch follows, so ln and lp see equal loads that do not depend on the stored bit. The delay bench alternates the sign of the overdrive every period, so it would catch a return of this hysteresis.
