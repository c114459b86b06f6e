# Timer cycle misses with the ramp wiring high

The extracted netlists carry the same wiring at every corner, and the wiring is about half of each timer ramp's capacitance. With Magic's capacitors on the ramp nodes scaled by 1.15 at ss_cold, the timer bench gave a cycle of 9.656 to 10.04 ns over 30 mismatch samples, against the row's 9.9 ns, and six samples exceeded it (`make wiring` on the working tree of commit 42dabf5, extracted). As extracted the worst cycle there is 9.745 ns. The time-out and the settle delay each grow by about 0.14 ns, so the cycle had too little room for the spread of the wiring.

The fix shortens both ramps by taking capacitance from their MIM capacitors, whose spread the corners model, so that the cycle at ss_cold keeps room for the wiring's.

| Change | Reason |
| --- | --- |
| XCT from 1.9 by 1.9 um to 1.75 by 1.75 um | About 0.13 ns off the time-out |
| XCS from 1.77 by 1.77 um to 1.65 by 1.65 um | About 0.1 ns off the settle delay |

Design-time runs of `scripts/wiring.py` with both changes in the schematic and the layout, which passed DRC and LVS, gave these figures on the extracted timer.

| Corner and wiring | Time-out, 30 samples | Settle delay, 30 samples | Cycle, 30 samples |
| --- | --- | --- | --- |
| ss_cold, as extracted | 3.886 to 4.180 ns | 5.135 to 5.407 ns | 9.138 to 9.520 ns |
| ss_cold, ramp wiring x1.15 | 4.023 to 4.327 ns | 5.274 to 5.552 ns | 9.420 to 9.812 ns |
| ss_hot, as extracted | 3.566 to 3.846 ns | 4.727 to 5.001 ns | 8.429 to 8.756 ns |
| ss_hot, ramp wiring x0.85 | 3.443 to 3.715 ns | 4.601 to 4.866 ns | 8.175 to 8.495 ns |

The nominal time-out at ss_hot falls from 3.80 to 3.67 ns, about 2.5 tau_reg less of T_g, and the settle delay there from 4.94 to 4.85 ns, which takes about 0.1 ns from the settle margin of 1.55 ns at 5.5 uA. The change is in commit c49c9b6. `make wiring` on it gave a worst cycle of 9.812 ns at ss_cold with the wiring 15% higher, and the timer rows at ss_hot and ss_cold as extracted gave a worst cycle of 9.520 ns and a shortest time-out of 3.566 ns (`signoff sim` timer, 30 samples).
