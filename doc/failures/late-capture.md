# Captures after the time-out

A decision near the balance point could still be captured long after the time-out. The register cell captures while RDY and its own ACT are high, and ACT stays high until CYC rises, so an RDY that came 420 to 750 ps after TOUT still set P or N (a bisected deck of the core, cell 9 and both 256-unit drivers at TM = 11, about 110 runs at tt, ss_cold and ff_hot, schematic). Its DAC step then started inside a settle window that had already begun, and left as little as 0.42 ns of margin at tt.

The loop gate now holds the ready detector's FORCE input high from TOUT as well as from TFORCE, so RDY cannot rise once the time-out has propagated to the ready detector. The race bench bisects the input on each side of zero and finds the capture edge 147 to 163 ps after TOUT at tt, 223 to 245 ps at ss_cold and 111 to 126 ps at ff_hot (design-time `signoff sim` runs at TM = 01, schematic). In each of those runs bit 9's capture nodes, P9, N9 and its bottom plates were at their levels at the end of the settle window, and the top plates had moved less than half an LSB in its last 0.5 ns.

On the drawn core the block was too slow. Its gate and inverters were minimum devices, and with their extracted wiring FORCE rose about 260 ps after TOUT at ss_hot. A comparator near balance then resolved while CLKC was falling, and RDY still captured up to 472 ps after TOUT. In that run the top plates were still moving 4.2 mV at the end of the settle window (race bench at TM = 01, ss_hot, extracted core, design-time run). The gate, its inverter and the ready detector's FORCE inverter are now three times minimum, and its NAND's FORCEB device is twice as wide. The latest capture at ss_hot is then 185 ps after TOUT, the first missed one 308 ps, and every run settles within half an LSB (same bench, extracted core).

At TM = 11 and 8 uA this still left a capture too late at ss_cold, and the register cell now refuses captures itself once its flag has set (capture-after-refusal-window.md).
