# Convert bench with a coarse maximum step

The convert bench's `.tran 0.1n 1602n` keeps every step within 0.1 ns, and its 19,136 points at tt are not many more than the 16,020 that this limit alone sets. A maximum step of 0.25 ns cut the CPU time from 522 to 412 s, but the codes moved by up to 6 LSB (764 became 768 at +0.40 V, 133 became 127 at -0.60 V) and the error after the fit rose from 0.05 to 4.67 LSB. The truncation-error control at ngspice's default trtol of 7 allows steps that are too long where the conversion moves, since trtol=1 restored the codes (plain ngspice runs at tt of the CI's deck, extracted core).

Two other settings gave the right codes but took longer. A maximum of 0.5 ns with trtol=1 took 822 s, and Gear integration with the 0.1 ns limit took 762 s. Both gave the eight codes of the CI run, 286.0 and 285.3 uW against 286.7 uW, and a hold droop within 0.0003 mV.

The convert bench keeps its 0.1 ns step and the trapezoidal rule.
