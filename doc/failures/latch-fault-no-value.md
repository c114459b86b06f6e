# Planted latch fault left the errors bench without a value

The planted fault `latch_threshold` draws the comparator's latch PMOS pair without its low-threshold implant. In the CI run of commit d334c3c it raised tau_reg to 127 ps and p_error to 1.6e-6 at ss_hot, so row error_probability failed there as it must. At ss_cold the errors bench stopped with "no edge after 1.34 ns" instead. The slowed latch did not decide 3 uV above the balance point before the end of the latch-fit run, which the bench stopped just past the normal time-out, and the time-out reset the comparator first. signoff counts a run without a value as an error, not a failure, so the fault did not count as caught.

Under the fault at ss_cold the latch is starved. Its nodes sit near 0.59 V, the difference grows with a time constant of about 1.8 ns, and a decision 3 uV above the balance point takes about 12 ns (errors bench with the fault's patch, `signoff sim` at ss_cold, extracted core).

The errors bench now runs the balance search, the latch fit and the decision times with IBIAS at zero, so that no time-out fires, and stops each run once RDY is high, or at four normal time-outs. The latch fit also had to change. A starved latch ends much faster than its small-signal growth, so the exponential reached the level at RDY after RDY itself and gave a negative T_pre, which the model refuses. The fit now ends the exponential at RDY in that case, and a unit test checks it. The model's range for tau_reg was raised from 1 ns to 100 ns, since a broken latch can be that slow.

With the fault, the bench at ss_cold and 5 uA now gives tau_reg 1.79 ns and p_error 0.016, so row error_probability fails with a value. Without it, the bench at tt gives the same figures as before within 0.3%, p_error 1.23e-31 against 1.25e-31 and model_agreement 1.33% against 1.34% (`signoff sim` at tt on the working tree, against the CI run of commit d334c3c). The balance point moved by 51 nV, the timer's kick, which no longer acts on these runs.
