Design review
=============

The plan of the converter was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan and reported faults that each came with a failing case. A second reading of the plan and the specification added cases R1 to R5, a review of the first whole converter added R6 to R15, R16 came from a CI run, a review of the error model, the drawn core and the benches added R17 to R26, R27 came with the drawn capacitor array, and R28 with a run of the production test's short taps. The table keeps every case, how the design answers it, and the bench or row that covers it now. A case marked *open* has no covering run yet, and the reason is given. The comparator, the ready detector, the loop gate, the timer and the capacitor array are drawn, and every run that includes them simulates their extracted netlists. The other blocks are schematics with estimated wire loads.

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
     - Capture bench, core and register cell at ±0.05 LSB about their own balance point (row ``capture_exclusive``), and the register bench (row ``register_sequence``). In place of a sweep of RDY against TOUT in fixed steps, the race bench (rows ``race`` and ``race_short_tap``) bisects the release of TFORCE across the capture edge and checks D against the driver in every run.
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
     - The error model (``model/sar_errors.py``) describes this loop's three cases. A comparison whose RDY comes after the register cell's capture edge is refused and leaves its pair at VCM (fully off). An RDY within the runt window around that edge can leave the driver between its turn-on levels, and its DAC settles with the weak time constant (weakly on). A full capture settles through the settle window, which RDY itself starts (strongly on). Each equation of Metastability in SAR ADCs (Sections V and VI) that this changes says so beside it, and the model also prints the paper's unchanged result for comparison.
     - Rows ``error_probability`` at every corner and ``bias_error_probability`` at ss_hot and ss_cold with 4.5 and 5.5 uA (errors bench, which measures every parameter on the extracted core at the same corner). Unit tests check a half-scale case by hand, the weakly-on window and the strongly-on case. The planted fault ``latch_threshold`` draws the latch PMOS pair without its low-threshold implant and moves p_error to 1.6e-6 at ss_hot and to 0.016 at ss_cold. The bench runs its latch and decision runs with the timer idle, so a starved latch gives a figure instead of no value.
   * - DR7
     - serious
     - The tester never measures the taps, so the fitted slope is not tau_reg in picoseconds.
     - TFORCE holds RDY low so that every comparison ends on the time-out, and the tester reads the tap from EOC.
     - Time-out bench (row ``forced_timeout``) prints the EOC delay at each TM code, and the errors bench prints each tap of the core. The logic bench counts D9's time-outs alone at 10 counts, at 10% and at 0.02% of a count, and the error model runs the whole procedure.
   * - DR8
     - moderate
     - Decision times measured from zero input pass a wrong model.
     - Five inputs from 10 uV to 10 mV above a balance point bisected at the normal time-out. A second bisection at TM = 11 and 8 uA must reach a run in which TOUT comes before RDY.
     - Rows ``model_agreement`` and ``balance_timeout`` (errors bench), with t_d - T_pre printed beside them. The check at the balance point runs with reltol 1e-6 and vntol 0.1 nV, since with the project's tolerances the comparator at ff_cold decided 1.459 ns after CLKC, before TOUT at 1.550 ns.
   * - DR9
     - serious
     - Long whole-converter runs put sign-off far over the CI aim.
     - Eight conversions, offset by binary search, faults on short rows only.
     - The README states the wall and CPU time of the whole CI run from its own log. The CI run of commit 8acf9b0 took 27 minutes and 175 CPU-minutes on 8 cores, and 78 minutes and 148 CPU-minutes under ``taskset -c 0,1``, against the aims of 40 minutes on 8 cores, 100 on 2 and 180 CPU-minutes.
   * - DR10
     - moderate
     - A sampler sized for 2.3 pF leaves 2.8 LSB, and the full scale shrinks at cap low.
     - Sampler sized for 3.8 pF at ss_cold. The attenuation capacitor is set for at least 1.6 Vpp at cap low.
     - Sampler bench (row ``sampler_settling``) and ``full_scale_v`` of the convert bench.
   * - R1
     - serious
     - Both starved delays scale as 1/IBIAS, so the ends of a 3 to 8 uA range break the time-out, settle and conversion-time budgets.
     - IBIAS is specified as 5 uA ±10% in normal operation. The range of 3 to 8 uA is for the production test only.
     - Rows ``bias_conversion_time`` (ss_hot) and ``bias_settle_margin`` (ss_hot and ss_cold) run the budget bench at 4.5 and 5.5 uA. Row ``bias_error_probability`` runs the errors bench at the same two currents at ss_hot and ss_cold.
   * - R2
     - serious
     - No bench takes a time-out through the register cells to the end of a conversion.
     - The time-out bench converts with TFORCE at every corner and fails unless every flag is set, D is zero, every bottom plate stays at VCM and EOC rises.
     - Row ``forced_timeout``.
   * - R3
     - serious
     - Taps spaced 3 tau_reg below the normal time-out give no counts in the production test.
     - The taps come from a separate small ramp. On the drawn timer they are 1.93, 1.87 and 1.81 ns after CLKC at tt and 5 uA, one to two tau_reg apart.
     - Row ``tap_count_window`` (errors bench and error model) looks for an IBIAS from 3 to 8 uA that puts all three taps between 10 counts and 10% of 65,536 conversions, counting each decision as TO9 counts it, and checks the window with the taps measured at the IBIAS it names. Met at every corner in the CI run of commit 95c6066, where the windows lie from 3.00 to 6.89 uA.
   * - R4
     - serious
     - Taps measured before IBIAS is changed give a wrong tau_reg.
     - The production test measures the taps with TFORCE again after IBIAS is set, and fits with those values.
     - The datasheet's production test gives the procedure, the test logic counts the time-outs (logic bench), and the error model runs the procedure. On the model's test case near_design it recovers tau_reg within 1.6%, against a counting error of 1.9%, and taps measured at 5 uA instead of the 4.95 uA of the counts make it 1.0% low (the model's unit tests on that case). The unit tests hold the fit within three counting errors and the wrong taps to the ratio of the two currents. On the transistors, ``make taps`` runs the time-out bench at reltol 1e-4 at tt. A tenth of the EOC difference from TM = 01 to 11 there is 122.1 ps against 121.8 ps between the core's CLKC-high times, so taps read from EOC make tau_reg 0.3% high (``make taps`` on commit 7e7448f).
   * - R5
     - serious
     - The conversion-time row passes at 50 ns sampling while the port table allows 70 ns.
     - ``margin_ns`` is computed with the longest CLK high time of the port table, 70 ns.
     - Row ``conversion_time`` (budget bench).
   * - R6
     - serious
     - With ``m=256 mult=256`` the 256-unit weight spread like one unit under a MIM model that scales mismatch by ``mf``, and no bench measured the weights.
     - The kit has two model sets. The combined models that signoff loads scale the MIM mismatch by ``mult`` (0.47 %·um), and the other set by ``mf`` (2.8 %·um), so every MIM instance now gives both. A linearity bench measures the nine weights of both arrays with the comparator and sampler as top-plate load, and a model of the code transitions gives DNL and INL. The 1.5 um unit is kept.
     - Rows ``missing_codes`` and ``integral_linearity`` (linearity bench, 30 fixed-seed samples at tt). The same deck with the kit's other model set, whose matching figure is six times larger, gives no missing code in 30 seeds and an INL of at most 0.92 LSB (a run outside CI).
   * - R7
     - serious
     - The sampler misses settling at mid-scale at ss_cold and 1.62 V, and its bench only stepped between the extremes, where it read 0 LSB.
     - The bench steps from each extreme to the other, to 0 V and to ±0.4 V. The gates are 1.5 times wider, sized at mid-scale at ss_cold and 1.62 V, and their clock inverters twice as wide.
     - Row ``sampler_settling``. A step from +0.8 V to 0 V at ss_cold leaves 0.019 LSB after 45 ns, against 0.36 LSB before.
   * - R8
     - serious
     - With every comparison timed out, EOC came 121.7 ns after CLK fell at ss_cold against 100.6 ns at ss_hot, because the time-out detector tripped near 0.6 V at cold. The margin was -1.2 ns at ss_cold and 4.5 uA, and -5.0 ns at ss, -40 C and 1.98 V.
     - The detector's PMOS is a low-threshold device, which trips at 0.83 to 0.89 V from -40 to 125 C. The time-out is sized by hand from the measured regeneration, not the planned 100 ps, and its capacitors count the drawn timer's wiring. The settle ramp has a second mirror leg. Each ramp stops once its detector has fired and its leg is dumped to VDD, so no leg falls into triode and kicks the shared mirror gate, and the precharge has less to restore. A weak pull-down latches the settle detector. The mirror devices are L = 4 for less spread of the cycle.
     - Row ``bias_conversion_time`` now at ss_hot and ss_cold, at 4.5 and 5.5 uA (budget bench, extracted timer). The timer bench holds the ramp reset (row ``timer_reset``) and, over 30 mismatch samples at ss_hot and ss_cold, the time-out, the settle delay and the cycle (rows ``timer_timeout_mismatch``, ``timer_settle_mismatch`` and ``timer_cycle_mismatch``). The planted fault ``settle_capacitor`` fails the cycle row.
   * - R9
     - serious
     - No bench timed out an undecided comparator. Near balance RDY came 420 to 750 ps after TOUT and the cell still captured, because ACT stays high until CYC rises, so the DAC step started inside a settle window that had already begun.
     - The loop gate holds the ready detector's FORCE input from TOUT as well as from TFORCE, so no RDY rises once the time-out has reached the ready detector, and its gates are three times minimum. That still let a capture through 218 ps after TOUT at ss_cold, TM = 11 and 8 uA, so the register cell now refuses a capture itself once its own time-out flag has set. Its capture nodes regenerate through short devices beside the weak keepers, which left a node between levels at ss_cold before.
     - Race bench (rows ``race`` at ss_hot with TM = 01, and ``race_short_tap`` at all five corners with TM = 11 and 8 uA): core, bit 9 and bit 8 with their drivers on both arrays and the reference interface. A decided comparator is held off by TFORCE and the release of TFORCE is bisected, so RDY reaches every part of the race whatever the comparator's speed. Every run checks the capture nodes, P9, N9, D9, TO9, the bottom plates and the top-plate settling at the end of the window, and that the next comparison leaves bit 9 alone. The bisection of the capture edge spans 110 ps on each side of its first estimate and corrects the estimate with every capture, after it missed the edge at ff_hot with a narrower window.
   * - R10
     - serious
     - Every DAC bench fed the references through 1 Ω from 1 nF, so the droop of a real reference path was never simulated.
     - The datasheet states the reference interface. The macro holds 100 pF on each reference and 50 pF on VCM behind 4.8 Ω (``sar_decoupling``), and ``benches/references.inc`` models the board capacitor, the package and the bond wire.
     - Dacstep bench (``reference_charge_pc``, ``dac_step_ns``) and budget bench at ss_cold (``settle_margin``), convert bench at tt. *Open:* the settle margin at ss_hot with the interface, which is thin and moves with the timer's settle delay.
   * - R11
     - serious
     - A stuck or low-gain converter passed the conversion rows, because the gain and offset fit absorbs any gain and the full scale had no maximum.
     - The convert script also compares each code with the ideal code of a 1.6 V converter before any fit, fails when a conversion is missing, and the full scale has a maximum of 1.7 V.
     - Rows ``conversion_raw`` and ``full_scale``. Tests of the convert script with codes alternating 511 and 512, a half-gain converter, an offset converter and a missing conversion.
   * - R12
     - serious
     - The regeneration figure took the 1 and 10 uV delays from zero input, so a 5 uV offset turned a true 150 ps into 14.5 ps, and the straight-line check was printed but judged by nothing.
     - The regen bench bisects the balance point to 0.1 uV, checks the polarity of every decision, measures 1, 10 and 100 uV on both sides of the balance point, and prints ``tau_ps`` (the slower side) only when both lines are straight within 10%.
     - Row ``regeneration``. A test runs the bench's own deck on a behavioural latch of known time constant: 30 and 60 ps read back within 5%, the slower side is taken in either order, a 20 uV offset moves only the balance point, and swapped outputs or a latch that never decides give no figure.
   * - R13
     - moderate
     - The break-before-make figure took the VCM switch's threshold from VCM, while after a reference phase the switch's source is the bottom plate.
     - Each device's threshold is taken from its actual source, the lower terminal of an NMOS and the higher of a PMOS, for the 256-unit drivers of both arrays.
     - Row ``break_before_make`` (dacstep bench), 0 ps at tt, ss_hot, ss_cold at 1.98 V and ff_hot at 1.62 V.
   * - R14
     - moderate
     - The README promised a small, bounded error from a time-out. A skipped comparison i leaves D low by about 2^(9-i) LSB, 256 LSB for the first.
     - The README and the datasheet say what a time-out does to the code, and that a set TO flag marks a comparison that reached the time-out, which may still have captured a decision just before it.
     - The race bench shows TO9 set in every run that reached the time-out, captured or not.
   * - R15
     - moderate
     - Tests could not catch the faults they guard: the conversion-time term of the budget never won over the forced-cycle term, the step-size check passed a half-size or wrong-sign step, and the spot density, the simulator log check and the deck measurements had no test.
     - Known-answer tests for each, with both orders wherever a worst is picked.
     - Unit tests of the budget, noise and convert scripts, and the regen deck test above.
   * - R16
     - serious
     - The convert bench took its operating point with CLK low, which left every register cell balanced with P and N both set at ff_cold and ss_hot. The drivers then joined VREFP to VREFN, the references recovered over about 400 ns, and the first conversion missed the row ``conversion`` at ff_cold with 1.55 LSB (CI run of commit bb0484f).
     - No real cell holds this state, so the circuit was not changed. The convert bench starts in a sampling phase, as every conversion does, so its operating point has the cells cleared.
     - Row ``conversion`` at all five corners, and ``hold_droop_mv`` of the convert bench, which showed the recovery as a 3.44 mV droop.
   * - R17
     - moderate
     - A skipped comparison is off by 2^(9-i) ± 1 LSB, because the next comparison sees the same threshold with a residue of about 1e-19 V beside 260 uV of noise and decides at random. For a skipped D3 a quarter of its band gives 5 LSB, which the model counted as 4, and a test asserted 4 (errors bench, CI run of commit c005765).
     - The model gives a skip 2^(9-i) - 1, 2^(9-i) and 2^(9-i) + 1 LSB for a quarter, a half and a quarter of its band and counts the share above 4 LSB, which adds a quarter of D3's bands. A full capture counts from a step of 3 LSB, since the comparisons after it can add 1 LSB as well. The README and the datasheet give the error as 2^(9-i) ± 1.
     - Unit tests work a skipped D3 at 520 LSB by hand and compare the model's errors with an ideal converter with one comparison skipped, for comparisons 1 to 9. Rows ``error_probability`` and ``bias_error_probability``.
   * - R18
     - moderate
     - The weakly-on case did not follow the register cell. A runt can resolve to a refusal and the full skip error, and the DAC step starts when P9 has risen, 0.44 to 0.57 ns after RDY at ss_hot, not at RDY. The weakly-on step holds its full 264 LSB for about 3 ns, so the exponential fitted from its start read about 10 LSB where the run showed 21 LSB (errors bench, CI run of commit c005765).
     - A runt counts at the skip's own errors. The race of the errors bench gives the delay from RDY to P9 at 90% of its slowest full capture, and the DAC time of a full capture starts there. On the parameters of commit c005765 at ss_hot and 5 uA the model gives 2.8e-17 against 1.65e-17 before.
     - Unit tests of the runt band by hand, of a step that starts 0.5 ns after RDY, and of the slowest capture in both orders. Rows ``error_probability`` and ``bias_error_probability`` (errors bench).
   * - R19
     - serious
     - Row ``balance_timeout`` could not fail for a balance point off by up to about 200 uV. At ss_hot, TM = 11 and 8 uA the time-out of 1.993 ns lies where the transistors decide 316 uV, so the run at the balance point timed out whether or not the balance point was right, while a_total is fitted 3 uV from the balance point and P scales as 1/a_total (errors bench, CI run of commit c005765).
     - With the timer idle the bench runs 10 nV above and below the balance point, which must set BP and BN alone, and the balance point itself, which must not raise RDY before the model's decision time at 10 nV, or must run past it. The time-out run at TM = 11 and 8 uA stays.
     - Row ``balance_timeout`` (errors bench), which counts each failed check. Unit tests of the polarity reading and of each check, which fails on a swapped side, a missing decision, an early decision and a run that stops short.
   * - R20
     - serious
     - Row ``model_agreement`` is judged on the whole decision time, of which t_pre is 1.70 ns at ss_hot. The regeneration part alone was 16% off, the five points reach 8.9 tau_reg, and P rests on the model at 40 tau_reg (errors bench, CI run of commit c005765).
     - Row ``model_agreement`` stays as the specification states it. An own row holds the model's t_d - t_pre no more than 5% shorter than the transistors' at the five points and at 10 nV on either side of the balance point, about 16 tau_reg. Its first run read 16.2% at ss_hot, because a BN decision came 42 to 45 ps after a BP one at every input, so the bench now fits the latch 3 uV on both sides and takes the side that decides later (failure note "Error model decided sooner than the transistors below the balance point"). That raised p_error by 2.6 to 40 times at the five corners.
     - Row ``regeneration_agreement`` (errors bench). Unit tests of the shortfall in both orders, of a model that errs slow, of a decision before t_pre, of missing times, and of the slower fit in both orders.
   * - R21
     - moderate
     - The race bench judged its two sides as one. The runs with the input below reused the release-to-RDY delay and the capture edge found above, the closest RDY was taken over both sides, and the latest capture was printed but judged by nothing.
     - Each side, above and then below, finds its own release-to-RDY delay and bisects its own capture edge in four steps, and must reach a capture, a refusal and an RDY within 50 ps of TOUT. Each side prints its closest RDY, its latest capture and its bracket. A run that stops early fails the bench.
     - Rows ``race`` and ``race_short_tap``. A trial run of the whole CI on commit 9ea7002 (two cores, extracted core, other blocks schematic) gave 0 errors at every corner of both rows, with each side's closest RDY 1.2 to 15.9 ps from TOUT and its latest capture 27 to 63 ps before it.
   * - R22
     - moderate
     - Row ``race_short_tap`` left out ss_hot, which has the thinnest settle window, while the production test may run 8 uA on any die.
     - ss_hot runs the race at TM = 11 and 8 uA as well as at TM = 01 and 5 uA.
     - Row ``race_short_tap`` at all five corners.
   * - R23
     - moderate
     - The planted fault ``integrating_track`` moved the comparator's balance point by 0.46 mV, which costs no figure. It failed ``capture_exclusive`` only because the capture bench stops its balance search at ±250 uV.
     - It is replaced by ``long_ramp_track``, which leaves the time-out ramp's met2 track running on to the right end of the timer's rails. DRC and LVS pass. The track adds 12.1 fF to RAMPT and lengthens the time-out by 0.95 ns at ss_cold and 0.85 ns at ss_hot (extraction with the patch).
     - Row ``timer_cycle_mismatch``, which the fault failed at ss_cold with 10.71 ns against 9.9, all 30 samples outside (signoff's fault stage on commit 42dabf5, before the timer's ramp capacitors were cut).
   * - R24
     - moderate
     - The linearity rows hold only under the combined MIM models (0.47 %·um). The libs.ref models (2.8 %·um) gave a worst DNL of -0.77 LSB in a run that left no record.
     - ``make yield`` runs the linearity bench over the same 30 samples under both figures and estimates the fraction of dies with a missing code. The datasheet quotes it: 0.09% under the libs.ref figure and below 1e-70 under the combined one, with the drawn array and its 1.5 um unit.
     - ``make yield``, outside CI, and the unit tests of ``scripts/missing_codes.py`` (a known Gaussian tail, a wider spread, a missing, single or garbled sample).
   * - R25
     - serious
     - The extracted netlists have the same wiring at every corner, and wiring is about half of each timer ramp's capacitance. With Magic's capacitors on the ramp nodes 15% higher at ss_cold, the timer cycle reached 10.04 ns over 30 samples, against 9.9.
     - ``make wiring`` reruns the timer bench with the ramp wiring scaled by 1.15 at ss_cold and 0.85 at ff_hot. The ramp capacitors were cut then (failure note "Timer cycle misses with the ramp wiring high"), and with the test-mode pair they are 2.2 um for the time-out and 2.15 um for the settle delay. The worst cycle is 9.59 ns as extracted and 9.84 ns with the wiring high, and the shortest time-out at ff_hot with the wiring low is 3.56 ns (``make wiring`` on commit 95c6066).
     - ``make wiring``, outside CI, recorded in the crossings document. Rows ``timer_timeout_mismatch``, ``timer_settle_mismatch`` and ``timer_cycle_mismatch`` as extracted.
   * - R26
     - moderate
     - The power row had 4% margin, 287.1 uW at tt against 300 uW (convert bench, CI run of commit c005765). The converter drew 25.2 uA from VDD while idle or sampling, 5 uA of it IBIAS and about 20 uA in the timer's two steered legs, and no bench split the supply by block.
     - The supply bench feeds each block through its own 0 V source and prints its charge per conversion, and the datasheet tables it. It showed that the comparator's 16 um latch tail let the latch PMOS drive against the output devices until the integrating nodes fell, 0.41 of 0.66 pC a comparison. The tail is now 8 um and the integrating capacitors 2 by 2 um, which takes the comparator from 7.29 to 5.70 pC a conversion and the power to 273.3 uW at tt (CI run of commit 8acf9b0). A 4 um tail gave no capture before the shortest test tap at ff_hot and 8 uA. Idle timer legs and a minimum register-cell clock buffer reached 252.1 uW in runs outside the design.
     - Row ``power`` (convert bench), and ``make supply`` outside CI. *Open:* the 250 uW target, listed as ``power_target`` in ``signoff/pending`` with its three attempts (failure note "Power above 250 uW").
   * - R27
     - serious
     - The capacitor arrays, whose layout sets the weights, the full scale and the largest DAC steps, were schematics with an estimated 30 fF on the top plate and 3 to 40 fF on the bottom plates. The full scale stood 0.5% above its minimum (CI run of commit 8acf9b0).
     - The array is drawn as one cell that both sides use, with common-centroid rows for the 256, 128 and 64 weights, a dummy ring and a guard ring, and its extracted netlist replaces the estimates in every bench. The drawn top plate has 97 fF to VSS, so the attenuation fell from 36 to 23 units (failure note "Full scale fell with the drawn top plate"). The design failures met while drawing it are in the failure notes on track heights, the top-plate join, spare units, vias under the capacitors, a via4 over a capacitor and the small weights' long tracks.
     - Row ``weight_error`` on the extracted array alone (``signoff/cdac.toml``), caught planted fault ``bottom_line_under_bus``, and rows ``full_scale``, ``missing_codes``, ``integral_linearity``, ``settle_margin`` and ``bias_settle_margin`` with the drawn array.
   * - R28
     - serious
     - At a short tap nearly every decision set its flag, since the tap ramp ran on until CLKC fell.
     - RDY and the time-out meet in a cross-coupled pair, and the first takes it.
     - Rows ``short_tap_flags`` and ``tap_count_window``.
