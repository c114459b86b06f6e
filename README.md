# pinpoint-sar

pinpoint-sar is a 10-bit, 5 MS/s differential SAR ADC hard macro for SKY130 at 1.8 V, made for the current-sense channel of a motor-control chip. Its bit cycles are self-timed by a timer-based asynchronous loop. A comparison that has not decided when the timer expires resets the comparator only, leaves its capacitor pair at VCM and raises that bit's time-out flag, and the remaining comparisons go on. The conversion therefore always ends in time and never leaves a capacitor half switched. A skipped comparison still costs its weight, because its bit reads 0 with its capacitor at VCM, so the code is low by about 2^(9-i) LSB for comparison i (256 LSB for the first). The flag marks such a conversion. How often it happens is the specification's error probability, which the error model will give once it is built. Every block is a hand-written SPICE subcircuit on the SKY130 PDK, and each is simulated as transistors in ngspice.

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

The last whole CI run before this commit was `.ci/run` on commit bb0484f in a clean clone with an empty HOME. It ended in SIGNOFF FAIL. The figures below are from that run (extracted core, other blocks schematic) unless a line says otherwise.

| Row | Limit | Worst | Where | Status |
| --- | --- | --- | --- | --- |
| Regeneration time constant, extracted comparator | at most 150 ps | 52.1 ps | ss_hot | met |
| Comparator noise, .noise estimate | at most 400 uV | 269.8 uV | ff_hot, 125 C | met (stretch 250 uV missed) |
| Code error after the gain and offset fit, typical | at most 1 LSB | 0.05 LSB | tt | met |
| Code error after the gain and offset fit, every corner | at most 1 LSB | 1.55 LSB | ff_cold | missed, listed |
| Full scale | 1.6 to 1.66 V | 1.609 to 1.641 V | ff_hot, ss_cold | met |
| Power at 5 MS/s | at most 300 uW | 261 uW | tt | met |
| Conversion-time margin, ss_hot | at least 20 ns | 45.6 ns | ss_hot | met |
| Conversion-time margin at 4.5 and 5.5 uA, ss_hot and ss_cold | at least 20 ns | 25.6 ns | ss_cold, 4.5 uA | met |
| Settle margin, every corner | at least 0 ns | 1.03 ns | ss_hot, 5.5 uA | met |
| Change of the time-out after an easy comparison | at most 5 % | 6.9 % | ss_cold | missed, listed |
| Race at TM = 01, ss_hot | 0 errors | 0 | ss_hot | met |
| Race at TM = 11 and 8 uA, other corners | 0 errors | 1 | ss_cold, ff_hot, ff_cold | missed, listed |
| Timer ramp reset | at most 0.2 ns | 0.205 ns | ss_cold | missed, listed |
| Timer cycle, 30 mismatch samples | at most 9.9 ns | 9.93 ns | ss_cold | missed, listed |

Two benches failed in that run for reasons of the bench, and were mended after it. The sampler bench stopped at ss_cold under KLU and is back on the default solver. Afterwards it met `sampler_settling` at all five corners (worst 0.018 LSB at ss_cold, `signoff sim` on commit 390098e). The forced time-out bench lost its tap settings between runs. It was mended after that run and met `forced_timeout` at all five corners (`signoff sim` on the working tree of this commit). The whole CI was not run again after those two changes. Every open item stands in `signoff/pending` with its reason.

## Running it

You need ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (its `PYTHON_EXE` must import PyYAML), and the `signoff` command. The make targets install the Python packages of `requirements.txt` themselves. `signoff` is the project's sign-off tool and the project cannot be signed off without it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items that CI prints.

One conversion run at the typical corner, which prints each input, its code and the figures:

    make convert

The tests, which are the unit tests of the measurement scripts followed by the whole sign-off of the drawn core (`signoff/core.toml`) and of the converter (`signoff/sar.toml`):

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints the wall and CPU time that `make test` took, and prints the pending list. The CI run of commit bb0484f took 46 minutes of wall time and 281 CPU-minutes on 8 cores for `make test`, as its own log prints. Both exceed the aims of 40 minutes and 180 CPU-minutes. The forced time-out bench at tt ran into its 30-minute limit in that run and accounts for part of it. On a 2-core machine a run of this size would not finish within CI's 120 minutes.

You can run one bench at one corner with `make bench BENCH=regen CORNER=ss_hot`, and draw the core with `make layout`. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that no CI corner covers (`sweeps/crossings.toml`), and `doc/crossings.md` records what it gave.
