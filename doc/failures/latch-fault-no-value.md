# Planted latch fault left the errors bench without a value

The planted fault `latch_threshold` draws the comparator's latch PMOS pair without its low-threshold implant. In the CI run of commit d334c3c it raised tau_reg to 127 ps and p_error to 1.6e-6 at ss_hot, so row error_probability failed there as it must. At ss_cold the errors bench stopped with "no edge after 1.34 ns" instead. The slowed latch did not decide 3 uV above the balance point before the end of the latch-fit run, which the bench stops just past the normal time-out, and the time-out reset the comparator first. signoff counts a run without a value as an error, not a failure, so the fault did not count as caught.

The fix is to run the latch fit and the decision times with the timer disabled (IBIAS at zero, so that no time-out fires) and long enough for a slow latch, so that a slow comparator gives a large tau_reg rather than no figure. It was not made in time, and the fault stays listed in `signoff/pending`.
