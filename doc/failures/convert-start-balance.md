# Convert bench started with every register cell balanced

The CI run of commit bb0484f missed the row conversion at ff_cold with 1.55 LSB, and ss_hot stood at 0.98 LSB. At ff_cold the first conversion, at +0.79 V, read 1017 where the symmetric code is 1014, and the bench printed a hold droop of 3.44 mV after its EOC against 0.01 mV at ff_hot.

A short deck of three conversions (+0.79, -0.79 and +0.79 V, schematic sampler and DAC, extracted core) showed the cause. The bench took its operating point with CLK low. At ff_cold and ss_hot that operating point put every register cell at the balance point of its exclusive pair, with both capture nodes at the same voltage (0.66 V at ff_cold) and P and N both set. Every driver then held its reference devices on together, which joined VREFP to VREFN and pulled the reference difference to 880 mV at ff_cold and 891 mV at ss_hot, where it should be 900 mV. The first sampling phase cleared the cells, but the board capacitors gave the charge back over about 400 ns. The first conversion saw a reference that rose from 891 to 898 mV while it converted, and the same input read 1017 in the first conversion and 1013 in the third. The droop after EOC was the same recovery seen on the bottom plates.

No real cell holds this state. Started from both capture nodes at 0 V, or from 0.67 and 0.65 V, cell 9 fell to one side within 5 ns with CLK held low (ff_cold). The circuit was not changed.

The convert bench now starts in a sampling phase, as every conversion does, so its operating point has the cells cleared and every bottom plate at VCM. The sampling edges and the run's length are unchanged. The figures below are from `signoff sim` runs of commit 3e5f3a3 (extracted core, other blocks schematic, reltol=1e-4).

| Corner | Codes | Error after fit | Full scale | Hold droop |
| --- | --- | --- | --- | --- |
| tt | 1009 14 764 259 512 511 890 133 | 0.05 LSB | 1.626 V | 0.008 mV |
| ss_hot | 1005 18 762 261 512 511 887 136 | 0.08 LSB | 1.639 V | 0.010 mV |
| ss_cold | 1004 19 762 261 512 511 886 137 | 0.54 LSB | 1.642 V | 0.006 mV |
| ff_cold | 1013 10 767 256 512 511 894 129 | 0.72 LSB | 1.610 V | 0.009 mV |

At reltol=1e-3, which the bench now sets, ff_cold and ss_hot gave the same codes and errors in two more design-time runs. The codes at tt are those of the CI run, since its operating point had no balanced cell. At ss_cold one cell was balanced and the references were 4 mV low at the start.

What is left at ff_cold is the sampler's charge injection. Just after the gates open, the top-plate difference stands 7.3, 9.9 and 11.9 mV above the input at 0.40, 0.60 and 0.79 V. A straight line through zero and the last point gives 6.0 mV at 0.40 V, so the pedestal bows by 1.3 mV, about 0.8 LSB, which the gain fit cannot remove. At ss_hot the same bow is 0.3 mV. The PMOS of each gate has nine times the gate area of the NMOS, so its channel charge sets the pedestal. Why the bow is four times larger at ff_cold than at ss_hot was not isolated.
