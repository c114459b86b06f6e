# Short time-out taps were all parasitic

The first timer took its test taps from the normal time-out ramp by switching capacitors out of it. The ramp node carries the 3 um precharge device, the wide leg switch and the junctions of the switched capacitors, so the shortest tap was 2.6 ns at tt (a design-time `signoff sim` run, schematic) with only 0.14 ns between taps. That leaves about 35 tau_reg before the time-out, where the production test counts nothing.

The taps now come from a second, small ramp with its own precharge and leg, selected by TM. Its node has only a few femtofarads of its own, so the taps end a comparison within about 1 ns. With TFORCE the time-out bench gives EOC 45.92, 44.61 and 43.48 ns after CLK falls at TM = 01, 10 and 11 at tt, against 99.80 ns at TM = 00, so the taps are 0.13 and 0.11 ns apart (CI run of commit 8a1e155, schematic).

The same bench showed that the detector inverter trips near 0.6 V at ss_cold against about 0.9 V at the other corners, so the normal time-out is 5.86 ns at ss_hot and 7.27 ns at ss_cold (budget bench, CI run of commit 8a1e155, schematic). The conversion-time budget is taken at the shortest and longest of these.
