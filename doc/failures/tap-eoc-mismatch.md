# Taps read from EOC do not match the core's time-outs

In step 2 of the production test, each tap is taken as a tenth of the EOC difference with TFORCE set. In the CI run of commit d334c3c the two measurements disagree at tt. The time-out bench, on the whole converter, gave EOC differences of 0.996 ns from TM = 00 to 01 and 88 ps from TM = 01 to 11. The errors bench, on the core alone, gave 1.350 ns and 127 ps between its own time-outs from CLKC to TOUT. If the taps were read from EOC, the fitted tau_reg would come out about 30% low.

The cause has not been found. One candidate is that, with TFORCE set, some part of each forced cycle in the whole converter does not scale with the selected tap. The datasheet states the disagreement, and the item is listed in `signoff/pending` until a bench finds the cause and the procedure or the circuit is mended.
