# Race bench stalled under KLU at ff_cold

The race bench gave no value at ff_cold with TM = 11 and 8 uA in the CI run of commit 6d16e51. ngspice had not finished the bench's first run after 20 minutes. The same deck at ff_cold with the default pulse of TM = 01 and 5 uA ended normally.

The first run holds TFORCE through the comparison, so every cycle of the conversion ends on the short time-out. Run alone, that reference run took 19 s up to 9 ns under KLU, never ended up to 16 ns, and took 33 s up to 16 ns with the default sparse solver (plain ngspice runs of the CI's deck). The cause inside KLU was not isolated.

The bench now uses the default solver. At tt it took 330 CPU-seconds for its 14 runs, with no error, the closest RDY 3.9 ps from TOUT, the latest capture 30 ps before TOUT and 0.23 mV of top-plate movement, against 1.9 ps, 37 ps and 0.21 mV with KLU (plain ngspice runs of the deck at TM = 11 and 8 uA).
