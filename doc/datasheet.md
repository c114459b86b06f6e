# pinpoint-sar datasheet

pinpoint-sar is a 10-bit, 5 MS/s fully differential successive-approximation ADC for SKY130 at 1.8 V. The input is sampled on the top plates of two binary-weighted MIM capacitor arrays, and VCM-based switching moves their bottom plates. The bit cycles are self-timed. Each comparison ends as soon as the double-tail comparator has decided, and a current-starved one-shot timer ends it after a fixed time-out when it has not. The time-out resets the comparator only. It never writes a bit, so a comparison that times out leaves its capacitor pair at VCM, sets that bit's time-out flag, and the remaining cycles go on.

Every figure in this datasheet is from a schematic simulation with estimated wire loads. No block is drawn or extracted yet.

## Ports

| Port | Direction | Level | Description |
| --- | --- | --- | --- |
| VINP, VINN | input | 0.5 to 1.3 V | Differential input around VCM, 1.6 Vpp full scale |
| VREFP, VREFN, VCM | input | 1.35, 0.45, 0.9 V | References and common mode, decoupled off the macro |
| CLK | input | CMOS | 5 MHz. High is the sampling phase, 45 to 70 ns |
| IBIAS | input | 5 uA ±10% | Timer bias current, sunk by the macro. 3 to 8 uA is allowed in the production test only |
| TM1, TM0 | input | CMOS, static | 00 is the normal time-out, and 01, 10 and 11 select the short test taps |
| TFORCE | input | CMOS, static | Holds the ready signal low, so that every comparison ends on the time-out |
| D9 to D0 | output | CMOS | Code, D9 is the MSB |
| TO9 to TO0 | output | CMOS | Time-out flag of each comparison |
| EOC | output | CMOS | End of conversion |
| VDD, VSS | supply | 1.62 to 1.98 V | |

## Operation

While CLK is high the input is tracked, every bottom plate is held at VCM and the loop is held off. About 2 ns after CLK rises (1.7 to 3.7 ns over the corners) the register cells and time-out flags are cleared. D and TO are valid from EOC until that clear, so you can register them on the rising edge of CLK. CLK falling starts the conversion. EOC rises after the tenth comparison.

The code is offset binary, and the transition from 511 to 512 lies at 0 V within the comparator offset. The full scale is 1.626 Vpp at tt, so +0.79 V converts to 1008 and -0.79 V to 14 (convert bench, schematic). At code centres a conversion ends about 54 ns after CLK falls.

You must keep IBIAS within 5 uA ±10% in normal operation. Both the time-out and the settle delay scale as 1/IBIAS, and the conversion-time and settle budgets hold at 4.5 and 5.5 uA (rows ``bias_conversion_time`` and ``bias_settle_margin``). Without IBIAS no time-out fires, so a metastable comparison holds the loop until the next sampling phase clears it.

## Performance

The figures below are from the sign-off run named in the README, on the schematic.

RESULTS

## Production test

The production test measures the regeneration time constant of each die from the rate of time-outs. You hold a DC input on the 511 to 512 transition, so that only the first comparison (D9) is hard, and proceed as follows:

1. Set IBIAS so that each of the three short taps (TM = 01, 10 and 11) gives between 10 counts and 10% of 65,536 conversions of D9 time-outs.
2. Keep IBIAS at that value. Set TFORCE, so that every comparison times out, and measure EOC against the falling edge of CLK at each of the four TM codes. A tenth of the difference between two codes is the difference of their time-outs.
3. Clear TFORCE and count the D9 time-outs at each short tap, in short interleaved blocks.
4. Fit ln(count) against the time-outs measured in step 2. The slope is -1/tau_reg.

You must measure the taps with the same IBIAS as the counts, because the taps scale as 1/IBIAS. Taps measured at another current give a wrong tau_reg in proportion.

The table gives EOC after CLK falls with TFORCE set and IBIAS at 5 uA, from the time-out bench of the sign-off run named in the README (schematic). The normal time-out is about 6 ns at tt, and the taps are 0.11 to 0.19 ns apart.

| Corner | TM = 00 | TM = 01 | TM = 10 | TM = 11 |
| --- | --- | --- | --- | --- |
| tt | 99.80 ns | 45.92 ns | 44.61 ns | 43.48 ns |
| ss_hot | 100.55 ns | 49.52 ns | 48.14 ns | 46.74 ns |
| ss_cold | 121.72 ns | 58.26 ns | 56.38 ns | 54.64 ns |
| ff_hot | 93.98 ns | 42.66 ns | 41.52 ns | 40.63 ns |
| ff_cold | 97.36 ns | 43.37 ns | 42.17 ns | 41.25 ns |

The tap spacing is 4 to 6 regeneration time constants at the slow corners, about twice what the count window of step 1 allows for all three taps at one IBIAS. Whether the taps fall in that window at each process corner has not been checked yet, because it needs the error model. The counter that tallies the time-outs is not built yet either.
