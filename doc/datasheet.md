# pinpoint-sar datasheet

pinpoint-sar is a 10-bit, 5 MS/s fully differential successive-approximation ADC for SKY130 at 1.8 V. The input is sampled on the top plates of two binary-weighted MIM capacitor arrays, and VCM-based switching moves their bottom plates. The bit cycles are self-timed. Each comparison ends as soon as the double-tail comparator has decided, and a current-starved one-shot timer ends it after a fixed time-out when it has not. The time-out resets the comparator only. It never writes a bit, so a comparison that times out leaves its capacitor pair at VCM, sets that bit's time-out flag, and the remaining cycles go on.

The core (comparator, ready detector, loop gate and timer) and the capacitor array are drawn, and every figure that involves them comes from their extracted layouts with capacitance-only extraction. Both sides of the DAC are the one drawn array. The sampler, the drivers, the register cells, the start control and the reference decoupling are schematics with estimated wire loads. Each figure below names the run that made it and says whether the arrays in it were drawn.

## Ports

| Port | Direction | Level | Description |
| --- | --- | --- | --- |
| VINP, VINN | input | 0.5 to 1.3 V | Differential input around VCM, 1.6 Vpp full scale, driven through at most 100 ohm each |
| VREFP, VREFN, VCM | input | 1.35, 0.45, 0.9 V | References and common mode, decoupled inside the macro and on the board as the reference interface below states |
| CLK | input | CMOS | 5 MHz. High is the sampling phase, 45 to 70 ns |
| IBIAS | input | 5 uA ±10% | Timer bias current, sunk by the macro. 3 to 8 uA is allowed in the production test only |
| TM1, TM0 | input | CMOS, static | 00 is the normal time-out, and 01, 10 and 11 select the short test taps |
| TFORCE | input | CMOS, static | Holds the ready signal low, so that every comparison ends on the time-out |
| D9 to D0 | output | CMOS | Code, D9 is the MSB |
| TO9 to TO0 | output | CMOS | Time-out flag of each comparison |
| EOC | output | CMOS | End of conversion |
| VDD, VSS | supply | 1.62 to 1.98 V | |

## Operation

While CLK is high the input is tracked, every bottom plate is held at VCM and the loop is held off. About 2 ns after CLK rises the register cells and time-out flags are cleared. D and TO are valid from EOC until that clear, so you can register them on the rising edge of CLK. CLK falling starts the conversion. EOC rises after the tenth comparison.

The code is offset binary, and the transition from 511 to 512 lies at 0 V within the comparator offset.

![One conversion](conversion.png)

The plot shows the first conversion of the convert bench at tt, an input of +0.79 V, as the difference of the two top plates and as the residue in LSB (CI run of commit 92af2e4, extracted core and arrays, other blocks schematic). `make plots` draws it again from the last sign-off run.

You must keep IBIAS within 5 uA ±10% in normal operation. The time-out and the settle delay fall as IBIAS rises, more slowly than 1/IBIAS. At ss_hot the time-out is 4.07, 3.79 and 3.55 ns and the settle window 5.05, 4.77 and 4.54 ns at 4.5, 5 and 5.5 uA (errors bench, CI run of commit 95c6066, extracted core). The conversion-time and settle budgets are held at 4.5 and 5.5 uA (rows bias_conversion_time and bias_settle_margin). Without IBIAS no time-out fires, so a metastable comparison holds the loop until the next sampling phase clears it.

## Time-outs and the code

A comparison that has not decided when the time-out expires is reset, its capacitor pair stays at VCM, and its bit reads 0. The conversion goes on and ends in time, but the skipped comparison still costs its weight. For comparison i (i = 1 for D9) the code is then low by 2^(9-i) ± 1 LSB, which is 255 to 257 LSB for D9. The next comparison sees the same threshold again with the input within microvolts of it, so it decides at random, and the comparisons after it add or take the last LSB. Such a comparison happens only when the input lies within microvolts of that comparison's threshold.

A set TOk flag means that the time-out fired before comparison k ended. It does not mean that the bit was skipped. The time-out holds the ready signal low, and the register cell refuses a capture once its own flag has set, but a decision does not stop the time-out in normal operation (TM = 00). CLKC falls 0.38 to 0.77 ns after RDY (tapflag bench, CI run of commit 95c6066), and the time-out ramp runs until then, so TOk also sets for a decision that came up to 0.64 to 1.36 ns before the time-out, depending on the corner, and that decision is captured as well. The interval is from design-time runs of the errors bench's flag rig (`benches/errors_taps.sp`) at TM = 00 and 5 uA, on the extracted core and register cell of the CI run of commit 95c6066.

At the short test taps (TM = 01, 10 and 11) RDY and the time-out meet in a cross-coupled pair in the timer, and the first takes it. A decision whose RDY comes earlier than the flag's edge, 0.20 to 0.41 ns before TOUT depending on the corner (table under Production test), blocks the time-out and leaves TOk clear. A later decision sets TOk and is still captured while its RDY comes more than 30 to 77 ps before TOUT. At TM = 11 and 8 uA in every such race the driver and the capture nodes are at full level when the next comparison starts (race bench, CI run of commit 95c6066, extracted core and arrays, other blocks schematic). The tapflag bench converts an input 1 mV above and below zero at TM = 01 and 3 uA at every corner, and every flag stays clear (row short_tap_flags). Firmware that sees TOk set can treat the code as uncertain by 2^(k-1) + 1 LSB.

## Error probability

The error model (`model/sar_errors.py`) gives the probability per conversion that the code is off by more than 4 LSB, with the input uniform over the 1.6 V full scale. It follows Metastability in SAR ADCs (C.-H. Chan et al., IEEE Transactions on Circuits and Systems II, 2017), Sections V and VI, and changes them where this loop differs. The input difference whose RDY comes at time t after CLKC rises is u(t) = (v_ready/a_total) exp(-(t - t_pre)/tau_reg). The register cell refuses a capture once its flag has set, so the latest capture comes at t_c = t_timeout + t_capture_edge.

| Case | Comparison i, RDY at | Error |
| --- | --- | --- |
| Fully off | after the capture edge, refused | 2^(9-i) - 1, 2^(9-i) and 2^(9-i) + 1 LSB for a quarter, a half and a quarter of the band, 1 LSB for D0 |
| Weakly on | within t_weak_window of the capture edge, a runt | as fully off |
| Strongly on | a full capture whose step still exceeds 1/2 LSB | 2^(9-i) exp(-T_DAC/tau_dac_strong) LSB, and 1 LSB more from the comparisons after it |

A runt can still resolve to a refusal, and a late capture starts its step at full size, so the model counts a runt at the skip's own errors. T_DAC runs from the moment P has set, t_capture_delay after RDY, to the next comparison. RDY itself starts the settle window for a capture before the time-out. Comparison i has 2^(i-1) thresholds, so a band of u on each side of them has a probability of 2^i u / 1.6 V. The bands are disjoint, so the model sums every band above 4 LSB, where the paper takes the largest term. The errors bench measures every parameter at the same corner on the extracted core: the regeneration, gain and decision delay from latch runs 3 uV on either side of a bisected balance point, of which it takes the side that decides later, the time-out, taps and settle window with TFORCE, the 256-unit driver's turn-on levels from its DC transfer, its DAC time constants fully and weakly on, the capture edge and the delay from RDY to P from a short race, and the comparator noise from .noise. The probabilities in the table come from the model, with its parameters and the decision times it is compared with from the errors bench (CI run of commit 95c6066, extracted core and arrays, other blocks schematic).

| Corner | 4.5 uA | 5 uA | 5.5 uA | Model decision time against the transistors | Model regeneration time shorter than the transistors' |
| --- | --- | --- | --- | --- | --- |
| tt | not run | 2.9e-28 | not run | 2.24 % | 0.18 % |
| ss_hot | 8.0e-18 | 1.6e-15 | 1.3e-13 | 1.96 % | 1.69 % |
| ss_cold | 1.2e-21 | 4.0e-19 | 5.0e-17 | 3.84 % | 0 % |
| ff_hot | not run | 3.7e-35 | not run | 3.03 % | 0.94 % |
| ff_cold | not run | 2.5e-45 | not run | 2.76 % | 0 % |

The worst case is 1.3e-13 at ss_hot and 5.5 uA, against the specification's 1e-9. The last column is the largest amount by which the model's regeneration time falls short of the transistors' over the five points and 10 nV on either side of the balance point (row regeneration_agreement, at most 5%). At every corner the runs 10 nV on either side of the balance point set the right side, the run at the balance point decided no sooner than the model at 10 nV, and a run there at TM = 11 and 8 uA reached the time-out before RDY (row balance_timeout), so the decision times are taken from a true balance point.

## Reference interface

The DAC draws the charge of each bit cycle from VREFP and returns it to VREFN, and a capacitor that goes back to VCM draws from VCM. The macro holds its own decoupling of 100 pF on VREFP and on VREFN and 50 pF on VCM, each behind 4.8 Ω, which damps the package inductance against it. You must decouple each of the three pins on the board next to the package, and keep the path from that capacitor to the pad within the table. Every DAC bench and the converter bench model exactly this interface, and no larger source impedance has been simulated.

| Item | VREFP, VREFN | VCM |
| --- | --- | --- |
| Board capacitor at the package pin | 100 nF, with at most 0.5 nH and 10 mΩ | 100 nF, with at most 0.5 nH and 10 mΩ |
| Source resistance behind the board capacitor | at most 1 Ω | at most 1 Ω |
| Package and bond wire, board capacitor to pad | at most 3 nH and 0.3 Ω | at most 3 nH and 0.3 Ω |
| Decoupling inside the macro | 100 pF behind 4.8 Ω | 50 pF behind 4.8 Ω |
| Largest charge of one bit cycle | 0.61 pC | |
| Charge per conversion | at most 1.54 pC, 7.7 uA at 5 MS/s | |

The charges are from the pin currents of the dacstep bench at ss_cold and 1.98 V, where the capacitors are largest (design-time `signoff sim sweeps/crossings.toml dacstep --corner ss_cold_1v98` run, extracted arrays, drivers schematic). VREFP gives about 0.1 pC more than VREFN takes, because the gate of the reference PMOS couples into VREFP while it turns on, and gives it back at turn-off. The benches damp each 3 nH with 50 Ω in parallel, which acts only above 2.7 GHz and keeps the simulator from crawling on the undamped resonance.

## Performance

The performance table is in the README, from the CI run of commit 95c6066, and its last column says what each figure was simulated on. Rows still open stand in `signoff/pending` with their reasons.

## Supply charge

The supply bench (`benches/supply.sp`, run by `make supply`) converts one input, code 768, at tt. Each block draws from VDD through its own 0 V source and IBIAS through another, and the bench integrates each current over one period of 200 ns from CLK falling. The period holds the conversion, the idle time after EOC, and the next sampling phase with its clear. The table gives what it printed (a run of `make supply` on commit 4d96980, extracted core, other blocks schematic). The power column is the charge at 1.8 V and 5 MS/s.

| Block | Charge per conversion | Power at 5 MS/s | Share |
| --- | --- | --- | --- |
| Time-out and settle timer | 6.36 pC | 57.3 uW | 20.9% |
| Double-tail comparator | 5.70 pC | 51.3 uW | 18.7% |
| Loop gate | 5.25 pC | 47.2 uW | 17.2% |
| Ready detector | 4.10 pC | 36.9 uW | 13.4% |
| Register cells, ten | 3.98 pC | 35.8 uW | 13.1% |
| Bottom-plate drivers, eighteen | 3.10 pC | 27.9 uW | 10.2% |
| IBIAS | 1.00 pC | 9.0 uW | 3.3% |
| Start control and clear | 0.89 pC | 8.0 uW | 2.9% |
| Sampler | 0.12 pC | 1.1 uW | 0.4% |
| Total | 30.50 pC | 274.5 uW | |

The convert bench, which averages seven conversions of other codes, gave 273.4 uW at tt for the same cells (design-time `signoff sim` run, extracted core, other blocks schematic), 273.3 uW in the CI run of commit 8acf9b0, after the timer's ramp capacitors were cut, 273.6 uW in the CI run of commit 92af2e4 with the drawn arrays, and 272.0 uW in the CI run of commit 95c6066 with the timer's test-mode pair. The supply table predates these changes and was not run again, so its timer row may be slightly off. The timer's two steered legs carry 20 uA whether the loop runs or not, which is 4.0 pC of the timer's charge in each period of 200 ns, and IBIAS adds its own 1 pC. The loop gate and the ready detector drive CLKC, CYC, RDY, BP and BN, which switch once every bit cycle and load all ten register cells. The capacitor arrays draw their charge from VREFP, VREFN and VCM, which the reference interface above gives and this table leaves out.

## Linearity

The linearity bench measures the nine weights of both arrays on transistors for 30 fixed-seed mismatch samples, and a model of the code transitions gives DNL and INL from them. With the kit's combined models, which sign-off loads, the most negative DNL and the largest INL are in the performance table (rows missing_codes and integral_linearity).

The kit's two model sets disagree on the MIM capacitor's mismatch. The combined models give it 0.47 %·um and the models under libs.ref give it 2.8 %·um, six times more. `make yield` runs the linearity bench at tt over the same 30 samples under each figure, and then estimates the fraction of dies with a missing code. It takes each code's DNL as normal, with the mean and spread of the 30 samples, and adds the chances of each code falling below -1 LSB. The second run keeps the combined models and sets their mismatch coefficient to the libs.ref figure (`sweeps/mim_reference.toml`), since ngspice keeps the first definition of the capacitor that it reads. The table is from a run of `make yield` on the working tree of commit 92af2e4 (extracted arrays and comparator, sampler schematic). Each unit of the drawn array is its own instance with its own mismatch, where the schematic array had one instance a weight.

| MIM mismatch | Worst DNL | Worst INL | DNL sigma at code 511 | Samples with a missing code | Dies with a missing code, estimate |
| --- | --- | --- | --- | --- | --- |
| 0.47 %·um, combined models | -0.16 LSB | 0.16 LSB | 0.049 LSB | 0 of 30 | below 1e-70 |
| 2.8 %·um, libs.ref models | -0.76 LSB | 0.77 LSB | 0.29 LSB | 0 of 30 | 0.09% |

If the libs.ref figure holds on silicon, about 1 die in a thousand misses a code, nearly all at 511. The drawn array keeps the 1.5 um unit. With the schematic array the same run gave -0.12 and 0.16 LSB under the combined models and -0.72 LSB, 0.93 LSB and 0.15% under the libs.ref figure (`make yield` on commit 4e8c848). A 2 um unit would scale each code's spread by 0.75 and, by the same estimate on the schematic array, bring the libs.ref case to about 2e-5 at 1.78 times the array capacitance, and a 2.5 um unit to about 1e-7 at 2.8 times. Neither was drawn.

## Production-test logic

The test logic `sar_test` (`rtl/sar_test.sv`) sits beside the macro on the same chip. It registers the code on every rising edge of CLK. In test mode it counts each comparison's time-outs over 65,536 conversions and shifts the ten counts out on SDO. It is synthesisable SystemVerilog and is routed with the kit's OpenROAD flow on sky130hd.

| Port | Direction | Description |
| --- | --- | --- |
| CLK | input | The converter's CLK. Every register takes its input on the rising edge |
| RST_N | input | Active-low reset. It clears every register at once, and its release takes effect on the second rising edge of CLK |
| D[9:0] | input | Code from the macro, D9 the MSB |
| TO[9:0] | input | Time-out flags from the macro |
| TEST_EN | input | High selects test mode. Low clears the counts |
| SHIFT | input | High shifts the counts by one bit on each rising edge of CLK once the count is done |
| DOUT[9:0] | output | Code that the last rising edge of CLK took |
| SDO | output | Serial count data |
| BUSY | output | High while a count runs |

| Register | Width | After reset | Content |
| --- | --- | --- | --- |
| DOUT | 10 | 0 | Code taken from D on each rising edge of CLK |
| Count 9 to count 0 | 16 each | 0 | Time-outs of TO9 to TO0 in the current count, held at 65,535 once full |
| Conversion count | 16 | 0 | Conversions counted so far, not readable |
| State | 2 | idle | Idle, counting (BUSY high) or done |
| Reset synchroniser | 2 | 0 | Releases the reset on the second rising edge after RST_N rises |

| Step | TEST_EN | SHIFT | Rising edges | BUSY | What happens |
| --- | --- | --- | --- | --- | --- |
| 1. Clear | low | any | 1 or more | low | The counts are cleared. You set TM and IBIAS here |
| 2. Start | high | any | 1 | goes high | The first edge with TEST_EN high starts the count, and the conversion that it takes is not counted |
| 3. Count | high | ignored | 65,536 | high | Each edge adds TOk to count k, up to 65,535 |
| 4. Done | high | low | any | low | The counts are held, and SDO shows bit 15 of count 9 |
| 5. Read | high | high | up to 160 | low | You read SDO before each edge, and that edge shifts one bit. Count 9 comes out first, MSB first, then count 8 down to count 0. After 160 shifts the counts are back in place |
| 6. Next block | low | any | 1 or more | low | Back to step 1 |

A count takes 65,537 periods, which is 13.1 ms at 5 MHz, and a whole read-out takes 160 periods. The production test needs only count 9, which is the first 16 bits, so you can lower TEST_EN after 16 shifts. You may change TM in the same period in which you raise TEST_EN, because the conversion taken at the start edge is not counted. Keep TEST_EN, SHIFT and RST_N steady from 20 ns before each rising edge of CLK until 2 ns after it, as D and TO are.

The routed block has 15.4 ns of setup slack and 0.22 ns of hold slack, the worse of the ss_100C_1v60 and ff_n40C_1v95 Liberty corners with a 5% derate and 20 fF on each output, and no routing violation (flow bench, `signoff sim` on the working tree of this commit). The kit has no 125 C Liberty for these cells, so 125 C itself was not timed. Both corners use the flow's one extraction of the routed wires. The logic bench checks the counts, the saturation, the read-out order and DOUT against a reference model on every edge, and the reset test finds no unknown output.

## Layout

![Drawn core](core_layout.png)

The core is drawn by the scripts in `layout/` with the kit's layers directly, and signoff finds no DRC error and an LVS match for each cell. The input pair is an ABBA common-centroid group with dummies at both ends, every P and N path is mirrored about the centre line, the two integrating capacitors sit side by side, and a substrate guard ring surrounds the comparator. The timer's mirror legs are placed symmetrically about their reference, its ramp capacitors sit together, and its settle interlock sits beside the settle detector. `make plots` draws the pictures again from `build/gds`.

![Drawn capacitor array](cdac_layout.png)

The capacitor array (`layout/sar_cdac.py`) is one grid of 17 rows of 32 unit MIM capacitors of 1.5 by 1.5 um, 3.4 um apart in a row and 3.0 um apart between rows, inside a ring of 102 dummy units whose plates are tied to VSS. A substrate guard ring surrounds it. The 256, 128 and 64 weights fill whole rows paired about the middle row, so their centroids lie at the array's centre, and the 32 weight fills the middle row. The 16 and 8 weights share the first row, placed about its middle with attenuation at its ends. The 1, 2 and 4 weights sit at the west end of the last row, next to their collectors, with the attenuation and the dummy after them (failure note "Long tracks of the small weights"). Nine places at the east end of the last row are blank, a plate on VCM without capm, since the drawn top plate needed nine attenuation units fewer than the grid holds.

Each unit's bottom plate drops through its own via tab to a met2 track under its row, and each track runs west to a met1 collector, one for each weight and one for VCM, where the drivers sit. The tracks of weights keep to the two heights nearest the plate's middle (failure note "Array weights high where a track ran near the plate's edge"). The top plate is a met4 column over each column of units, under a met5 strip, and the strips join north of the dummy ring, away from the bottom-plate tracks and collectors. The weights bench measures each weight of the extracted array alone (`signoff/cdac.toml`, row weight_error).

| Figure of the extracted array | Value |
| --- | --- |
| Size | 123.5 by 61.2 um |
| Top plate to VSS | 97 fF |
| Top plate to its own bottom plate, beside the unit's MIM | 0.41 fF a unit |
| 256-weight bottom plate to VSS | 66 fF |
| Largest weight error, tt | 0.020 LSB, the 256 weight |

The figures are from `signoff extract` and the weights bench at tt on the working tree of commit 92af2e4 (extracted array).

## Production test

The production test measures the regeneration time constant of each die from the rate of time-outs. You hold a DC input on the 511 to 512 transition, so that only the first comparison (D9) is hard, and proceed as follows:

1. Set IBIAS so that each of the three short taps (TM = 01, 10 and 11) gives between 10 counts and 10% of 65,536 conversions of D9 time-outs.
2. Keep IBIAS at that value. Set TFORCE, so that every comparison times out, and measure EOC against the falling edge of CLK at each of the four TM codes. A tenth of the difference between two codes is the difference of their time-outs.
3. Clear TFORCE and count the D9 time-outs at each short tap, in short interleaved blocks.
4. Fit ln(count) against the time-outs measured in step 2. The slope is -1/tau_reg.

The taps fall as IBIAS rises, more slowly than 1/IBIAS, so you must measure them at the IBIAS of the counts.

The first table shows how well step 2 reads the taps. It comes from `make taps`, which runs the time-out bench at tt with reltol 1e-4 (runs of `make taps` on commits 7e7448f and 0ad8450, which gave the same figures, extracted core, other blocks schematic). With TFORCE set and IBIAS at 5 uA it gives EOC after CLK falls, and the time that CLKC stays high in each forced cycle, which is the core's time-out inside the converter.

| TM | EOC | CLKC high, mean of ten cycles |
| --- | --- | --- |
| 00 | 77.649 ns | 3.6593 ns |
| 01 | 60.268 ns | 1.9273 ns |
| 10 | 59.694 ns | 1.8703 ns |
| 11 | 59.047 ns | 1.8055 ns |

A tenth of the EOC difference from TM = 01 to TM = 11 is 122.1 ps, against 121.8 ps between the CLKC-high times, so taps read from EOC make the span of the short taps 0.3% long, well within the counting error of the fit. From TM = 00 to TM = 01 a tenth of the EOC difference is 1.738 ns against 1.732 ns, which the fit does not use. In CI the time-out bench runs at reltol 1e-3, where the rest of each forced cycle scatters by 15 to 34 ps rms at ss_cold (design-time `signoff sim` run of the deck as CI runs it, trapezoidal rule), against 5 ps at reltol 1e-4 in `make taps`, so its EOC figures show that the forced conversions end, but they are no tap measurement.

The second table gives the time-outs of the core itself from CLKC rising to TOUT at 5 uA, the flag's edge at TM = 01, and the IBIAS window of step 1, from the errors bench in the CI run of commit 95c6066 (extracted core, register cell schematic). The bench measures the short taps with TFORCE at 3, 4, 5, 6, 7 and 8 uA, and bisects the release of TFORCE with a register cell on the core until it finds the latest RDY that leaves TO9 clear. The error model counts a D9 time-out for every RDY after that edge, as TO9 counts it, and reads each tap at any IBIAS from the measured ones, in a straight line in 1/IBIAS. The bench then measures the taps and the edge again at the middle of the window, the last column, and the model's counts there lie within 10 and 6,554 at every corner (row tap_count_window).

| Corner | TM = 00 | TM = 01 | TM = 10 | TM = 11 | Flag's edge from TOUT | IBIAS window of step 1 | Checked at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.658 ns | 1.928 ns | 1.873 ns | 1.808 ns | -267 ps | 4.48 to 5.09 uA | 4.79 uA |
| ss_hot | 3.785 ns | 2.376 ns | 2.318 ns | 2.232 ns | -378 ps | 3.00 to 3.32 uA | 3.16 uA |
| ss_cold | 4.126 ns | 2.647 ns | 2.577 ns | 2.473 ns | -406 ps | 4.09 to 4.66 uA | 4.37 uA |
| ff_hot | 3.931 ns | 1.677 ns | 1.631 ns | 1.582 ns | -216 ps | 4.44 to 5.05 uA | 4.74 uA |
| ff_cold | 3.712 ns | 1.684 ns | 1.633 ns | 1.585 ns | -201 ps | 6.05 to 6.89 uA | 6.47 uA |

At ss_hot the window reaches the low end of the test range, so only 3.00 to 3.32 uA of it lies within 3 to 8 uA, and you must start step 1 at 3 uA.

The test logic above counts the time-outs of step 3 and shifts them out. The tester counts TO9, which sets for every D9 decision whose RDY comes after the flag's edge, and the error model counts the same decisions.

The window of step 1 is narrow. The counts change by a factor of e for every tau_reg of time-out, so a window of 10 to 6,554 counts holds the three taps only over 0.57 to 0.84 uA of IBIAS where the whole window lies within the test range, and you must step IBIAS by 0.05 uA or less. TM = 10 and TM = 11 lie one to two tau_reg apart, 48 to 103 ps at 5 uA against tau_reg of 26 to 55 ps, and TM = 01 and TM = 10 lie 46 to 70 ps apart. The error model runs the whole procedure with counts drawn at a fixed seed. On each corner's parameters from the errors bench it recovers tau_reg within 3.0%, against a counting error of 1.8 to 2.2% with one block of 65,536 conversions a tap (the same CI run). On its test case near_design it recovers tau_reg within 1.6%, against a counting error of 1.9%, and taps measured at 5 uA instead of the 4.95 uA of the counts make it 1.0% low (the model's unit tests on that case).
