# pinpoint-sar datasheet

pinpoint-sar is a 10-bit, 5 MS/s fully differential successive-approximation ADC for SKY130 at 1.8 V. The input is sampled on the top plates of two binary-weighted MIM capacitor arrays, and VCM-based switching moves their bottom plates. The bit cycles are self-timed. Each comparison ends as soon as the double-tail comparator has decided, and a current-starved one-shot timer ends it after a fixed time-out when it has not. The time-out resets the comparator only. It never writes a bit, so a comparison that times out leaves its capacitor pair at VCM, sets that bit's time-out flag, and the remaining cycles go on.

Every figure in this datasheet is from a schematic simulation with estimated wire loads, in the CI run of commit 8a1e155 that the README names, unless a line says otherwise. No block is drawn or extracted yet.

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

While CLK is high the input is tracked, every bottom plate is held at VCM and the loop is held off. About 2 ns after CLK rises (1.72 to 3.70 ns over the corners, register bench) the register cells and time-out flags are cleared. D and TO are valid from EOC until that clear, so you can register them on the rising edge of CLK. CLK falling starts the conversion. EOC rises after the tenth comparison.

The code is offset binary, and the transition from 511 to 512 lies at 0 V within the comparator offset. The full scale is 1.626 Vpp at tt, so +0.79 V converts to 1008 and -0.79 V to 14 (convert bench, CI run of commit 8a1e155, schematic). At code centres a conversion ends about 45 ns after CLK falls at tt.

You must keep IBIAS within 5 uA ±10% in normal operation. Both the time-out and the settle delay scale as 1/IBIAS, and the conversion-time and settle budgets hold at 4.5 and 5.5 uA (rows bias_conversion_time and bias_settle_margin, schematic). Without IBIAS no time-out fires, so a metastable comparison holds the loop until the next sampling phase clears it.

## Performance

The table is `spec/table.md` of the CI run of 2026-12-23 (23:18 to 00:11 UTC) on commit 8a1e155, a clean clone with an empty HOME. Every figure in it is from the schematic, with estimated wire loads, because no block is drawn or extracted yet. Rows without a figure belong to parts that are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code error at DC inputs after a gain and offset fit, typical corner | at most 1 | 0.65431 | LSB | tt | 0.65431 | 0.65431 | met on the schematic |
| Code error at DC inputs after a gain and offset fit, every corner | at most 1 | 0.65431 | LSB | tt | 0.025816 | 0.65431 | met on the schematic |
| Regeneration time constant, extracted comparator | at most 150 | 33.966 | ps | ss_hot | 30.162 | 33.966 | met on the schematic |
| Comparator input-referred noise, .noise estimate | at most 400 | 295.62 | uV | ff_hot temp=125 | 283.43 | 295.62 | met on the schematic |
| Comparator input-referred noise, .noise estimate (stretch) | at most 250 | 295.62 | uV | ff_hot temp=125 | 283.43 | 295.62 | missed on the schematic (stretch) |
| Comparator offset sigma, untrimmed, fixed-seed mismatch | at most 6 | 2.2882 | mV | tt, sigma of 30 samples | 2.2882 | 2.2882 | met on the schematic |
| Time left before the next sample after sampling and ten worst-case bit cycles | at least 20 | 30.624 | ns | ss_hot | 30.624 | 30.624 | met on the schematic |
| P(code error above 4 LSB), model with block parameters of the same corner | at most 1e-09 |  | per conversion |  |  |  | not measured |
| P(code error above 4 LSB), model (stretch) | at most 1e-12 |  | per conversion |  |  |  | not measured (stretch) |
| Model decision time against the transistors, worst of five input differences | at most 10 |  | % |  |  |  | not measured |
| Power from the 1.8 V supply and the timer bias at 5 MS/s | at most 300 | 213.04 | uW | tt | 213.04 | 213.04 | met on the schematic |
| Self-checking logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast Liberty corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast Liberty corners | at least 0 |  | ns |  |  |  | not measured |
| Violations left after routing | at most 0 |  |  |  |  |  | not measured |
| Settle delay less the slowest differential DAC step, every corner | at least 0 | 0.85548 | ns | ss_hot | 0.85548 | 2.3789 | met on the schematic |
| Differential full scale of the converter | at least 1.6 | 1.6127 | V | ff_hot | 1.6127 | 1.6386 | met on the schematic |
| Full-scale step error at the end of a 45 ns sampling phase into both arrays | at most 0.25 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Whole converter with TFORCE at each TM code: every flag set, no bit written, EOC reached | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Loop after a balance-point comparison and after an easy one: bits, flags and pointer | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Change of the time-out after an easy comparison against an isolated one | at most 5 | 4.2403 | % | ff_cold | 3.7594 | 4.2403 | met on the schematic |
| Core and register cell at +-0.05 LSB: exactly one of P and N sets | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Register cells, pointer and clear through whole conversions | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Conversion-time margin at both ends of the normal IBIAS range | at least 20 | 21.563 | ns | ss_hot ibias=4.5u | 21.563 | 38.057 | met on the schematic |
| Settle delay less the slowest DAC step at both ends of the normal IBIAS range | at least 0 | 0.59759 | ns | ss_hot ibias=5.5u | 0.59759 | 2.1571 | met on the schematic |
| Time that a VCM switch and a reference device of the 256-unit driver are both on | at most 0 | 0 | ps | tt | 0 | 0 | met on the schematic |

## Production test

The production test measures the regeneration time constant of each die from the rate of time-outs. You hold a DC input on the 511 to 512 transition, so that only the first comparison (D9) is hard, and proceed as follows:

1. Set IBIAS so that each of the three short taps (TM = 01, 10 and 11) gives between 10 counts and 10% of 65,536 conversions of D9 time-outs.
2. Keep IBIAS at that value. Set TFORCE, so that every comparison times out, and measure EOC against the falling edge of CLK at each of the four TM codes. A tenth of the difference between two codes is the difference of their time-outs.
3. Clear TFORCE and count the D9 time-outs at each short tap, in short interleaved blocks.
4. Fit ln(count) against the time-outs measured in step 2. The slope is -1/tau_reg.

You must measure the taps with the same IBIAS as the counts, because the taps scale as 1/IBIAS. Taps measured at another current give a wrong tau_reg in proportion.

The table gives EOC after CLK falls with TFORCE set and IBIAS at 5 uA, from the time-out bench of the same CI run (schematic). The normal time-out is about 6 ns at tt, and the taps are 0.11 to 0.19 ns apart.

| Corner | TM = 00 | TM = 01 | TM = 10 | TM = 11 |
| --- | --- | --- | --- | --- |
| tt | 99.80 ns | 45.92 ns | 44.61 ns | 43.48 ns |
| ss_hot | 100.55 ns | 49.52 ns | 48.14 ns | 46.74 ns |
| ss_cold | 121.72 ns | 58.26 ns | 56.38 ns | 54.64 ns |
| ff_hot | 93.98 ns | 42.66 ns | 41.52 ns | 40.63 ns |
| ff_cold | 97.36 ns | 43.37 ns | 42.17 ns | 41.25 ns |

The tap spacing is 4 to 6 regeneration time constants at the slow corners, about twice what the count window of step 1 allows for all three taps at one IBIAS. Whether the taps fall in that window at each process corner has not been checked yet, because it needs the error model. The counter that tallies the time-outs is not built yet either.
