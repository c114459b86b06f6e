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

The four blocks of the core and the capacitor array are drawn by the scripts in `layout/`, one a cell, which write `build/gds/CELL.gds` with the KLayout Python module. Both sides of the DAC are the one drawn array. `signoff/core.toml` holds the core and `signoff/cdac.toml` the array to zero DRC errors and an LVS match, and every bench that includes them simulates their capacitance-only extracted netlists. The sampler, the drivers, the register cells, the start control and the reference decoupling are simulated from their schematics with estimated wire loads.

The ports, the operation and the production test are in the [datasheet](doc/datasheet.md). The faults found in the plan and how the design answers them are in [the design review](doc/design_review.rst), and the design failures met on the way are in `doc/failures/`.

## Results

The figures below are from `.ci/run` on commit 95c6066 in a clean clone with an empty HOME, on 8 cores. It ended in SIGNOFF PASS for the drawn core, for the drawn capacitor array and for the converter, with every row met except the stretch row of comparator noise, and with the five planted faults caught. The last column says what each figure was simulated on. "Core and arrays" means the extracted core and the extracted capacitor array on both sides, with the sampler, drivers, register cells, start control and decoupling as schematics.

| Row | Limit | Worst | Where | Status | From |
| --- | --- | --- | --- | --- | --- |
| Regeneration time constant | at most 150 ps | 56.8 ps | ss_hot | met | extracted comparator and ready detector |
| Comparator noise, .noise estimate | at most 400 uV | 288.2 uV | ff_hot, 125 C | met (stretch 250 uV missed) | extracted comparator |
| Comparator offset sigma, 30 samples | at most 6 mV | 2.72 mV | tt | met | extracted comparator |
| Code error after the gain and offset fit, typical | at most 1 LSB | 0.40 LSB | tt | met | core and arrays |
| Code error after the gain and offset fit, every corner | at most 1 LSB | 0.41 LSB | ff_hot | met | core and arrays |
| Full scale | 1.6 to 1.66 V | 1.608 to 1.652 V | ff_hot, ss_cold | met | core and arrays |
| Largest weight error of one array | at most 0.1 LSB | 0.025 LSB | ff_cold | met | extracted array alone |
| Most negative DNL, 30 samples | at least -1 LSB | -0.16 LSB | tt | met | extracted arrays, sampler schematic |
| Largest INL, 30 samples | at most 1 LSB | 0.16 LSB | tt | met | extracted arrays, sampler schematic |
| Power at 5 MS/s | at most 300 uW | 272.0 uW | tt | met | core and arrays |
| Conversion-time margin, ss_hot | at least 20 ns | 46.3 ns | ss_hot | met | core and arrays |
| Conversion-time margin at 4.5 and 5.5 uA, ss_hot and ss_cold | at least 20 ns | 33.9 ns | ss_cold, 4.5 uA | met | core and arrays |
| Settle margin, every corner | at least 0 ns | 1.41 ns | ss_hot | met | core and arrays |
| Settle margin at 4.5 and 5.5 uA, ss_hot and ss_cold | at least 0 ns | 1.18 ns | ss_hot, 5.5 uA | met | core and arrays |
| Sampler settling into both arrays | at most 0.25 LSB | 0.029 LSB | ss_cold | met | extracted arrays, sampler schematic |
| P(code error above 4 LSB) | at most 1e-9 | 1.6e-15 | ss_hot | met (stretch 1e-12 met) | model, core and arrays |
| P(code error above 4 LSB) at 4.5 and 5.5 uA | at most 1e-9 | 1.3e-13 | ss_hot, 5.5 uA | met | model, core and arrays |
| Model decision time against the transistors | at most 10 % | 3.84 % | ss_cold | met | model, extracted core |
| Model regeneration time shorter than the transistors' | at most 5 % | 1.69 % | ss_hot | met | model, extracted core |
| Balance point checks and the balance run at TM = 11 and 8 uA | 0 errors | 0 | every corner | met | extracted core |
| Short taps in the count window for some IBIAS of 3 to 8 uA, each decision counted as TO9 counts it, checked with taps measured at the IBIAS named | 0 errors | 0 | every corner | met | model, extracted core, register cell schematic |
| Flags of decisions 1 mV from zero at TM = 01 and 3 uA, ten comparisons | 0 errors | 0 | every corner | met | extracted core, register cells schematic |
| Forced time-outs at every TM code, whole converter | 0 errors | 0 | every corner | met | core and arrays |
| Time-out change after an easy comparison | at most 5 % | 1.07 % | ff_hot | met | extracted core |
| Race at TM = 01 and at TM = 11 with 8 uA, each side of the input | 0 errors | 0 | every corner | met | core and arrays |
| Timer time-out, 30 mismatch samples | at least 3.3 ns | 3.65 ns | ss_hot | met | extracted timer |
| Timer cycle, 30 mismatch samples | at most 9.9 ns | 9.59 ns | ss_cold | met | extracted timer |
| Timer ramp reset | at most 0.2 ns | 0.168 ns | ss_cold | met | extracted timer |
| Test logic bench and reset test | 0 | 0 | RTL | met | RTL |
| Test logic setup and hold slack, 5% derate | at least 0 ns | 15.4 and 0.22 ns | slow and fast Liberty | met | routed test logic |

Every other row of `signoff/sar.toml` was met at every corner in that run. The planted faults were caught for these reasons.

| Fault | Slip | Caught by | Figure with the fault |
| --- | --- | --- | --- |
| settle_capacitor | settle ramp capacitor drawn 5 um square | timer_cycle_mismatch | 14.20 ns at ss_cold |
| long_ramp_track | time-out ramp's met2 track run on over the mirror row, 12 fF that LVS cannot see | timer_cycle_mismatch | 10.22 ns at ss_cold |
| latch_threshold | latch PMOS pair drawn without its low-threshold implant | error_probability | 0.036 at ss_cold |
| bottom_line_under_bus | 256 weight's line run 60 um under the top plate's met5 bus, 4.4 fF that LVS cannot see | weight_error (`signoff/cdac.toml`) | 0.45 LSB at ff_cold |
| wrapping_counter | time-out counters wrap in place of holding at full count | logic_bench | 328 failures |

The drawn array moved the figures that include it from the CI run of commit 8acf9b0, which had schematic arrays with estimated wiring. Its top plate has 97 fF to VSS against the estimated 30 fF, so the attenuation fell from 36 to 23 units, and the full scale now lies 0.5% above its minimum and 0.5% below its maximum. The code error after the fit holds the quantization of the bench's eight inputs, which sit at code centres only for a full scale of exactly 1.6 V. An ideal converter with the tt full scale of 1.631 V gives the same eight codes and the same 0.40 LSB (a calculation from the bench's inputs). The largest code error at any corner fell from 0.86 LSB at ff_cold to 0.41 LSB at ff_hot. The worst DNL and INL over 30 samples are -0.16 and 0.16 LSB, against -0.12 and 0.16 LSB with the schematic arrays (`make yield` on commit 4e8c848), and each drawn weight carries a systematic error of at most 0.025 LSB. Each drawn unit is its own instance with its own mismatch, where the schematic array had one instance a weight. The settle margin at ss_hot and 5.5 uA fell from 1.46 to 1.27 ns, because the drawn bottom plates carry more wiring than the estimates. The timer's test-mode pair and its ramp capacitors of 2.2 and 2.15 um make the normal time-out about 0.13 ns longer at the slow corners than in the CI run of commit 92af2e4, so the error probabilities fell and the conversion-time margins lost about 1 ns (failure note "Early decisions set their flags at the short taps").

## Running it

You need ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (its `PYTHON_EXE` must import PyYAML), and the `signoff` command. `scripts/setup.sh` installs the Debian packages and Python packages that are missing, and stops with a message where a tool that no package provides is missing. `make convert`, `make test` and `.ci/run` all run it first. `signoff` is the project's sign-off tool and the project cannot be signed off without it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items that CI prints.

One conversion run at the typical corner, which prints each input, its code and the figures:

    make convert

The tests, which are the unit tests of the measurement scripts followed by the whole sign-off of the drawn core (`signoff/core.toml`), of the drawn capacitor array (`signoff/cdac.toml`) and of the converter (`signoff/sar.toml`):

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints the wall and CPU time that `make test` took, and prints the pending list. These are the times that its log printed for `make test`, each run in a clean clone on an idle machine. The run under `taskset -c 0,1` is the one that a 2-core machine would make.

| Commit | Cores | Wall time | CPU time | Last line |
| --- | --- | --- | --- | --- |
| 0ad8450 | 8, `make taps` running beside it for its first 15 minutes | 55 minutes | 338 CPU-minutes | SIGNOFF PASS |
| 9e50781 | 8 | 50 minutes | 306 CPU-minutes | SIGNOFF PASS |
| 94dfdff | 8 | 23 minutes | 151 CPU-minutes | SIGNOFF PASS |
| 92af2e4 | 8 | 25 minutes | 163 CPU-minutes | SIGNOFF PASS |
| 92af2e4 | 2, `taskset -c 0,1` | 78 minutes | 148 CPU-minutes | SIGNOFF PASS |
| 39f10ba | 8 | 23 minutes | 149 CPU-minutes | SIGNOFF PASS |
| 32abbc9 | 8 | 24 minutes | 157 CPU-minutes | SIGNOFF PASS |
| 8acf9b0 | 8 | 27 minutes | 175 CPU-minutes | SIGNOFF PASS |
| 8acf9b0 | 2, `taskset -c 0,1` | 78 minutes | 148 CPU-minutes | SIGNOFF PASS |
| f60205e | 8 | 63 minutes | 407 CPU-minutes | SIGNOFF PASS |

The two runs of 92af2e4 gave all 365 figures of the converter's table alike, and so did the two runs of 8acf9b0 within 0.1%. Commit 39f10ba drew the capacitor array with the small weights in the middle of their row, and 92af2e4 moved them to its west end. Commit 94dfdff changes only documents, the conversion plot and the pending list's text against 92af2e4. Commit 32abbc9 changes only documents and the pending list. The aims are 40 minutes on 8 cores, 100 minutes on 2 and 180 CPU-minutes. The runs of 9e50781 and 0ad8450 miss the first and the last, and no 2-core run of them was made. Its time-out bench integrated with Gear, which commit 0ad8450 keeps for `make taps` alone, and which cost 30% more there at ss_cold. Its machine appears to have been slower than that of the runs of 92af2e4. On it the convert bench at ff_cold took 20 minutes in that run, and 21 minutes for commit e8579e1, whose circuits and benches are those of 92af2e4 (design-time `signoff sim` runs, three at once), where the 2-core run of 92af2e4 gave the convert bench 38 minutes over all five corners. Of the benches that came with the timer's test-mode pair, the tapflag bench took 16 minutes of simulation in that run over its five corners, and the errors bench's tap stage took 7 minutes, and as much again in the fault stage, where the errors bench runs once more with the latch_threshold fault. The run of f60205e was slower because the machine was loaded by other work. Drawing and extracting the array takes a few seconds, and the checks of its own configuration, with its fault, took about 12 seconds on 2 cores. In the 2-core run of 92af2e4 the simulations of each bench took these wall times, added over its runs, as the times of the files in its run folders give them: convert 38 minutes, race 17, time-out 14, budget 13, errors 12 and loop 8. The fault stage took 11 minutes. The whole-converter benches take up to twice as long at ff_cold as at the other corners, as the failure note on slow ff_cold runs describes. `make test` runs one simulation a core, and `make test JOBS=N` runs N.

You can run one bench at one corner with `make bench BENCH=regen CORNER=ss_hot`, and draw the core and the capacitor array with `make layout`. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that no CI corner covers (`sweeps/crossings.toml`), and `doc/crossings.md` records what it gave. `make taps` runs the time-out bench at tt with reltol 1e-4, where its EOC differences read the production test's taps, and the datasheet gives what it printed. `make supply` runs the supply bench at tt, which feeds each block through its own source and prints its charge per conversion, and the datasheet tables what it printed. `make yield` runs the linearity bench over 30 mismatch samples under each of the kit's two MIM mismatch figures and estimates the fraction of dies with a missing code, and `make wiring` runs the timer bench with the extracted wiring of its ramps 15% higher at ss_cold and 15% lower at ff_hot. The datasheet and `doc/crossings.md` record what they gave.
