# pinpoint-sar

pinpoint-sar is a 10-bit, 5 MS/s differential SAR ADC hard macro for SKY130 at 1.8 V, made for the current-sense channel of a motor-control chip. Its bit cycles are self-timed by a timer-based asynchronous loop. A comparison that has not decided when the timer expires resets the comparator only, leaves its capacitor pair at VCM and raises that bit's time-out flag, so a metastable decision gives a small, bounded and countable error instead of a half-scale one. Every block is a hand-written SPICE subcircuit on the SKY130 PDK, and each is simulated as transistors in ngspice.

```
            CLK                                    IBIAS  TM1 TM0  TFORCE
             |                                       |      |       |
   VINP --[sampler]-- TOPP --+----------------------------------------------+
   VINN --[sampler]-- TOPN --+  core: comparator -> ready detector -> RDY   |
             |               |          ^  CLKC          |                  |
     start control           |          +-- loop gate <--+-- timer (TOUT)   |
             |               +-------------------|----------------|---------+
        SMP, CLR, EN               BP, BN, RDY, TOUT, CYC
             |                                   |
   CDAC P, CDAC N  <--  drivers  <--  P, N  <-- register cells 9..0 --> D9..D0, TO9..TO0, EOC
```

| Block | File |
| --- | --- |
| Sampler | `cells/sar_sampler.spice` |
| Capacitor DAC, one side | `cells/sar_cdac.spice` |
| Bottom-plate driver | `cells/sar_driver.spice` |
| Double-tail comparator | `cells/sar_comparator.spice` |
| Ready detector | `cells/sar_ready.spice` |
| Time-out and settle timer | `cells/sar_timer.spice` |
| Core (comparator, ready detector, timer, loop gate) | `cells/sar_core.spice` |
| Register cell | `cells/sar_cell.spice` |
| Start control and clear | `cells/sar_control.spice` |
| Top level | `cells/sar_adc.spice` |

The ports, the operation and the production test are in the [datasheet](doc/datasheet.md). The faults found in the plan and how the design answers them are in [the design review](doc/design_review.rst), and the design failures met on the way are in `doc/failures/`.

## Results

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

![One conversion at tt](doc/conversion.png)

The plot shows the differential top-plate voltage through the first conversion of the convert bench at tt, an input of +0.79 V, from the same CI run of commit 8a1e155 (schematic). `make plots` draws it again from the last sign-off run with `scripts/plot_conversion.py`, which needs matplotlib.

The error model, the SystemVerilog test logic with its flow, and the drawn and extracted core are not built yet. Their rows, and every other open item, stand in `signoff/pending` with their reasons.

## Running it

You need ngspice, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool and the project cannot be signed off without it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items that CI prints.

One conversion run at the typical corner, which prints each input, its code and the figures:

    make convert

The tests, which are the unit tests of the measurement scripts followed by the whole sign-off:

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME and prints the pending list. One whole CI run in a clean clone took 53.5 minutes on 8 cores (3,210 s, of which the specification benches took 48 minutes and the planted fault 5 minutes), over the aim of 30 minutes. The longest single job is the convert bench, which took 21 minutes at tt alone and about 30 minutes at ss_cold with the other benches running beside it.

You can run one bench at one corner with `make bench BENCH=regen CORNER=ss_hot`.
