# The test logic's first route took six and a half minutes

The first pass of the test logic through the OpenROAD flow used a core utilisation of 35% and a placement density of 0.55. Detailed routing began with 943 violations, most of them met1 spacing and shorts between the counters' chain nets, and needed 289 s to clear them. The whole flow took 6.6 minutes of wall time and 10.4 CPU-minutes on two threads, against an aim of a few minutes for the flow bench.

The core utilisation is now 25% and the placement density 0.45, which spread the 190 registers and their incrementers further apart. Detailed routing then began with 838 violations and ended with none after 153 s, and the whole flow took 4.3 minutes of wall time and 6.4 CPU-minutes. The timing after routing was met at both corners in either case.
