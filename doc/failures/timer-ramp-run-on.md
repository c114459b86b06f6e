# Timer ramps ran on past their trip

Three timer rows missed at ss_cold on the extracted core in the CI run of commit bb0484f. The ramp reset took 0.205 ns against 0.2 ns. One of 30 mismatch samples gave a cycle of 9.93 ns against 9.9 ns. The time-out after an easy comparison was 6.9% longer than an isolated one against 5%.

Each ramp kept discharging after its detector had fired. The time-out ramp fell from its trip near 0.75 V to about 0.45 V before CLKC fell, so the precharge had that much more to restore. The settle ramp ran on to 0 V, and in idle it sat there, so its mirror leg was in triode. When CLKC rose, that leg went back into saturation, and the change of its channel charge lifted the shared mirror gate by 21 mV at ss_cold. The gate took several nanoseconds to recover, so the first time-out after idle was about 7% short, and the following ones were not (loop bench, design-time runs).

The cycle's spread came mostly from the mirror reference, which sets both ramps at once. Its L = 2 device gave a sigma of 0.18 ns on the cycle at ss_cold. The settle detector was a standard inverter, which trips late at -40 C, so the cold cycle was 1.4 ns longer than the hot one.

| Change | Reason |
| --- | --- |
| Each leg is dumped to VDD once its detector has fired (series switches on EXPIREDB and SWAIT, dump switches on EXPIRED and SDONE) | No leg leaves saturation, and the time-out ramp stops near its trip |
| Weak pull-down on the settle ramp from SDONE | Latches the settle detector. Without it the stopped ramp and its detector found a balance at the trip point, the settle leg sat in triode, and the time-out after an easy comparison was 9.9% shorter at tt |
| Mirror devices from L = 2 to L = 4 | Less current spread |
| Low-threshold PMOS in the settle detector | The settle delay no longer grows at -40 C |
| XCT from 2.5 to 2.1 um and XCS from 1.7 to 1.2 um | Brings the time-out back to 3.8 ns and the settle delay back near 4.9 ns at ss_hot, since the ramps no longer get the kick |

The timer is now 119 um wide against 94 um. The figures below are from design-time `signoff sim` runs on the extracted timer.

| Row | Corner | Before | Now |
| --- | --- | --- | --- |
| timer_reset | ss_cold | 0.205 ns | 0.174 ns |
| timer_cycle_mismatch, worst of 30 | ss_cold | 9.928 ns | 9.688 ns |
| timer_cycle_mismatch, worst of 30 | ss_hot | 8.506 ns | 8.991 ns |
| timer_timeout_mismatch, least of 30 | ss_hot | 3.578 ns | 3.584 ns |
| timer_settle_mismatch, least of 30 | ss_hot | 4.328 ns | 4.718 ns |
| timeout_repeat | ss_cold | 6.9% | 0.46% |
| bias_conversion_time, 4.5 uA | ss_cold | 25.6 ns | 33.0 ns |
| bias_settle_margin, 4.5 uA | ss_cold | 2.11 ns | 2.19 ns |

The stopped time-out ramp idles just below its detector's trip until CLKC falls, about 0.8 ns. Its detector is not latched, because a latched ramp would fall to 0 V and slow the reset again.
