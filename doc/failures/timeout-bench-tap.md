# The time-out bench lost its tap after the first run

The forced time-out bench runs one conversion for each of the four TM codes, with `alter` on the two tap sources between runs. Its first form read the supply for those sources as `$&supply`, a vector of the first run's plot. In the CI run of commit bb0484f ngspice stopped each `alter` after the first run with "&supply: no such variable", because `linearize` had made its own plot the current one. The later runs kept the first run's tap, and the errors in the run log failed the row forced_timeout at every corner.

The supply is now copied into a control variable with `set` after the first run, and `alter` reads it as `$supply`. A variable outlives the plot in which it was set. The bench was then run on its own at five corners in design-time `signoff sim` runs, and forced_timeout was met at all of them.
