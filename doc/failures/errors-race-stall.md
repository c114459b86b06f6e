# Errors bench stalled on a race run at the capture edge

In the CI run of commit d846111 the errors bench took 1,272 s at tt, against about 300 s at the other corners. Its sixth race run, the fifth step of the bisection around the capture edge, took 860 s, and each of the others took about 25 s. That release lay within 8 ps of the edge. The register cell's capture node PX stood at 0.66 V while ngspice cut its step to 0.13 fs, and the run kept 7,780 points against 853 for the run before it.

The bisection now takes four steps in place of five, a count and not a time limit. The edge is bracketed to 15.6 ps instead of 7.8 ps, and the model takes the whole bracket as the runt window, so the window can only grow and the error probability only rise.
