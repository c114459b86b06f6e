# Taps read from EOC did not match the core's time-outs

In step 2 of the production test, each tap is taken as a tenth of the EOC difference with TFORCE set. In the CI run of commit d334c3c the time-out bench, on the whole converter, gave EOC differences of 0.996 ns from TM = 00 to 01 and 88 ps from TM = 01 to 11 at tt. The errors bench, on the core alone, gave 1.350 ns and 127 ps between its own time-outs from CLKC to TOUT. After the timer was changed to stop its tap ramp and to run the taps from eight mirror legs, design-time `signoff sim` runs at ff_cold still gave 88.4 ps from EOC against 112 ps between the core's taps. Fitted from EOC-read taps, tau_reg would have come out 20 to 30% low.

## The cause

The time-out bench ran at reltol 1e-3, and at that tolerance the simulator moves each forced cycle by tens of picoseconds at random. The circuit is not at fault. Each forced cycle consists of the CLKC-high time, from CLKC rising to TOUT rising, and the rest of the cycle, from TOUT rising to the next CLKC rising. The rest holds the loop gate's delay to CLKC falling, the settle delay and the set path to CLKC rising, and none of it depends on the tap.

The table gives the mean of each part over the ten cycles of one conversion. The converter rows come from the time-out deck as the bench had it, with CLKC and TOUT of the core recorded as well, in direct ngspice runs of the deck that `signoff sim` wrote (extracted core, other blocks schematic). The rig rows come from the errors bench's core rig (`benches/errors_core.inc`, reltol 1e-4, 20 ps step) run for 40 ns with TFORCE, in direct ngspice runs with the same models and extracted cells. The spread is the standard deviation of one cycle's part about the mean.

| Corner and deck | TM | CLKC high | Rest of the cycle | Spread of the rest | EOC |
| --- | --- | --- | --- | --- | --- |
| tt, converter, reltol 1e-3, 0.1 ns step | 00 | 3.6057 ns | 4.3284 ns | 36 ps | 77.963 ns |
| | 01 | 1.9697 ns | 4.2808 ns | 32 ps | 61.633 ns |
| | 10 | 1.8964 ns | 4.3283 ns | 34 ps | 61.302 ns |
| | 11 | 1.8332 ns | 4.3083 ns | 26 ps | 60.550 ns |
| tt, core rig | 00 | 3.6443 ns | 4.3202 ns | 1.4 ps | |
| | 01 | 1.9823 ns | 4.3009 ns | 3.3 ps | |
| | 10 | 1.9105 ns | 4.3009 ns | 3.1 ps | |
| | 11 | 1.8459 ns | 4.3011 ns | 3.1 ps | |
| ff_cold, converter, reltol 1e-3, 0.1 ns step | 00 | 3.5921 ns | 4.0720 ns | 25 ps | 74.683 ns |
| | 01 | 1.7081 ns | 4.0401 ns | 13 ps | 55.874 ns |
| | 10 | 1.6417 ns | 4.0554 ns | 27 ps | 55.320 ns |
| | 11 | 1.6067 ns | 4.0529 ns | 14 ps | 54.990 ns |
| ff_cold, core rig | 00 | 3.6904 ns | 4.0755 ns | 2.2 ps | |
| | 01 | 1.7399 ns | 4.0529 ns | 5.1 ps | |
| | 10 | 1.6736 ns | 4.0525 ns | 4.5 ps | |
| | 11 | 1.6280 ns | 4.0534 ns | 5.0 ps | |

In the core rig the rest of the cycle is the same at the three short taps within 1 ps, and about 20 ps longer at TM = 00, where the settle delay after the normal ramp is longer. In the converter at reltol 1e-3 the rest jumps by up to 110 ps from one cycle to the next, and its mean differs between the taps by up to 48 ps. Ten cycles of such errors are a few hundred picoseconds of EOC, against 1.37 ns of EOC between TM = 01 and 11.

The same converter deck at reltol 1e-4 and a 20 ps step, at tt, with TM = 01 and 11 run on their own, gave CLKC-high times of 1.9635 and 1.8272 ns, the rest 4.2919 ns at both with a spread of 2 ps, and EOC 61.560 and 60.173 ns. A tenth of that EOC difference is 138.7 ps, against 136.3 ps between the CLKC-high times and 136.4 ps between the rig's taps. TM = 00 in that deck gave 3.6254 ns high, 4.3118 ns of rest and EOC 77.894 ns.

## What remains in EOC

Two parts of EOC do not scale with the tap, and both are physical.

- EOC rises once TOUT of the last comparison has fallen, and TOUT falls only when the selected ramp has been precharged. The 4 um device restores the normal ramp quickly, and the 0.84 um device restores the tap ramp more slowly. At tt and reltol 1e-4, EOC came 0.46 ns later after the last TOUT at TM = 01 than at TM = 00, and 23 ps later at TM = 01 than at TM = 11, where no capacitor is switched in.
- The rest of the cycle is about 20 ps longer at TM = 00.

A tenth of the EOC difference from TM = 00 to a short tap is therefore about 30 ps less than the difference of the time-outs at tt, which does not matter, because the fit of step 4 takes its slope from the short taps alone. Between the short taps the end of the conversion makes the span from TM = 01 to 11 read about 2% long, so tau_reg fitted from EOC-read taps comes out about 2% high.

## The fix

The time-out bench records CLKC and TOUT of the core, and its script prints each tap's mean CLKC-high time and rest of the cycle beside EOC. The bench's row judges flags, bits and EOC alone, so in CI it stays at reltol 1e-3 and stops each run at EOC, which halves its time. Its EOC differences are then no tap measurement. `make taps` runs the same deck at reltol 1e-4 at tt, where the EOC-read taps match the core's time-outs as above. The production test keeps reading the taps from EOC. The errors bench's core and race rigs had their TOUT load cut from an estimated 50 fF to 38 fF, which gives the converter's CLKC-high time at tt, so that the rig's taps are no longer about 20 ps long.
