# Short time-out taps were all parasitic

The first timer took its test taps from the normal time-out ramp by switching capacitors out of it. The ramp node carries the 3 um precharge device, the wide leg switch and the junctions of the switched capacitors, so the shortest tap was 2.6 ns at tt with only 0.14 ns between taps. That leaves about 35 tau_reg before the time-out, where the production test counts nothing.

The taps now come from a second, small ramp with its own precharge and leg, selected by TM. Its node has only a few femtofarads of its own, so the taps sit near 1.1, 1.3 and 1.5 ns at tt (timer bench, schematic).

The same bench showed that the detector inverter trips near 0.6 V at ss_cold against about 0.9 V at the other corners, so the normal time-out is 5.3 ns at ss_hot and 7.3 ns at ss_cold. The conversion-time budget is taken at the shortest and longest of these.
