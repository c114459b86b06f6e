Design review
=============

The plan of the converter was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan and reported faults that each came with a failing case. A second reading of the plan and the specification added cases R1 to R5. The table keeps every case, how the design answers it, and the bench or row that covers it now. A case marked *open* has no covering run yet, and the reason is given. Every covering run named here is a schematic simulation, because no block is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Eight switched weights while D9 to D1 switch nine capacitors give a last step of 2 LSB and lose every odd code.
     - Nine weights of 256 to 1 units, one dummy and an attenuation capacitor, with Ctot of 576 units including the top-plate load.
     - Row ``conversion_typical`` (convert bench, inputs at ±0.79 V and beside the major transitions). The budget bench checks the size of each of the nine steps. The every-corner row ``conversion`` runs but stays listed where it misses.
   * - DR2
     - serious
     - Cells capturing raw comparator outputs set both P and N in a close decision, and a weak level frozen by the time-out is read differently by D, the keeper and the driver.
     - RDY enables the capture. High-trip buffers (a half Schmitt trigger tripping near 0.84 VDD) feed an exclusive capture stage whose cross-coupled pair makes both-set unstable, and its buffered output alone drives the driver and D.
     - Capture bench, core and register cell at ±0.05 LSB (row ``capture_exclusive``), and the register bench (row ``register_sequence``). *Open:* the sweep of RDY against TOUT skew is not a bench yet, and is listed.
   * - DR3
     - serious
     - A starved delay line started by CLKC cuts the next comparison short, and a time-out flags the next bit too.
     - One-shot ramps with a strong precharge, the loop latch re-armed only when the selected ramp has returned, and mirror legs steered rather than switched. TOUT is not gated by CLKC. The interlock on the returned ramp keeps it out of the next cycle instead, and the TOUT pulse is then long enough for the flag.
     - Loop bench (rows ``timeout_isolation`` and ``timeout_repeat``). It first showed a 9% longer time-out after an easy cycle, from the shared mirror gate, which the steered legs removed.
   * - DR4
     - serious
     - The VCM switch has no gate drive at ss_cold, and a DAC step measured at one corner, one side and one weight misses the slowest step.
     - Low-threshold VCM transmission gates sized at ss_cold and 1.62 V. The DAC step is taken differentially for all nine weights from the ready pulse, at every corner.
     - Budget bench at every corner, row ``settle_margin`` (settle window less the slowest step, at least 0 ns).
   * - DR5
     - serious
     - A sampler PMOS well tied to the input or the top plate is forward biased near full scale at 125 C.
     - Every sampler PMOS well is at VDD.
     - Convert bench prints ``hold_droop_mv`` at the ends of the range.
   * - DR6
     - serious
     - The weakly-on error case exceeds the limit when the paper's equations are applied to this loop unchanged.
     - The model will describe this loop's weakly-on window and settle delay.
     - *Open:* the error model is not built yet, and its rows are listed.
   * - DR7
     - serious
     - The tester never measures the taps, so the fitted slope is not tau_reg in picoseconds.
     - TFORCE holds RDY low so that every comparison ends on the time-out, and the tester reads the tap from EOC.
     - Time-out bench (row ``forced_timeout``) prints the EOC delay at each TM code. The logic bench case for D9's counts comes with the test logic.
   * - DR8
     - moderate
     - Decision times measured from zero input pass a wrong model.
     - Five inputs over three decades from a bisected balance point.
     - *Open:* comes with the error model.
   * - DR9
     - serious
     - Long whole-converter runs put sign-off far over the CI aim.
     - Eight conversions, offset by binary search, faults on short rows only.
     - The README states the wall time of one whole-converter run at ss_cold and of the whole CI run.
   * - DR10
     - moderate
     - A sampler sized for 2.3 pF leaves 2.8 LSB, and the full scale shrinks at cap low.
     - Sampler sized for 3.8 pF at ss_cold. The attenuation capacitor is set for at least 1.6 Vpp at cap low.
     - Sampler bench (row ``sampler_settling``) and ``full_scale_v`` of the convert bench.
   * - R1
     - serious
     - Both starved delays scale as 1/IBIAS, so the ends of a 3 to 8 uA range break the time-out, settle and conversion-time budgets.
     - IBIAS is specified as 5 uA ±10% in normal operation. The range of 3 to 8 uA is for the production test only.
     - Rows ``bias_conversion_time`` (ss_hot) and ``bias_settle_margin`` (ss_hot and ss_cold) run the budget bench at 4.5 and 5.5 uA. *Open:* the error probability at both ends needs the error model, and is listed.
   * - R2
     - serious
     - No bench takes a time-out through the register cells to the end of a conversion.
     - The time-out bench converts with TFORCE at every corner and fails unless every flag is set, D is zero, every bottom plate stays at VCM and EOC rises.
     - Row ``forced_timeout``.
   * - R3
     - serious
     - Taps spaced 3 tau_reg below the normal time-out give no counts in the production test.
     - The taps come from a separate small ramp, near 0.75, 0.82 and 0.90 ns at tt, about 3 tau_reg apart, just above the decision time of a 1 uV input.
     - Time-out bench prints each tap. *Open:* the count window at each process corner needs the error model, and is listed.
   * - R4
     - serious
     - Taps measured before IBIAS is changed give a wrong tau_reg.
     - The production test measures the taps with TFORCE again after IBIAS is set, and fits with those values.
     - The datasheet's production test gives the procedure. *Open:* the test logic that counts the time-outs is not built yet, and is listed.
   * - R5
     - serious
     - The conversion-time row passes at 50 ns sampling while the port table allows 70 ns.
     - ``margin_ns`` is computed with the longest CLK high time of the port table, 70 ns.
     - Row ``conversion_time`` (budget bench).
