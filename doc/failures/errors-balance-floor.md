# Errors bench balance run decided before the time-out

The errors bench bisects the balance point of the extracted core and then runs the core at that point, which must reach TOUT before RDY. At tt the run decided first in every attempt, because the simulator's floor ends a balanced comparison long before the normal time-out. Near the floor the decision time no longer grows with the bisection and jumps by tens of picoseconds from one trial to the next. The cause is the solver's tolerances, not the circuit.

| Attempt | Change | Run | Decision at the balance point | Time-out |
| --- | --- | --- | --- | --- |
| 1 | Bisection of dv from ±1 mV in 24 steps, TM = 00 | standalone deck at tt, project reltol 1e-4 | 1.90 ns after CLKC | 3.65 ns (TM = 00) |
| 2 | The balance run at the shortest tap, TM = 11 | `signoff sim` errors at tt, working tree | 1.81 ns | 2.17 ns (TM = 11) |
| 3 | A second stage bisects a fine offset above the bracketed dv, since a control variable keeps six digits (1e-10 V at 61 uV) | `signoff sim` errors at tt, working tree | 2.02 ns | 2.17 ns (TM = 11) |

A deck with reltol 1e-6 took 2.5 times as long and ended near 1.9 ns with a six-digit bisection, so a tighter tolerance was not taken further.

## Fix

The check now runs at the production test's shortest tap and largest IBIAS, TM = 11 and 8 uA, where the time-out is 1.74 ns at tt and lies inside the range of decision times that the simulator resolves at the balance point. The balance point moves by tens of nanovolts with the tap and IBIAS, because the timer's ramps kick the comparator differently. At tt it lay at 61.53 uV at TM = 00 and 5 uA, at 61.39 uV at TM = 11 and 5 uA and at 61.32 uV at TM = 11 and 8 uA. A balance point taken at 5 uA decided 1.645 ns after CLKC at 8 uA, before the time-out. The bench therefore bisects the balance point at the normal time-out for the decision times, and bisects it again within 1 uV at TM = 11 and 8 uA for the check.

TOUT holds RDY low about 0.13 ns after it rises, so a decision at the simulator's floor can still raise RDY just after TOUT. The register cell refuses such a capture once its time-out flag has set (race bench). The check therefore requires TOUT before any RDY, and the bench fails otherwise. At tt the run at the balance point reached TOUT at 1.735 ns and RDY followed 39 ps later (`signoff sim` errors at tt, commit f3713de). At the other corners RDY followed TOUT by 2 to 253 ps, the most at ss_hot, where it was a runt of 1.2 V.

## Missed at ff_cold, then mended

At ff_cold the check failed. The search at TM = 11 and 8 uA ran its 15 steps and every trial decided before TOUT. The run at the last point raised RDY 1.459 ns after CLKC, while TOUT came at 1.550 ns (`signoff sim` errors at ff_cold, commit f3713de, and the CI run of commit d334c3c). The bench counts such a run in row balance_timeout and goes on measuring.

| Attempt | Change | Run | Decision at the balance point | Time-out |
| --- | --- | --- | --- | --- |
| 4 | 24 steps in the check stage, project tolerances | `signoff sim` errors at ff_cold, working tree | 1.468 ns | 1.550 ns |
| 5 | 22 steps, with reltol 1e-6 and vntol 0.1 nV in the check stage alone | `signoff sim` errors at ff_cold, working tree | RDY 13 ps after TOUT | 1.547 ns |

Attempt 4 showed that the six-digit variables no longer set the floor, since the offset then resolved to 1 pV and the decision time still stopped near 1.46 ns. The project's tolerances set it. Attempt 5 keeps them everywhere else and tightens them only for the check, which now runs last in the deck. Its trials take about twice as long, and only ff_cold runs all 22 of them.
