# Comparator offset search: not in the logic's d_cosim model

## What failed

The first plan put the search into logic/hawcen_logic.sv. After reset the logic held CAL high for five falling edges, cleared or kept one bit of each comparator's code a clock, and drove the 35 trim lines itself. That is 53 outputs: seven selects, the 10-bit output code, CAL and 35 trim bits. In a 600 ns run of the whole modulator at tt (a scratch deck from benches/modulator.top_deck), comparator 2's code jumped between 8 and 24 and comparator 3's between 1 and 30 on every clock after the search had ended. During reset the codes read 16, 16, 24, 7, 0, 0, 2 instead of 16 everywhere.

The output vector was split over three wrappers, each a copy of the logic exposing 18 bits or fewer. ngspice then crashed (signal 11) at its first time step. It crashed the same way with three instances of one library, each told by two constant inputs which part to drive.

## Cause

Both come from vlnggen's Verilator shim (scripts/src/verilator_shim.cpp under ngspice's share folder, read here, not changed):

- Each output bit is read with `topp->name & (1 << i)`, a 32-bit int. A 53-bit port is a 64-bit word, so bit i reads bit i - 32 for i of 32 and above.
- `Cosim_setup` builds the Verilated context in a `std::unique_ptr` that is freed when the function returns, and keeps `previous_output` as one static table. One instance happens to work. A second one runs on freed memory and shares the first one's change table.

So a d_cosim model built by vlnggen can have one instance in a run, with fewer than 32 outputs. The logic's 17 outputs fit. The search's 36 do not.

## Fix

The search is a procedure at the IP's pins, as the capacitor-bank trim is. CAL is a pin: it holds the integrators in reset through the reset gate (RST_N low or CAL high) and puts the quantizer into its search state, with the inputs shorted and the references on VCM. CAL also enters the logic as a tenth input, and the logic then holds four DAC elements on and its pointer still. Without that, the excess-loop-delay DAC would follow the comparators' decisions during the search and move the shorted input between clocks. THERM then shows each comparator's decision at zero. The 35 CTRIM pins hold the codes. The datasheet gives the search:

1. Start every code at 16.
2. For each bit from the highest, wait four clocks and read THERM.
3. Clear the bit of each comparator that reads high, then set the next bit down.

The benches run that procedure on the quantizer and the bias cell (`search` in model/sample_parameters.py):

- The model bench runs it for every mismatch sample, and the sample's thresholds come from its ramp at the codes found.
- The whole-modulator benches run it at their corner without mismatch, and then hold the codes at the CTRIM pins.

