# Race bench aimed its bracket from a release before the decision

To cut the race bench's runs, its capture-edge bracket is now placed from the delay between the release of TFORCE and RDY, taken from one early run. The first cut took that delay from a release 1 ns before the reference time-out. At tt, TM = 11 and 8 uA, that release came 0.66 ns after CLKC rose, before the comparator had decided the 20 mV input, so RDY followed the comparator and not the release. The run gave a delay of 0.549 ns against 0.375 ns near the time-out, and the next run of the bisection raised RDY 220 ps before TOUT instead of 41 ps (`signoff sim` of the race bench at tt, working tree).

The delay is now taken from a release 0.5 ns before the reference time-out, where the comparator has decided at every corner and RDY still rises. In the last CI run the bench's own release at 0.45 ns before the time-out gave the same delay as the runs near the time-out within 2 ps at all five corners. The bisection still counts an error unless its own runs reach both a capture and a refusal, so a bracket that misses the edge fails the row.
