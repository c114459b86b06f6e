# Loop bench started from an uncleared register

The first whole sign-off run missed the row timeout_isolation at ss_cold with 11 errors, while every other corner passed. Rig B set the time-out flag of every bit, and EOC rose 17 ns after the loop was enabled.

A rerun that saved the pointer and the clear showed the cause in the bench. Its clear was a 1 ns pulse from a minimum inverter into the ten register cells, and at ss_cold it reached only 0.85 V. The cells kept the state of the operating point, with a pointer stage and two flags already set, so the conversion started in the middle of the chain.

The loop and capture benches now hold the clear for 3.5 ns and drive it with the output inverter of the start control. The circuit was not changed. The row is met at every corner in the CI run of commit 8a1e155 (schematic).
