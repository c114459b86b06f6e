# Errors bench ran without sign-off's start-up settings

The errors bench wrote its own `.spiceinit` into its run folder, with `num_threads=1` and `norefvalue` alone. ngspice reads a start-up file in the working folder instead of the one in `SPICE_USERINIT_DIR`, so every deck of the bench, and the noise decks that it runs in the same folder, ran without sign-off's `ngbehavior=hsa`, `ng_nomodcheck`, `numdgt=10` and `skywaterpdk`. Every other bench ran with them, so the error model's parameters came from a slightly different simulator from the one that judged the rest of the converter.

| Figure at ss_hot, 5 uA | Own start-up file | Sign-off's start-up file |
| --- | --- | --- |
| Balance point | 72.0475 uV | 70.3822 uV |
| Time-out, TM = 00 | 3.7678 ns | 3.7699 ns |
| Decision 10 uV above the balance point | 2.1463 ns | 2.1363 ns |
| tau_reg, latch fit 3 uV above the balance point | 50.47 ps | 50.45 ps |
| t_pre, same fit | 1.6997 ns | 1.6858 ns |
| P(code error above 4 LSB), model of commit c005765 | 1.653e-17 | 1.275e-17 |

The left column is `signoff sim` errors at ss_hot on commit c005765. The right one is the same at ss_hot on the working tree that removed the file, whose core deck also fits the latch below the balance point. Its last row is the model of c005765 applied to that run's parameters with the fit 3 uV above the balance point, as c005765 took them. Both runs simulate the extracted core and the other blocks as schematics.

## Fix

The bench writes no start-up file. Its decks and the noise decks run in sign-off's run folder with sign-off's start-up settings, which already set one thread a run. `scripts/noise.py` never wrote one.

## Slow race run under ngbehavior=hsa

With sign-off's start-up file one race run of the errors bench at ss_hot and 4.5 uA took 321 s against 7 s before. It was the last bisection step, released 544 ps before the time-out, and it ended refused with the cell at its rails, as it did before. ngspice kept 9,798 points against 632 for the step before it, with steps of about 0.3 ps from 7.7 ns to the end of the run, while no node moved faster than the settle ramp. The same deck took 11 s with sign-off's start-up file less `ngbehavior=hsa`, and more than 260 s less `skywaterpdk` alone, when it was stopped (standalone ngspice runs of the deck that the bench wrote, ss_hot, 4.5 uA, working tree of commit a916fef). The other race runs at ss_hot, 5 and 5.5 uA, took 6 to 25 s, and at ff_cold 7 s.

The race decks of the errors bench now integrate with Gear, as the race bench does for the same kind of stall. The same deck then took 5 s against 391 s with the trapezoidal rule, and both ended refused with RDY 1.4 ps apart (standalone ngspice runs with sign-off's start-up file, side by side). `signoff sim` errors at ss_hot on the working tree of this change gave a capture edge 40.2 ps before TOUT at every current and met every row of the bench there.
