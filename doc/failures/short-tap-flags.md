# Early decisions set their flags at the short taps

At the short test taps nearly every comparison set its time-out flag, so the production test's counts saturated and no tau_reg could be fitted. The tapflag bench converts an input held 1 mV above and 1 mV below zero with the core and ten register cells at TM = 01 and 3 uA. On the timer of commit e8579e1 all 20 flags of its two conversions set at tt, ss_hot, ss_cold and ff_hot, while every bit was captured on its side. At tt D9's RDY came 1.35 ns after CLKC rose and CLKC fell 0.52 ns later (design-time `signoff sim` runs of the tapflag bench, extracted core, register cells schematic). Only ff_cold kept every flag clear.

The tap ramp's precharge and switch took QON, which followed CLKC through a NAND and an inverter. CLKC falls 0.4 to 0.75 ns after RDY, because the loop gate, the clock buffer and the comparator's clock load lie between them, and the tap ramp ran on until QON fell. Its detector had tripped by then, and nothing stopped the trip from reaching TOUT. The normal time-out at TM = 00 does not show this as strongly, since its 4 um precharge takes CLKC directly.

The error model had also counted a D9 time-out for every RDY after the capture edge measured at TM = 00, and scaled the short taps as 1/IBIAS. The errors bench now measures the taps from 3 to 8 uA, bisects the edge at which TO9 sets at TM = 01 with a register cell on the core, and confirms the window with the taps and the edge measured at the IBIAS that it names. On the old timer TO9 set in every run of that bisection at tt, RDY as early as 707 ps before TOUT included (design-time `signoff sim` of the errors bench).

| Attempt | Result |
| --- | --- |
| RDY and the tap's detector in a cross-coupled pair at the tap select, RDY stopping the tap ramp | Every flag of the tapflag bench clear at tt, but the pair switched 0.6 ns before TOUT, because the select drives two slow stages to TOUT |
| The pair moved to the NAND in front of the TOUT driver, minimum devices | The flag's edge 285 ps before TOUT at tt, but a near tie hung the pair for 0.5 ns against the driver's gate load |
| The same with 1.68 um devices | Edge 265 ps before TOUT at tt and a tie resolved within about 0.3 ns, but TOUT stayed high 1.0 ns after CLKC fell, since the tap ramp's clock drove one more NAND, and the race at ss_cold, TM = 11 and 8 uA left 0.99 mV of step against 0.78 mV |
| The tap ramp's NAND and inverter widened | TOUT falls 0.87 ns after CLKC at tt, and the race at ss_cold leaves 0.37 mV |
| The full sign-off of that timer | Every row met, but the timer's cycle at ss_cold 0.12 ns longer than before, since the pair loaded EXPIREDB and the normal time-out ramp ran on further |
| The pair's stack at 2.52 um, the pull-ups of EXPIRED at 1.68 um and the decision's columns placed before the settle interlock | The normal time-out 0.2 ns shorter at ss_hot, since EXPIRED and EXPIREDB switch faster and RAMPT lost 0.7 fF of wiring, and the settle window at ss_cold still 0.1 ns longer, from a slower top half of the settle detector's output |
| The time-out capacitor at 1.9 um | Cycle back at 9.26 ns at ss_cold, but the time-out 0.11 ns short at ss_hot with low passives, where the capture bench set both rigs' flags, because at TM = 00 a flag still sets for a decision up to 1.3 ns before the time-out at the slow corners |
| The time-out capacitor at 2 um and the settle capacitor at 1.55 um | Time-out and cycle at ss within 0.03 ns of the timer before the change, but the settle window still carried the slow settle detector |
| The cause of the slow detector found | SDONE and SWAIT ran side by side the length of the timer, with 4.9 fF between them against 1.3 fF before, so the SWAIT inverter fought its own input |
| The settle interlock moved beside its detector, the settle capacitor at 2.2 um and the time-out capacitor at 2.1 um | The settle window at ss_cold back at 5.21 ns, but the capture bench at ss_hot with low passives still set one flag, with the time-out there at 3.39 ns |
| The time-out capacitor at 2.2 um | Time-out 3.81 ns at ss_hot, 0.14 ns longer than before, and the capture bench clear at every crossing, but the cycle at ss_cold with the ramp wiring 15% high reached 9.893 ns over 30 samples against 9.9 ns |
| The settle capacitor at 2.15 um | That cycle 9.839 ns, and 9.318 ns as extracted without mismatch |
| A CI run of that timer | Every other row met, but the new columns had taken 0.7 fF of wiring off the tap ramp, the short taps were about 0.1 ns shorter, the IBIAS window at ss_hot fell below 3 uA, and at ss_hot, TM = 11 and 8 uA the comparator could no longer decide before the tap, so the race found no capture |
| A fixed 2 by 2 um capacitor on the tap ramp | The windows from 3.69 uA at ss_hot to 8 uA at ff_cold, too far, and the normal time-out 0.14 ns shorter at ss_hot through the shared mirror gate, which was not traced further |
| The tap detector's devices at 0.84 um each, which lowers its trip | Windows from 3.00 to 3.32 uA at ss_hot and from 6.05 to 6.89 uA at ff_cold, TM = 11 at 8 uA 2.04 ns at ss_hot, and the normal time-out unchanged |

The figures of the attempts are from design-time runs of the errors bench's tap deck (`benches/errors_taps.sp`), the race bench, the timer bench without mismatch, the capture bench at the crossings of `sweeps/crossings.toml` and a full `signoff run` of the converter, each on the extracted timer of its attempt.

The timer now takes RDY. In test mode a NAND of RDY, the test decode and EXPIREDB makes DECB, and the NAND in front of the TOUT driver takes DECB as its second input, so the two form a cross-coupled pair. The first of EXPIRED and RDY takes the pair. A decision that takes it blocks TOUT, and its DECB also stops and precharges the tap ramp at once and dumps the tap leg, so the ramp never runs on while CLKC falls. A time-out that takes it holds until CLKC falls. The tap select falls with QON, so a stopped ramp releases the time-out at once. With TM = 00 DECB stays high. The settle interlock sits beside the settle detector, so SDONE and SWAIT are short.
