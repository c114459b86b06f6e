# Time-out bench ran at the project's reltol

To let `make taps` run the time-out bench at reltol 1e-4 while CI runs it at 1e-3, the deck took its tolerance from a parameter, as `.options klu reltol={tolerance}`. In the CI run of commit 594c239 each forced conversion kept 2,907 points at tt, as at reltol 1e-4, against 1,370 in the run before. An `.options` line that holds a parameter is applied before the plain `.option` line of the project's settings, so the project's reltol of 1e-4 won. A small deck with both lines confirmed it. Each run then took twice as long, and under eight parallel runs the bench at ff_cold and ss_hot could not finish within its 30 minutes.

The deck now carries the parameter on a voltage source and sets reltol from it with `option` in its control block, which overrides both lines. At tt the first forced conversion kept 1,370 points again (design-time `signoff sim`). The bench's time-out is now 45 minutes, as for the race and errors benches.
