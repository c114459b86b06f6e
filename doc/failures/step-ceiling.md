# Step ceiling skipped the time-out pulse

To shorten the whole-converter benches, their transient step ceiling was raised from 0.1 ns to 2 ns. The convert bench gave the same codes at every corner. The time-out bench with TFORCE then lost the flags (CI run of commit 8d9635e, schematic) of nine bits in the first conversion at tt and ff_hot, and its EOC came after 62 ns instead of 100 ns.

A rerun that saved the loop nodes showed the cause. The time-out ramp falls linearly, so the truncation-error control let the step grow to 1.7 ns. The ramp crossed the detector's trip point inside one step, and the solver landed on the state after the whole loop had answered, with CLKC low, the ramp precharged and TOUT low again. TOUT, a pulse of a few gate delays, never appeared in the solution, so no flag was set.

Both benches are back on a 0.1 ns ceiling, below the width of the TOUT and RDY pulses. This was a simulation artifact, and the circuit was not changed. With the 0.1 ns ceiling every flag is set at every corner (CI run of commit 8a1e155, schematic). The register bench of the same run measures TOUT at 0.19 to 0.21 ns wide.
