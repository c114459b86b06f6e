# Crossings of the specification's ranges

The CI corners pair slow devices with 1.62 V and fast devices with 1.98 V. The specification allows every supply at every temperature and every process, so each block's shortest bench was also run once at four crossings that no CI corner covers. They are defined in `sweeps/crossings.toml`, and `make crossings` runs them again, writing each result to `build/crossings/`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| ss_cold_1v98 | ss | 1.98 V | -40 C | high |
| ff_hot_1v62 | ff | 1.62 V | 125 C | low |
| ss_hot_passives_low | ss | 1.62 V | 125 C | low |
| ff_cold_passives_high | ff | 1.98 V | -40 C | high |

## Results

The comparator, ready detector, loop gate and timer were simulated from their extracted layouts, and the other blocks from their schematics. The timer and capture rows come from `signoff sim sweeps/crossings.toml BENCH --corner CROSSING --samples 0` on commit 95c6066, which gave the timer its test-mode pair. The register rows come from the same command on that commit's working tree before its tap detector was resized, which the register bench does not include, and the regen rows from the same command on the commit that drew the whole core. The budget, sampler and dacstep rows come from `signoff sim sweeps/crossings.toml BENCH --corner CROSSING` on the working tree of the commit that moved the small weights of the drawn capacitor array to the west end of their row, so they include the extracted array. The budget bench ran with `--at ibias=5u,5.5u` at ff_hot_1v62 and with the file's own IBIAS points at ss_cold_1v98. The first sampler runs, on schematic arrays, gave settle errors of 6.5e-8 and 1.7e-9 LSB at the two supply crossings. Why the drawn array's runs read about 3e-4 LSB was not traced, and both lie far below the row's 0.25 LSB.

| Block and bench | Figure | ss_cold_1v98 | ff_hot_1v62 | ss_hot_passives_low | ff_cold_passives_high |
| --- | --- | --- | --- | --- | --- |
| Comparator, regen | tau_ps | 29.5 | 42.3 | 52.0 | 25.0 |
| Core and register cell, capture | capture_errors | 0 | 0 | 0 | 0 |
| Core and register cell, capture | balance_uv | -59.7 | -88.5 | -65.8 | -74.1 |
| Register cells, register | register_errors | 0 | 0 | 0 | 0 |
| Register cells, register | clear_delay_ns | 2.53 | 2.31 | 3.64 | 1.72 |
| Timer, timer | timeout_ns | 4.23 | 3.20 | 3.46 | 4.18 |
| Timer, timer | settle_ns | 4.81 | 3.80 | 4.44 | 4.53 |
| Timer, timer | reset_ns | 0.104 | 0.095 | 0.132 | 0.082 |
| Loop and DAC, budget at 5 uA | margin_ns | 46.2 | 62.9 | not run | not run |
| Loop and DAC, budget at 5 uA | settle_margin_ns | 1.63 | 1.17 | not run | not run |
| Loop and DAC, budget at 5.5 uA | settle_margin_ns | 1.34 | 0.97 | not run | not run |
| Sampler, sampler | settle_error_lsb | 0.00038 | 0.00026 | 0.00026 | 0.00038 |
| Sampler, sampler | pedestal_lsb | 3.30 | 8.30 | 7.08 | 4.88 |
| DAC and drivers, dacstep | dac_step_ns | 2.62 | 2.35 | 2.27 | 2.31 |
| DAC and drivers, dacstep | bbm_overlap_ps | 0 | 0 | 0 | 0 |

## What the crossings found

The capture bench first missed at ss_hot with low passives. Its rigs then sat at a fixed +78 uV and -78 uV, and the core's balance point there lies at +78 uV, so the rig at +78 uV reached the time-out. The balance point lies 33 to 109 uV below zero at every corner and crossing (the CI run of commit 95c6066 and the runs above), the sum of several P and N wiring differences of the drawn comparator ([the failure note](failures/capture-balance-offset.md)). The bench now finds each rig's balance point and places the rigs 0.05 LSB above and below it, and every crossing then sets the right side without a time-out.

The capture bench also holds each rig's time-out flag clear. At TM = 00 a flag sets for a decision up to 1.3 ns before the time-out at the slow corners, and the decision at 0.05 LSB comes about 1.2 ns before the time-out at ss_hot with low passives. While the timer's time-out there was 3.39 ns, one rig set its flag, and the time-out ramp's capacitor was raised to 2.2 um, which gives the 3.46 ns of the table ([the failure note](failures/short-tap-flags.md)).

At ff_hot and 1.62 V the sampler's charge injection is 0.2 LSB away from proportional to the input, which the gain fit of the convert bench cannot remove and no row holds. The settle margin at ff_hot and 1.62 V was 0.43 ns at 5 uA and 0.25 ns at 5.5 uA in the first runs, on schematic arrays and the timer before its ramp capacitors were cut, because the settle delay follows the low supply while the fast devices keep the DAC step long. With the drawn array and the present timer it is 1.17 and 0.97 ns.

The budget bench was run only at the two supply crossings.

## Ramp wiring

The extracted netlists have the same wiring capacitance at every corner, because a corner's `cap` setting moves only the kit's capacitor models. Wiring is about half of each timer ramp's capacitance, so `make wiring` runs the timer bench again with Magic's capacitors on RAMPT, RAMPS and RAMPQ scaled, 15% higher at ss_cold and 15% lower at ff_hot. It runs `signoff sim signoff/sar.toml timer` at the corner, then reruns each run's deck on its netlist with those capacitors scaled (`scripts/wiring.py`). The MIM capacitors and the devices keep the corner's models, and the other nets keep their extracted wiring. As extracted, the ramps carry 9.14 fF (RAMPT), 7.27 fF (RAMPS) and 10.06 fF (RAMPQ) of wiring.

The first run, on the working tree of commit 42dabf5 with the script as committed in 6ef0076, found the cycle row missed at ss_cold with the wiring 15% higher, and the ramp capacitors were then cut ([the failure note](failures/timer-cycle-wiring.md)). The timer with the test-mode pair has a time-out ramp capacitor of 2.2 um and a settle ramp capacitor of 2.15 um. The figures below come from `make wiring` on commit 95c6066. They are from the extracted timer, with 30 mismatch samples and the nominal run at each corner. As extracted, the ramps carry 8.22 fF (RAMPT), 7.52 fF (RAMPS) and 8.83 fF (RAMPQ) of wiring. The mismatch rows bind at ss_hot and ss_cold only, and their limits are given at ff_hot for comparison.

| Figure | Limit | ss_cold, as extracted | ss_cold, ramp wiring x1.15 | ff_hot, as extracted | ff_hot, ramp wiring x0.85 |
| --- | --- | --- | --- | --- | --- |
| timeout_ns, nominal | | 4.158 | 4.269 | 3.948 | 3.827 |
| timeout_ns, 30 samples | at least 3.3 | 3.979 to 4.295 | 4.086 to 4.410 | 3.675 to 4.218 | 3.561 to 4.090 |
| settle_ns, nominal | | 5.160 | 5.293 | 4.323 | 4.183 |
| settle_ns, 30 samples | at least 3.3 | 4.962 to 5.303 | 5.090 to 5.438 | 3.967 to 4.774 | 3.836 to 4.626 |
| cycle_ns, nominal | | 9.318 | 9.562 | 8.271 | 8.009 |
| cycle_ns, 30 samples | at most 9.9 | 8.987 to 9.590 | 9.223 to 9.839 | 7.835 to 8.807 | 7.585 to 8.536 |
| reset_ns, nominal | at most 0.2 | 0.168 | 0.172 | 0.071 | 0.069 |

Every timer figure stays within its row's limit with the wiring 15% either way. The worst cycle at ss_cold with the wiring high is 9.839 ns, and the shortest time-out at ff_hot with the wiring low is 3.56 ns.
