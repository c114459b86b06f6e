# Errors bench balance run decided before the time-out

The errors bench bisects the balance point of the extracted core and then runs the core at that point, which must reach TOUT without RDY. At tt the run decided first in every attempt, because the simulator's floor ends a balanced comparison long before the normal time-out. Near the floor the decision time no longer grows with the bisection and jumps by tens of picoseconds from one trial to the next. The cause is the solver's tolerances, not the circuit.

| Attempt | Change | Run | Decision at the balance point | Time-out |
| --- | --- | --- | --- | --- |
| 1 | Bisection of dv from ±1 mV in 24 steps, TM = 00 | standalone deck at tt, project reltol 1e-4 | 1.90 ns after CLKC | 3.65 ns (TM = 00) |
| 2 | The balance run at the shortest tap, TM = 11 | `signoff sim` errors at tt, working tree | 1.81 ns | 2.17 ns (TM = 11) |
| 3 | A second stage bisects a fine offset above the bracketed dv, since a control variable keeps six digits (1e-10 V at 61 uV) | `signoff sim` errors at tt, working tree | 2.02 ns | 2.17 ns (TM = 11) |

The balance point lay at +61.39 uV at tt. A deck with reltol 1e-6 took 2.5 times as long and ended near 1.9 ns with a six-digit bisection, so a tighter tolerance was not taken further. The row stays failed until the balance run reaches a time-out, and the bench exits non-zero.
