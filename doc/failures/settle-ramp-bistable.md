# Errors bench idle runs that never compared

The errors bench starts some runs with IBIAS at zero, so that the core sits idle until the stimulus begins. In the drawn timer whose taps were shortened, every such run failed with a decision of the wrong polarity at both ends of the bisection, and the bench stopped. The first comparison had never begun.

With no bias current the settle ramp's keeper holds either state, and the operating point is bistable. Leakage alone chose the undischarged ramp, which holds SETTLED low, so the loop gate never released the first CLKC. The older timer had landed on the other state by chance (`signoff sim` errors at tt, working tree of the commit that bisects in one stage).

## Fix

The idle runs now start from `.nodeset v(xdut.xtmr.ramps)=0`, the state that every cycle leaves behind. The run at tt then gave a P(error) of 1.4e-31 and a model agreement of 1.32%, and ff_cold met the tap window from 7.04 to 7.55 uA (`signoff sim` errors at tt and at ff_cold, commit ffc7e29). The timer itself is not changed, since in the product IBIAS is on before the first conversion.
