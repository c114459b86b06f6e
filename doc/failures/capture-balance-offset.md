# Capture rig at the comparator's balance point

The capture bench put its two rigs at a fixed +78 uV and -78 uV. At the crossing ss_hot_passives_low (ss, 1.62 V, 125 C, low resistors and capacitors) the rig at +78 uV decided 0.20 ns after the rig at -78 uV and its register cell raised the time-out flag, so `capture_errors` was 1 (`signoff sim sweeps/crossings.toml capture --corner ss_hot_passives_low --samples 0`, extracted core, schematic register cell, commit ffc7e29).

The rig's own balance point lay at +77.1 uV there, so that rig was about 1 uV from balance. A bisection in one rig of the capture deck put it at +61.7 uV at tt and +69.5 uV at ss_hot (plain ngspice runs of the bench's netlists, 1.6 uV steps). The rigs at a fixed ±78 uV therefore passed at the CI corners only because the balance point stayed just under 78 uV. The offset bench, which drives the comparator from 1 kohm and its own clock buffer rather than from 100 ohm and the loop gate, reads 0.043 mV at tt.

## Attempt 1, the circuit

You can find the source of a systematic offset by making the P and N twins of the extracted comparator's wiring capacitances equal, each to the mean of the two, and bisecting the balance point again. With every twin equal, the balance point fell to 0.8 uV at tt and at the crossing, so the whole offset comes from the drawn comparator's wiring and none from the devices or the other blocks. Each pair made equal alone moved the balance point at the crossing as below (plain ngspice runs of one capture rig with the edited extracted netlist).

| Twin pair | P side | N side | Share of the balance point |
| --- | --- | --- | --- |
| CLKC to FP, CLKC to FN | 0.575 fF | 0.522 fF | +223 uV |
| INN to FP, INP to FN | 0.244 fF | 0.114 fF | +159 uV |
| OUTP to FP, OUTN to FN | 0.720 fF | 0.755 fF | -89 uV |
| INP to FP, INN to FN | 0.601 fF | 0.645 fF | -60 uV |
| FP to VSS, FN to VSS | 5.311 fF | 5.357 fF | -60 uV |
| OUTP to FN, OUTN to FP | 0.247 fF | 0.212 fF | -47 uV |
| CLKC to INP, CLKC to INN | 0.132 fF | 0.083 fF | -11 uV |
| CLKC to OUTP, CLKC to OUTN | 0.616 fF | 0.647 fF | -8 uV |

The offset is the small sum of several larger terms of both signs, not one asymmetric wire. The two largest likely come from FP and FN lying on tracks 0.5 um apart in height, so that their straps to the two rows differ in length, and from the ABBA input pair, which puts the INN gate pads 1.35 um from the FP drain straps and the INP gate pads 3.3 um from the FN drain straps. Neither was confirmed by a new extraction. Removing either alone would move the balance point to -146 uV or -82 uV, further from zero than now. Removing all of them needs a new input pair and track stack, which would move the regeneration, noise and offset figures. The balance point is 0.03 to 0.05 LSB, and 1 to 2 % of the 4.1 mV random offset sigma, so the comparator stays as drawn.

## Attempt 2, the bench

The deck now finds each corner's balance point itself and places the rigs 78.2 uV above and below it. Five runs of both rigs search from -250 to +250 uV, each rig trying one level, and keep the third of the interval that holds the balance, which ends 2.1 uV wide. The search runs start the comparisons at 1 ns and stop at 5.5 ns, after the first decision and before the second, with a 25 ps step ceiling. A balance point at either end of the search fails the row, so a drawn offset above 0.16 LSB still fails it. The former planted fault `integrating_track` gave a balance point beyond +250 uV and `capture_errors` = 1 at tt (`signoff sim` capture on a copy with the fault applied). It failed the row only through the end of the search, so it was withdrawn.

The first search read BP and BN at the end of each run and found no decision, because the loop gate had already reset them for the next comparison. It now takes their highest value in the run.

| Corner | Balance point | Rig P RDY | Rig N RDY | capture_errors |
| --- | --- | --- | --- | --- |
| tt | 61.7 uV | 7.121 ns | 7.155 ns | 0 |
| ss_hot | 70.0 uV | 7.998 ns | 8.039 ns | 0 |
| ss_cold | 61.7 uV | 8.027 ns | 8.074 ns | 0 |
| ff_hot | 61.7 uV | 6.797 ns | 6.824 ns | 0 |
| ff_cold | 49.4 uV | 6.594 ns | 6.624 ns | 0 |
| ss_hot_passives_low | 78.2 uV | 7.960 ns | 8.003 ns | 0 |

These are design-time `signoff sim` runs of the capture bench (extracted core, schematic register cell) on the working tree of the commit that brought the search in. A 10 ps step ceiling in the search gave the same balance points at all six corners.

At tt, ngspice needs 11,900 iterations for the bench against 4,870 before. Its CPU time there was 23 to 30 s against 15 to 16 s before, with two reruns each of the same decks on a machine loaded about ten deep.
