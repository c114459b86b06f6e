# Settle window too long

The first settle ramp was sized for 3.5 ns from its 13 fF capacitor alone. In the loop the window from TOUT to the next comparator clock was 4.75 ns at tt, because the detector, the loop latch and the clock buffer add about 1 ns. With every comparison timed out, ten cycles took 108 ns and left 21.8 ns before the next sample with the longest sampling phase of 70 ns (a design-time `signoff sim` run of the budget bench, schematic).

The settle capacitor is now 6.5 fF. The budget bench gives a window of 3.74 ns at tt and 3.84 ns at ss_hot, a forced conversion of 99.4 ns and a margin of 30.6 ns at ss_hot. The slowest DAC step at ss_hot is 2.98 ns, so the window still exceeds it by 0.86 ns (CI run of commit 8a1e155, schematic).
