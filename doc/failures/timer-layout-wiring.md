# Timer wiring slowed the drawn timer

The first drawn timer gave every net its own met2 track in one channel, 40 tracks high, with the ramp capacitors at the far end beside the mirror. It passed DRC and LVS, but the extracted timer was far slower than the schematic. The timer bench gave a time-out of 6.40 ns and a settle delay of 6.71 ns at ss_hot, against 3.92 ns and 3.84 ns on the schematic, and the ramp reset took 0.23 ns (design-time `signoff sim` runs, extracted). Magic found 12 to 13 fF of wiring on each ramp node and on the detector output, where the schematic had estimated 1 to 2 fF, and about 22 fF on CLKC and CLKCB.

The timer is now drawn with the ramps, their detectors and the tap select beside the capacitors and the mirror, and nets whose spans are apart share a track. The channel has 14 levels. The wiring is still about 11 fF on RAMPT and 10 fF on RAMPS, so the circuit was resized for it:

| Change | Reason |
| --- | --- |
| XCT from 4 by 4 um to 2.5 by 2.5 um | The wiring supplies the rest of the ramp capacitance |
| XCS from 2 by 2 um to 1.7 by 1.7 um, and a second settle mirror leg (5 uA more, about 9 uW) | The settle ramp was mostly wiring, and 10 uA brings its window back near 3.9 ns |
| Clock inverter doubled | CLKCB carries about 19 fF of wiring |

The second settle leg also replaces the shorted dummy at the open end of the mirror row, so each leg's devices now lie symmetrically about the reference. With these changes the extracted timer bench gives a time-out of 3.80 ns and a settle delay of 3.88 ns at ss_hot, 4.14 ns and 4.82 ns at ss_cold, and a reset within 0.18 ns (design-time `signoff sim` runs, extracted).
