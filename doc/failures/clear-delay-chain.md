# Clear delay chain spread

The first clear delay in the start control used four long-channel inverters (L = 2 um). It gave 6.2 ns at tt (a design-time `signoff sim` run, schematic) and ranged from 3.8 ns at ff_cold to 10.6 ns at ss_hot, outside the 1.5 to 4 ns that the register cells and the test logic allow.

The current of a long-channel inverter varies about three to one over process, supply and temperature, and no resizing brought the chain inside the window.

The chain now uses minimum short-channel inverters, each loaded by a transistor-gate capacitor. The register bench measures 1.72 ns at ff_cold to 3.70 ns at ss_cold (CI run of commit 8a1e155, schematic).
