# Narrow IBIAS window for the tap counts

The production test's first step looks for an IBIAS at which all three short taps count between 10 and 6,554 D9 time-outs in 65,536 conversions. The error model's first form of that step raised IBIAS from 3 uA in steps of 0.25 uA. At tt the window it has to find is only about 0.3 uA wide, so that step size could miss it.

The window was estimated with the error model from runs at tt. The regen bench gave decision times of 1.542, 1.464 and 1.391 ns at 1, 10 and 100 uV on the slower side, a tau_reg of 32.9 ps (`signoff sim` of the regen bench at tt, extracted comparator). The timer bench gave a time-out of 3.648 ns and a settle delay of 4.368 ns at TM = 00 (`signoff sim` of the timer bench at tt, extracted timer). With the datasheet's EOC differences at tt, the taps are 1.701, 1.594 and 1.574 ns at 5 uA. With a capture edge 34 to 94 ps before TOUT and 250 to 270 uV of comparator noise, the window lies between 4.9 and 5.4 uA and is 0.27 to 0.31 uA wide. The taps span 127 ps, or 3.9 tau_reg, so the counts of TM = 01 and TM = 11 differ by a factor of about 48 against the window's 655. TM = 10 and TM = 11 are only 20 ps apart, 0.6 tau_reg, so the fit takes almost all of its slope from TM = 01.

The model now steps IBIAS by 0.05 uA and keeps the last step at which every tap counts within the window. The count window at each process corner and the resizing of the taps stay open until the errors bench measures the parameters there.
