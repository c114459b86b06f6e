# Error model decided sooner than the transistors below the balance point

The error model rests on its decision time erring slow, since a faster model narrows every band of the error probability. A new row holds the model's regeneration time t_d - t_pre within 5% of the transistors' wherever the model is the faster, at the five points of row model_agreement and 10 nV on either side of the balance point. Its first run failed at ss_hot.

The bench fitted the latch 3 uV above the balance point and measured every decision time above it, where BP sets. A decision below it sets BN, and it comes 42 to 45 ps later at every input measured, about 0.85 tau_reg. A standalone ngspice deck with the errors bench's core rig at ss_hot gave the same 42 to 45 ps at ±10 nV, ±100 nV, ±1 uV and ±10 uV. The side is the core's own, since the errors rig loads BP and BN alike.

| Input from the balance point | Transistors | Model fitted above | Regeneration, model short by |
| --- | --- | --- | --- |
| +10 mV | 1.8081 ns | 1.7883 ns | 16.2% |
| +1.78 mV | 1.8965 ns | 1.8754 ns | 10.0% |
| +10 uV | 2.1363 ns | 2.1368 ns | 0 |
| +10 nV | 2.4922 ns | 2.4853 ns | 0.9% |
| -10 nV | 2.5368 ns | 2.4853 ns | 6.0% |

The figures are from `signoff sim` errors at ss_hot on the working tree of the fix, with the model's parameters from the fit 3 uV above the balance point, as the bench took them before (extracted core, other blocks schematic). Between these points the transistors' decision time grows by 44 to 52 ps for each factor of e in the input, where the model takes 50.45 ps throughout, so the fit at 3 uV alone leaves it short at the large inputs.

## Fix

The bench fits the latch 3 uV on both sides of the balance point and takes the side whose fit decides later there. Below the balance point t_pre is 1.7267 ns against 1.6858 ns above, with tau_reg 50.69 ps against 50.45 ps. The model is then slower than the transistors at every point but -10 nV, where it is short by 1.0% (row regeneration_agreement). P(code error above 4 LSB) at ss_hot and 5 uA rose from 2.2e-17 to 5.7e-17 with the same model, and row model_agreement reads 1.96% against 1.11% (`signoff sim` errors at ss_hot, working tree of the fix). Row regeneration_agreement would have read 16.2% with the fit above the balance point.
