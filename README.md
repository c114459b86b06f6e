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

The last whole CI run before this commit was `.ci/run` on commit d334c3c in a clean clone with an empty HOME. Its sign-off of the converter ended in SIGNOFF FAIL, because the planted fault `latch_threshold` left the errors bench without a value at ss_cold instead of failing its row. That fault is now listed in `signoff/pending`, and the other open items were listed already. The figures below are from that run (extracted core, other blocks schematic, the model where the row says so).

| Row | Limit | Worst | Where | Status |
| --- | --- | --- | --- | --- |
| Regeneration time constant, extracted comparator | at most 150 ps | 52.1 ps | ss_hot | met |
| Comparator noise, .noise estimate | at most 400 uV | 269.8 uV | ff_hot, 125 C | met (stretch 250 uV missed) |
| Comparator offset sigma, 30 samples | at most 6 mV | 4.10 mV | tt | met |
| Code error after the gain and offset fit, typical | at most 1 LSB | 0.05 LSB | tt | met |
| Code error after the gain and offset fit, every corner | at most 1 LSB | 0.72 LSB | ff_cold | met |
| Full scale | 1.6 to 1.66 V | 1.609 to 1.642 V | ff_hot, ss_cold | met |
| Power at 5 MS/s | at most 300 uW | 286.7 uW | tt | met |
| Conversion-time margin, ss_hot | at least 20 ns | 46.0 ns | ss_hot | met |
| Conversion-time margin at 4.5 and 5.5 uA, ss_hot and ss_cold | at least 20 ns | 33.1 ns | ss_cold, 4.5 uA | met |
| Settle margin, every corner | at least 0 ns | 1.52 ns | ss_hot, 5.5 uA | met |
| P(code error above 4 LSB), model | at most 1e-9 | 1.4e-17 | ss_hot | met (stretch 1e-12 met) |
| P(code error above 4 LSB) at 4.5 and 5.5 uA, model | at most 1e-9 | 1.3e-15 | ss_hot, 5.5 uA | met |
| Model decision time against the transistors | at most 10 % | 1.55 % | ss_cold | met |
| Balance run at TM = 11 and 8 uA times out | 0 errors | 1 | ff_cold | missed, listed |
| Taps in the count window for some IBIAS of 3 to 8 uA, model | 0 errors | 1 | ff_cold | missed, listed |
| Time-out change after an easy comparison | at most 5 % | 1.35 % | ff_hot | met |
| Race at TM = 01 and at TM = 11 with 8 uA | 0 errors | 0 | every corner | met |
| Timer cycle, 30 mismatch samples | at most 9.9 ns | 9.69 ns | ss_cold | met |
| Timer ramp reset | at most 0.2 ns | 0.174 ns | ss_cold | met |
| Test logic bench and reset test | 0 | 0 | RTL | met |
| Test logic setup and hold slack, 5% derate | at least 0 ns | 15.4 and 0.22 ns | slow and fast Liberty | met |

Every other row of `signoff/sar.toml` was met at every corner in that run. The planted faults `settle_capacitor`, `integrating_track` and `wrapping_counter` were caught.

## Running it

You need ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (its `PYTHON_EXE` must import PyYAML), and the `signoff` command. The make targets install the Python packages of `requirements.txt` themselves. `signoff` is the project's sign-off tool and the project cannot be signed off without it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items that CI prints.

One conversion run at the typical corner, which prints each input, its code and the figures:

    make convert

The tests, which are the unit tests of the measurement scripts followed by the whole sign-off of the drawn core (`signoff/core.toml`) and of the converter (`signoff/sar.toml`):

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints the wall and CPU time that `make test` took, and prints the pending list. The CI run of commit d334c3c took 45 minutes of wall time and 271 CPU-minutes on 8 cores for `make test`, as its own log prints. A rerun on commit b0fb753, with the latch fault listed, ended in SIGNOFF OPEN and exit 0 after 45 minutes and 262 CPU-minutes. Both exceed the aims of 40 minutes and 180 CPU-minutes. The convert, race, budget, time-out, loop and errors benches take most of it. On a 2-core machine a run of this size would not finish within CI's 120 minutes.

You can run one bench at one corner with `make bench BENCH=regen CORNER=ss_hot`, and draw the core with `make layout`. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that no CI corner covers (`sweeps/crossings.toml`), and `doc/crossings.md` records what it gave.
