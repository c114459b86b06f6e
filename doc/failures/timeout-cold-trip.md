# Time-out long at cold

With every comparison timed out, EOC came 121.7 ns after CLK fell at ss_cold against 100.6 ns at ss_hot (time-out bench, CI run of commit 8a1e155, schematic). The budget bench gave a time-out of 7.27 ns at ss_cold against 5.86 ns at ss_hot, and a conversion-time margin of -1.2 ns at ss_cold with IBIAS at 4.5 uA. At ss, -40 C and 1.98 V the time-out grew to 7.6 ns and the margin to -5.0 ns.

The ramp detector was a standard inverter. At ss and -40 C the PMOS threshold is so high that at 1.62 V neither device has much overdrive near mid-rail, so the inverter had almost no gain where it should trip. Its output rose only once the ramp had fallen to about 0.64 V, about 1 ns late. A stand-alone timer bench at the design corners shows the effect in isolation (design-time ngspice runs, schematic).

| Detector | ss, -40 C, 1.62 V | ss, 125 C, 1.62 V | ss, -40 C, 1.98 V |
| --- | --- | --- | --- |
| standard PMOS, 54 fF | 7.41 ns, trip 0.64 V | 6.04 ns, trip 0.83 V | 7.87 ns, trip 0.90 V |
| low-threshold PMOS, 54 fF | 5.88 ns, trip 0.85 V | 5.59 ns, trip 0.90 V | 7.11 ns, trip 1.01 V |

A wider standard PMOS did not help, since the trip stayed at 0.66 V at ss, -40 C. The detector now uses a low-threshold PMOS (1 um by 0.35 um), which trips within 60 mV over the temperature range.

The time-out capacitor was then cut from 54 fF to about 29 fF, because the regeneration time constant at the slow corners is 30 to 34 ps on the schematic (regen bench) and not the 100 ps that the first sizing assumed. The sizing keeps T_g, the time-out less the decision time of a large input, at 40 tau_reg with an extracted comparator taken as 45 ps. The precharge device grew from 3 um to 4 um, so that the ramp is back at 0.9 VDD within 0.2 ns of CLKC falling at ss_cold too.

Once the timer was drawn its wiring set part of both ramps, and the capacitors were sized again for it (see the note on the timer's wiring). With the extracted timer and the other blocks as schematics, the budget bench now gives these figures (design-time `signoff sim` runs).

| Corner | IBIAS | Time-out | Settle delay | Forced conversion | margin_ns | settle_margin_ns |
| --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 4.5 uA | 4.02 ns | 4.08 ns | 84.0 ns | 46.0 ns | 1.10 ns |
| ss_hot | 5 uA | 3.72 ns | 3.83 ns | 78.3 ns | 51.7 ns | 0.85 ns |
| ss_hot | 5.5 uA | 3.47 ns | 3.63 ns | 73.7 ns | 56.3 ns | 0.64 ns |
| ss_cold | 4.5 uA | 4.35 ns | 5.10 ns | 97.5 ns | 32.5 ns | 2.11 ns |
| ss_cold | 5 uA | 4.03 ns | 4.76 ns | 90.7 ns | 39.3 ns | 1.77 ns |
| ss_cold | 5.5 uA | 3.76 ns | 4.47 ns | 85.1 ns | 44.9 ns | 1.49 ns |
