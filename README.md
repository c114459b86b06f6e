# pinpoint-sar

pinpoint-sar is a 10-bit, 5 MS/s differential SAR ADC hard macro for SKY130 at 1.8 V, made for the current-sense channel of a motor-control chip. Its bit cycles are self-timed by a timer-based asynchronous loop. A comparison that has not decided when the timer expires resets the comparator only, leaves its capacitor pair at VCM and raises that bit's time-out flag, and the remaining comparisons go on. The conversion therefore always ends in time and never leaves a capacitor half switched. A skipped comparison still costs its weight, because its bit reads 0 with its capacitor at VCM, so the code is low by 2^(9-i) ± 1 LSB for comparison i (255 to 257 LSB for the first). The ±1 LSB comes from the next comparison, which sees the same threshold again and decides at random. The flag marks such a conversion. How often it happens is the specification's error probability, which the error model in `model/` gives from block simulations of the extracted core at each corner. Every block is a hand-written SPICE subcircuit on the SKY130 PDK, and each is simulated as transistors in ngspice.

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

The last whole CI runs were `.ci/run` on commits 982f76e and f60205e, each in a clean clone with an empty HOME. The two commits differ only in how many simulations run at once, and their runs gave the same figures within 0.1%. Both ended in SIGNOFF PASS for the drawn core and for the converter, with every row met except the stretch row of comparator noise, and with the four planted faults caught. The figures below are from the run of f60205e (extracted core, other blocks schematic, the model where the row says so). Each of them is within 0.1% of the run of commit 594c239, and the time-out bench, which gave no value at two corners there, met its row at all five.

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
| Forced time-outs at every TM code, whole converter | 0 errors | 0 | every corner | met |
| Time-out change after an easy comparison | at most 5 % | 0.85 % | ff_cold | met |
| Race at TM = 01 and at TM = 11 with 8 uA | 0 errors | 0 | every corner | met |
| Timer cycle, 30 mismatch samples | at most 9.9 ns | 9.75 ns | ss_cold | met |
| Timer ramp reset | at most 0.2 ns | 0.165 ns | ss_cold | met |
| Test logic bench and reset test | 0 | 0 | RTL | met |
| Test logic setup and hold slack, 5% derate | at least 0 ns | 15.4 and 0.22 ns | slow and fast Liberty | met |

Every other row of `signoff/sar.toml` was met at every corner in that run. The four planted faults `settle_capacitor`, `integrating_track`, `latch_threshold` and `wrapping_counter` were caught.

## Running it

You need ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (its `PYTHON_EXE` must import PyYAML), and the `signoff` command. `scripts/setup.sh` installs the Debian packages and Python packages that are missing, and stops with a message where a tool that no package provides is missing. `make convert`, `make test` and `.ci/run` all run it first. `signoff` is the project's sign-off tool and the project cannot be signed off without it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items that CI prints.

One conversion run at the typical corner, which prints each input, its code and the figures:

    make convert

The tests, which are the unit tests of the measurement scripts followed by the whole sign-off of the drawn core (`signoff/core.toml`) and of the converter (`signoff/sar.toml`):

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints the wall and CPU time that `make test` took, and prints the pending list. These are the times that its log printed for `make test` on 8 cores.

| Commit | Simulations at once | Wall time | CPU time | Last line |
| --- | --- | --- | --- | --- |
| f60205e | 8 | 63 minutes | 407 CPU-minutes | SIGNOFF PASS |
| 982f76e | 6 | 79 minutes | 354 CPU-minutes | SIGNOFF PASS |
| 594c239 | 8 | 77 minutes | 516 CPU-minutes | SIGNOFF FAIL, time-out bench at the wrong tolerance |

All of them exceed the aims of 40 minutes and 180 CPU-minutes, and the item stands in `signoff/pending`. Commit 982f76e reads the kit with ngspice's `skywaterpdk` switch, which takes about a third off the set-up of each whole-converter run, and gives the sampler bench a current tolerance of 100 pA, which took its run at ff_hot from 748 CPU-seconds in the run of 594c239 to 100 in the run of f60205e. Six simulations at once cost less CPU time each, since they share the cache, but signoff's fault stage then gives each of the four faults one core. The latch fault then ran its five error-model corners one after another for 24 minutes, against 12 minutes with eight, two at a time. `make test` therefore runs one simulation a core, and `make test JOBS=6` runs six. In the run of f60205e the ngspice processes used about 375 CPU-minutes, as a script outside the project read them from /proc every 4 seconds. The convert bench took 87 of them, the race bench 48, the errors bench 43 and 22 more under the latch fault, the time-out bench 43, the budget bench 33 and the loop bench 20. The whole-converter benches take up to twice as long at ff_cold as at the other corners, as the failure note on slow ff_cold runs describes. A whole-converter run alone took 0.64 of the CPU time that it took with eight at once, so a 2-core machine would need about 135 minutes for the same work, past CI's 120. That is an estimate that no run has checked.

You can run one bench at one corner with `make bench BENCH=regen CORNER=ss_hot`, and draw the core with `make layout`. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that no CI corner covers (`sweeps/crossings.toml`), and `doc/crossings.md` records what it gave. `make taps` runs the time-out bench at tt with reltol 1e-4, where its EOC differences read the production test's taps, and the datasheet gives what it printed. `make supply` runs the supply bench at tt, which feeds each block through its own source and prints its charge per conversion, and the datasheet tables what it printed. `make yield` runs the linearity bench over 30 mismatch samples under each of the kit's two MIM mismatch figures and estimates the fraction of dies with a missing code, and `make wiring` runs the timer bench with the extracted wiring of its ramps 15% higher at ss_cold and 15% lower at ff_hot. The datasheet and `doc/crossings.md` record what they gave.
