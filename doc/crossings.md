# Crossings of the specification's ranges

The CI corners pair slow devices with 1.62 V and fast devices with 1.98 V. The specification allows every supply at every temperature and every process, so each block's shortest bench was also run once at four crossings that no CI corner covers. They are defined in `sweeps/crossings.toml`, and `make crossings` runs them again, writing each result to `build/crossings/`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| ss_cold_1v98 | ss | 1.98 V | -40 C | high |
| ff_hot_1v62 | ff | 1.62 V | 125 C | low |
| ss_hot_passives_low | ss | 1.62 V | 125 C | low |
| ff_cold_passives_high | ff | 1.98 V | -40 C | high |

## Results

The comparator, ready detector, loop gate and timer were simulated from their extracted layouts, and the other blocks from their schematics. The timer, regen and register rows come from `signoff sim sweeps/crossings.toml BENCH --corner CROSSING --samples 0` on the commit that drew the whole core. The capture rows come from the same command on the working tree of the commit that places the capture rigs about their balance point. The budget, sampler and dacstep rows come from `signoff sim sweeps/crossings.toml BENCH --corner CROSSING` on the working tree of the commit that moved the small weights of the drawn capacitor array to the west end of their row, so they include the extracted array. The budget bench ran with `--at ibias=5u,5.5u` at ff_hot_1v62 and with the file's own IBIAS points at ss_cold_1v98. The first sampler runs, on schematic arrays, gave settle errors of 6.5e-8 and 1.7e-9 LSB at the two supply crossings. Why the drawn array's runs read about 3e-4 LSB was not traced, and both lie far below the row's 0.25 LSB.

| Block and bench | Figure | ss_cold_1v98 | ff_hot_1v62 | ss_hot_passives_low | ff_cold_passives_high |
| --- | --- | --- | --- | --- | --- |
| Comparator, regen | tau_ps | 29.5 | 42.3 | 52.0 | 25.0 |
| Core and register cell, capture | capture_errors | 0 | 0 | 0 | 0 |
| Core and register cell, capture | balance_uv | 43.2 | 67.9 | 78.2 | 43.2 |
| Register cells, register | register_errors | 0 | 0 | 0 | 0 |
| Register cells, register | clear_delay_ns | 2.53 | 2.31 | 3.64 | 1.72 |
| Timer, timer | timeout_ns | 4.31 | 3.17 | 3.42 | 4.18 |
| Timer, timer | settle_ns | 4.76 | 3.44 | 4.21 | 4.20 |
| Timer, timer | reset_ns | 0.124 | 0.117 | 0.162 | 0.098 |
| Loop and DAC, budget at 5 uA | margin_ns | 46.2 | 62.9 | not run | not run |
| Loop and DAC, budget at 5 uA | settle_margin_ns | 1.63 | 1.17 | not run | not run |
| Loop and DAC, budget at 5.5 uA | settle_margin_ns | 1.34 | 0.97 | not run | not run |
| Sampler, sampler | settle_error_lsb | 0.00038 | 0.00026 | 0.00026 | 0.00038 |
| Sampler, sampler | pedestal_lsb | 3.30 | 8.30 | 7.08 | 4.88 |
| DAC and drivers, dacstep | dac_step_ns | 2.62 | 2.35 | 2.27 | 2.31 |
| DAC and drivers, dacstep | bbm_overlap_ps | 0 | 0 | 0 | 0 |

## What the crossings found

The capture bench first missed at ss_hot with low passives. Its rigs then sat at a fixed +78 uV and -78 uV, and the core's balance point there lies at +78 uV, so the rig at +78 uV reached the time-out. The balance point is 43 to 78 uV at every corner and crossing, the sum of several P and N wiring differences of the drawn comparator ([the failure note](failures/capture-balance-offset.md)). The bench now finds each rig's balance point and places the rigs 0.05 LSB above and below it, and every crossing then sets the right side without a time-out.

At ff_hot and 1.62 V the sampler's charge injection is 0.2 LSB away from proportional to the input, which the gain fit of the convert bench cannot remove and no row holds. The settle margin at ff_hot and 1.62 V was 0.43 ns at 5 uA and 0.25 ns at 5.5 uA in the first runs, on schematic arrays and the timer before its ramp capacitors were cut, because the settle delay follows the low supply while the fast devices keep the DAC step long. With the drawn array and the present timer it is 1.17 and 0.97 ns.

The budget bench was run only at the two supply crossings.

## Ramp wiring

The extracted netlists have the same wiring capacitance at every corner, because a corner's `cap` setting moves only the kit's capacitor models. Wiring is about half of each timer ramp's capacitance, so `make wiring` runs the timer bench again with Magic's capacitors on RAMPT, RAMPS and RAMPQ scaled, 15% higher at ss_cold and 15% lower at ff_hot. It runs `signoff sim signoff/sar.toml timer` at the corner, then reruns each run's deck on its netlist with those capacitors scaled (`scripts/wiring.py`). The MIM capacitors and the devices keep the corner's models, and the other nets keep their extracted wiring. As extracted, the ramps carry 9.14 fF (RAMPT), 7.27 fF (RAMPS) and 10.06 fF (RAMPQ) of wiring.

The first run, on the working tree of commit 42dabf5 with the script as committed in 6ef0076, found the cycle row missed at ss_cold with the wiring 15% higher. Six of the 30 samples exceeded 9.9 ns, and the worst was 10.04 ns, because the time-out and the settle delay each grew by about 0.14 ns while the cycle had 0.155 ns to spare. The time-out ramp's capacitor was then cut from 1.9 to 1.75 um and the settle ramp's from 1.77 to 1.65 um ([the failure note](failures/timer-cycle-wiring.md)). The figures below come from `make wiring` on the timer of commit c49c9b6, run on its working tree before the commit. They are from the extracted timer, with 30 mismatch samples and the nominal run at each corner. As extracted, the ramps now carry 9.01 fF (RAMPT), 7.26 fF (RAMPS) and 10.06 fF (RAMPQ) of wiring. The mismatch rows bind at ss_hot and ss_cold only, and their limits are given at ff_hot for comparison. The time-out row was raised from 2.95 to 3.3 ns after this run, when the comparator's slower latch tail set tau_reg at 54.6 ps.

| Figure | Limit | ss_cold, as extracted | ss_cold, ramp wiring x1.15 | ff_hot, as extracted | ff_hot, ramp wiring x0.85 |
| --- | --- | --- | --- | --- | --- |
| timeout_ns, nominal | | 4.028 | 4.170 | 3.768 | 3.611 |
| timeout_ns, 30 samples | at least 3.3 | 3.886 to 4.180 | 4.023 to 4.327 | 3.468 to 4.079 | 3.319 to 3.911 |
| settle_ns, nominal | | 5.238 | 5.381 | 4.212 | 4.065 |
| settle_ns, 30 samples | at least 3.3 | 5.135 to 5.407 | 5.274 to 5.552 | 3.829 to 4.525 | 3.692 to 4.372 |
| cycle_ns, nominal | | 9.265 | 9.551 | 7.980 | 7.676 |
| cycle_ns, 30 samples | at most 9.9 | 9.138 to 9.520 | 9.420 to 9.812 | 7.748 to 8.364 | 7.453 to 8.051 |
| reset_ns, nominal | at most 0.2 | 0.160 | 0.165 | 0.069 | 0.066 |

Every timer figure now stays within its row's limit with the wiring 15% either way. The worst cycle at ss_cold with the wiring high is 9.812 ns, and the shortest time-out at ff_hot with the wiring low is 3.32 ns.
