# Time-out longer after an easy comparison

The loop bench compares a time-out that follows an easy comparison with one that follows an idle core. The first timer switched its mirror legs off at their drains, and the time-out after an easy cycle was 9% longer (a design-time `signoff sim` run, schematic).

Each switch-off pulled the leg out of saturation, and the coupling through its drain capacitance kicked the shared mirror gate. The gate had not recovered when the next ramp started.

The legs are now steered. When a ramp is idle its leg current is dumped to VDD through a second switch, so the leg never leaves saturation and the gate sees no step. The loop bench gives 5.98 ns isolated and 6.22 ns after an easy cycle at tt, a shift of 3.9% against the project's limit of 5%, and at most 4.2% at any corner (CI run of commit 8a1e155, schematic).
