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

The four blocks of the core are drawn by the scripts in `layout/`, one a cell, which write `build/gds/CELL.gds` with the KLayout Python module. `signoff/core.toml` holds them to zero DRC errors and an LVS match, and every bench that includes them simulates their capacitance-only extracted netlists. The other blocks are simulated from their schematics with estimated wire loads.

The ports, the operation and the production test are in the [datasheet](doc/datasheet.md). The faults found in the plan and how the design answers them are in [the design review](doc/design_review.rst), and the design failures met on the way are in `doc/failures/`.

## Results

RESULTS_SECTION

## Running it

You need ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3, the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command. The make targets install the Python packages of `requirements.txt` themselves. `signoff` is the project's sign-off tool and the project cannot be signed off without it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items that CI prints.

One conversion run at the typical corner, which prints each input, its code and the figures:

    make convert

The tests, which are the unit tests of the measurement scripts followed by the whole sign-off of the drawn core (`signoff/core.toml`) and of the converter (`signoff/sar.toml`):

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints the wall and CPU time that `make test` took, and prints the pending list. CI_TIME_SECTION

You can run one bench at one corner with `make bench BENCH=regen CORNER=ss_hot`, and draw the core with `make layout`. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that no CI corner covers (`sweeps/crossings.toml`), and `doc/crossings.md` records what it gave.
