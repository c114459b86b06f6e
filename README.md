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

RESULTS

![One conversion at tt](doc/conversion.png)

The plot shows the differential top-plate voltage through the first conversion of the convert bench at tt, an input of +0.79 V (schematic). `make plots` draws it from the last sign-off run with `scripts/plot_conversion.py`, which needs matplotlib.

The error model, the SystemVerilog test logic with its flow, and the drawn and extracted core are not built yet. Their rows, and every other open item, stand in `signoff/pending` with their reasons.

## Running it

You need ngspice, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool and the project cannot be signed off without it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items that CI prints.

One conversion run at the typical corner, which prints each input, its code and the figures:

    make convert

The tests, which are the unit tests of the measurement scripts followed by the whole sign-off:

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME and prints the pending list. CITIME

You can run one bench at one corner with `make bench BENCH=regen CORNER=ss_hot`.
