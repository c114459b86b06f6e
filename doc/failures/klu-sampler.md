# KLU stopped the sampler bench at ss_cold

To shorten CI, the long transient decks were tried with `.options klu`. At tt the sampler bench gave the same figures with KLU as without it, to 1e-8 LSB, and took 249 s instead of 336 s (design-time `signoff sim` runs, schematic). In the CI run of commit bb0484f the same deck stopped at ss_cold with "Timestep too small" 1.2 us into the run, on the branch current of the clock source, and every later sample read its failing preset of 12,800 LSB.

The sampler bench is back on ngspice's default solver, with which it ran at every corner in the earlier CI runs. A deck keeps KLU only where a run at every corner has shown it to finish with unchanged figures. The dacstep bench was slower with KLU at tt and never had it.
