# pinpoint-sar

pinpoint-sar is a 10-bit, 5 MS/s differential SAR ADC hard macro for SKY130 at 1.8 V, made for the current-sense channel of a motor-control chip. Its bit cycles are self-timed by a timer-based asynchronous loop. A comparison that has not decided when the timer expires resets the comparator only, leaves its capacitor pair at VCM and raises that bit's time-out flag, and the remaining comparisons go on. The conversion therefore always ends in time and never leaves a capacitor half switched. A skipped comparison still costs its weight, because its bit reads 0 with its capacitor at VCM, so the code is low by about 2^(9-i) LSB for comparison i (256 LSB for the first). The flag marks such a conversion. How often it happens is the specification's error probability, which the error model in `model/` gives from block simulations of the extracted core at each corner. Every block is a hand-written SPICE subcircuit on the SKY130 PDK, and each is simulated as transistors in ngspice.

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
| Loop gate (comparator clock, cycle end, capture block) | `cells/sar_loopgate.spice` |
| Core (comparator, ready detector, timer, loop gate) | `cells/sar_core.spice` |
| Register cell | `cells/sar_cell.spice` |
| Start control and clear | `cells/sar_control.spice` |
| Reference decoupling | `cells/sar_decoupling.spice` |
| Top level | `cells/sar_adc.spice` |
| Production-test logic | `rtl/sar_test.sv` |
| Error model | `model/sar_errors.py` |

The four blocks of the core are drawn by the scripts in `layout/`, one a cell, which write `build/gds/CELL.gds` with the KLayout Python module. `signoff/core.toml` holds them to zero DRC errors and an LVS match, and every bench that includes them simulates their capacitance-only extracted netlists. The other blocks are simulated from their schematics with estimated wire loads.

The ports, the operation and the production test are in the [datasheet](doc/datasheet.md). The faults found in the plan and how the design answers them are in [the design review](doc/design_review.rst), and the design failures met on the way are in `doc/failures/`.

## Results

The last whole CI run was `.ci/run` on commit 594c239 in a clean clone with an empty HOME. Its sign-off of the converter ended in SIGNOFF FAIL for one row. The time-out bench ran at the project's reltol of 1e-4 instead of its own 1e-3, because a parameter in its `.options` line lost to the project's setting, and under eight parallel runs it did not finish at ss_hot and ff_cold within its 30 minutes. Commit 2044f17 sets the tolerance in the deck's control block and gives the bench 45 minutes. A design-time `signoff sim` of the mended bench at tt gave the same EOC times as the bench at reltol 1e-3 in the CI run of commit d846111, and no error. No whole CI run of the mended commit was made. The figures below are from the run of 594c239 (extracted core, other blocks schematic, the model where the row says so).

| Row | Limit | Worst | Where | Status |
| --- | --- | --- | --- | --- |
| Regeneration time constant, extracted comparator | at most 150 ps | 52.1 ps | ss_hot | met |
| Comparator noise, .noise estimate | at most 400 uV | 269.8 uV | ff_hot, 125 C | met (stretch 250 uV missed) |
| Comparator offset sigma, 30 samples | at most 6 mV | 4.10 mV | tt | met |
| Code error after the gain and offset fit, typical | at most 1 LSB | 0.05 LSB | tt | met |
| Code error after the gain and offset fit, every corner | at most 1 LSB | 0.72 LSB | ff_cold | met |
| Full scale | 1.6 to 1.66 V | 1.609 to 1.642 V | ff_hot, ss_cold | met |
| Power at 5 MS/s | at most 300 uW | 287.1 uW | tt | met |
| Conversion-time margin, ss_hot | at least 20 ns | 45.2 ns | ss_hot | met |
| Conversion-time margin at 4.5 and 5.5 uA, ss_hot and ss_cold | at least 20 ns | 32.6 ns | ss_cold, 4.5 uA | met |
| Settle margin, every corner and at 4.5 and 5.5 uA | at least 0 ns | 1.55 ns | ss_hot, 5.5 uA | met |
| P(code error above 4 LSB), model | at most 1e-9 | 1.7e-17 | ss_hot | met (stretch 1e-12 met) |
| P(code error above 4 LSB) at 4.5 and 5.5 uA, model | at most 1e-9 | 1.5e-15 | ss_hot, 5.5 uA | met |
| Model decision time against the transistors | at most 10 % | 1.54 % | ss_cold | met |
| Balance run at TM = 11 and 8 uA times out | 0 errors | 0 | every corner | met |
| Taps in the count window for some IBIAS of 3 to 8 uA, model | 0 errors | 0 | every corner | met |
| Forced time-outs at every TM code, whole converter | 0 errors | 0 at tt, ss_cold and ff_hot | ss_hot and ff_cold gave no value | failed in that run, mended in 2044f17 |
| Time-out change after an easy comparison | at most 5 % | 0.85 % | ff_cold | met |
| Race at TM = 01 and at TM = 11 with 8 uA | 0 errors | 0 | every corner | met |
| Timer cycle, 30 mismatch samples | at most 9.9 ns | 9.75 ns | ss_cold | met |
| Timer ramp reset | at most 0.2 ns | 0.165 ns | ss_cold | met |
| Test logic bench and reset test | 0 | 0 | RTL | met |
| Test logic setup and hold slack, 5% derate | at least 0 ns | 15.4 and 0.22 ns | slow and fast Liberty | met |

Every other row of `signoff/sar.toml` was met at every corner in that run. The four planted faults `settle_capacitor`, `integrating_track`, `latch_threshold` and `wrapping_counter` were caught.

## Running it

You need ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (its `PYTHON_EXE` must import PyYAML), and the `signoff` command. The make targets install the Python packages of `requirements.txt` themselves. `signoff` is the project's sign-off tool and the project cannot be signed off without it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items that CI prints.

One conversion run at the typical corner, which prints each input, its code and the figures:

    make convert

The tests, which are the unit tests of the measurement scripts followed by the whole sign-off of the drawn core (`signoff/core.toml`) and of the converter (`signoff/sar.toml`):

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints the wall and CPU time that `make test` took, and prints the pending list. The CI run of commit 594c239 took 77 minutes of wall time and 516 CPU-minutes on 8 cores for `make test`, as its own log prints. The run of commit d846111 before it took 82 minutes and 509 CPU-minutes, and the runs of commits d334c3c and b0fb753 took 45 minutes and 262 to 271 CPU-minutes. The machine was slower on the day of the two latest runs. The convert deck at tt had taken 522 CPU-seconds alone in an earlier session, and on that day its first 150 ns alone took 93 s, which puts the whole deck near 1,000 s. All of them exceed the aims of 40 minutes and 180 CPU-minutes, and the item stands in `signoff/pending`. In the run of 594c239 the ngspice processes used about 474 CPU-minutes. The convert bench took 87 of them, the race bench 53, the errors bench 41 and the budget bench 38. The time-out bench took 125, against about 36 at its own tolerance in the run of d846111. With eight runs side by side each run took about 1.6 times its CPU time alone, which a smaller machine would not pay. On a 2-core machine a run of this size would still not finish within CI's 120 minutes.

You can run one bench at one corner with `make bench BENCH=regen CORNER=ss_hot`, and draw the core with `make layout`. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that no CI corner covers (`sweeps/crossings.toml`), and `doc/crossings.md` records what it gave. `make taps` runs the time-out bench at tt with reltol 1e-4, where its EOC differences read the production test's taps, and the datasheet gives what it printed.
