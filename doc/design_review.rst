..
   ------------------------------------------------------------------------------
   design_review.rst    findings of the plan review and their coverage
   ------------------------------------------------------------------------------

Design review
=============

1 Findings of the plan review
-----------------------------

The plan was reviewed by reading and hand calculation before any design work.
The table below lists each finding by its name, with the fix that the design
carries and the test or run that covers it. A cell that says "not built yet"
stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 10 26 8 26 30

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Keeping a bit while vout is below vref truncates, so the residual at
       85 C reaches 2.6 to 2.9 mV.
     - high
     - Half-LSB cell in opamp_trim, high during the decisions.
     - ``trim_dac`` bench prints the half step against the LSB (0.48 LSB at
       every corner). offset_calibrated row (offset bench, 20 seeds at every
       corner) and calibration_code_error row. The cocotb bench's
       ``rounding`` case puts the model's trip point at +0.4, +0.6, -0.4 and
       -0.6 LSB from a code and expects the code of least offset.
   * - DR2
     - trim_flip decided on the start-up transient.
     - high
     - Hold switches reset both integrators while the synchronised reset is
       asserted, inputs are synchronised, and the test-mode decision falls
       90 clocks after a code is loaded (LR11).
     - trim_bracket row (whole circuit from reset at every corner); the
       Icarus reset test checks the first test-mode decision at clock 92;
       ``make rail_start`` runs the whole calibration at typical with V1 at
       vdd and vout at ground and records the final code in
       ``runs/rail_start.csv``. The cocotb bench's ``test_mode`` case
       checks the decision 90 clocks after each synchronised code load and
       then every 64 clocks, and ``test_en_restart`` a falling test_en in
       mid-calibration.
   * - DR3
     - The model's code ignores switch charge, so the bracket codes decide
       alike.
     - high
     - Each op amp's offset is taken inside its clocked integrator with the
       real transmission gates and early phases.
     - trim_bracket row; the gain bench prints the whole circuit's DC output
       at code 32 beside the model's offset, with their difference in LSB.
   * - DR4
     - Both plates of K1 at vref during calibration change the offset gain
       of opamp.
     - medium
     - Only the vin-side switch of K1 is replaced by vref.
     - typ_run_offset row.
   * - DR5
     - Trim range at -20 C too small for the offset spread.
     - medium
     - Budgets on opamp offset sigma, systematic offset and range.
     - offset_calibrated row over 20 seeds at every corner; the offset bench
       prints each seed's final code and fails a seed that ends at code 0
       or 63. The ``trim_dac`` bench prints the range.
   * - DR6
     - Auto-zero held for a whole slot leaks before the strobe at 85 C.
     - medium
     - az over the last clocks of each slot, falling one clock before strobe.
     - ``comparator`` bench with that timing; the offset bench measures each
       seed's comparator offset with the az and strobe timing read from an
       Icarus run of cal_logic.
   * - DR7
     - With damping on INT2 the trim never moves vout.
     - high
     - Damping on INT1, output from the undamped INT2.
     - ``trim_step`` bench: whole-circuit output step per code at typical.
   * - DR8
     - Small-angle coefficients give 19.3 kHz and Q = 0.74.
     - low
     - Coefficients from the matched z-domain poles.
     - gain_10k row; ``tests/test_model.py`` compares the model with the
       ideal Butterworth response.

2 Findings of the second review
-------------------------------

The second review also worked by reading only.

.. list-table::
   :header-rows: 1
   :widths: 10 26 8 26 30

   * - Name
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2.1
     - settle_out and overshoot_out are binding on the extracted core, but a
       configuration of kind models judges the schematic, so they can pass
       while the drawn core would miss.
     - high
     - A configuration of kind analog for opamp_trim with its layout, DRC,
       LVS and the extracted netlist in settle_out, failing when it is
       missing.
     - ``signoff/opamp_trim.toml``: DRC, LVS and settle_out on the extracted
       core at the four corners.

3 Findings of the review of the first circuit
---------------------------------------------

The first whole circuit was reviewed by simulation of its op amps, trim
ladder and offset model at the four corners and over 20 threshold-voltage
draws of the ladder. The table below lists each finding with its repair and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 10 26 8 26 30

   * - Name
     - Failing case
     - Severity
     - Repair
     - Test or run
   * - LR1
     - The push-pull sink gate g9 was held by leakage alone and sat 250 mV
       above nbias in the whole circuit at slow_cold.
     - high
     - Class-A stacked sinks on nbias in both op amps (20 uA and 22.5 uA),
       xm6 narrowed and opamp's nulling resistor shortened to keep the pole
       spread inside 2 to 4.
     - Every gate of both op amps is on a driven node. The stab and settle
       benches print nbias_v, the sink gate, at every corner; trim_bracket
       row at slow_cold; gain bench prints the DC output against the model.
   * - LR2
     - Stability and settling were shown at a rest point of g9 that the
       whole circuit did not reach.
     - high
     - The benches take nbias from the same bias tree as the whole circuit,
       and a bias window was measured.
     - stab and settle rows at every corner; the window (nb_shift of
       +-15 and +-30 mV) is in the design notes.
   * - LR3
     - Ladder DNL up to 0.98 LSB over 20 draws at slow_cold.
     - medium
     - Ladder units four times the area (11.3u by 14.8u) with the rung
       excess set again (2.2 %).
     - Offset bench prints worst DNL and INL for every seed at every
       corner; offset_calibrated row. The worst DNL over 20 seeds is 0.20
       LSB at typ but 0.26 to 0.41 LSB at the other corners, so the budget
       stands open in ``signoff/pending`` (``trim_dnl``).
   * - LR4
     - The offset model came from 64 isolated operating points and from
       integrators driven and loaded by ideal stand-ins.
     - medium
     - One clocked run per seed with INT1 driving INT2 through the real K5,
       INT2 driving K6, the comparator and the converter load, codes swept
       within the run.
     - Offset bench; gain bench prints the whole circuit's DC output minus
       the model in LSB at every corner.
   * - LR5
     - Claims in comments and notes without a run behind them.
     - medium
     - The g9 comment went with the push-pull sink. The latch offset claim
       is replaced by the offset bench's per-seed comparator offsets.
     - Offset bench at every corner and seed.
   * - LR6
     - The latch fired about 3 ns after the clock edge, before p1.
     - low
     - The strongarm fires on a copy of the strobe delayed by 270 to 370 ns
       over the corners.
     - ``comparator`` bench prints delay_ns at the four corners and the
       crossings.
   * - LR7
     - 91 % of the whole circuit's timepoints fell in clock-edge bursts.
     - high
     - Clock generator with fewer gates in series per edge, then simulator
       options judged against a converged reference (SR4).
     - ``make speed``; clkgen bench at every corner and the crossings. The
       new generator gives 1.11 times fewer iterations and trap 1.27 times
       fewer than gear (``make reference``); 40 us per CPU minute is not
       reached (``speed`` in ``signoff/pending``).
   * - LR8
     - vout stepped by up to 1.25 LSB after done.
     - medium
     - Slot 0 of 16 clocks and a final slot of 40 clocks with the final code
       applied and the half cell off; done stays at clock 442.
     - Icarus reset test (done at 442); the cocotb bench's ``end_order``
       case checks that the final code and the half cell's release come 40
       clocks before done; typ_run prints first_p1_offset_mv beside the
       settled offset.
   * - LR9
     - A switched-capacitor bias has no operating point for the AC benches.
     - medium
     - Class-A sink on nbias (see LR1).
     - stab and settle benches print nbias_v at every corner.
   * - LR10
     - The offset bench read literally needs 10 CPU minutes a seed.
     - high
     - Leg weights from 16 codes of one run, with a cubic for the bend of
       the first stage; a 64-code sweep confirms it.
     - Offset bench prints its CPU time per seed; ``make superposition``
       records the sweep in ``runs/superposition.csv``.
   * - LR11
     - The c - 1 side of the bracket kept about 0.32 LSB at fast.
     - high
     - Test-mode decision 90 clocks after a code is loaded; model held to
       the whole circuit within 0.25 LSB.
     - trim_bracket row at four corners; gain bench's dc_minus_model_lsb.

4 Findings of the review of the signed-off circuit
--------------------------------------------------

The circuit that first passed sign-off was reviewed as netlists and benches,
and its simulation cost was measured against a converged reference. The
table below lists each finding with its repair and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 10 26 8 26 30

   * - Name
     - Failing case
     - Severity
     - Repair
     - Test or run
   * - SR1
     - The settle benches sized their charge from the nominal capacitance,
       so the step was about 0.27 V at the wcs corners, and the charge
       arrived over 10 ns.
     - medium
     - The charge follows a copy of the feedback capacitors at the corner,
       and a second case dumps it from a charged cap_cmim through tgates of
       the product's size on the real clock generator. The rows take the
       worse case.
     - settle_in, settle_out and the drawn core's settle_out print each
       case and step_v, the smallest output step; the project's rows
       settle_in_step and settle_out_step hold it at 0.3 V or more at the
       four corners.
   * - SR2
     - The offset bench's comparator sat behind 1 kOhm and a source, with a
       second deck behind 50 Ohm when the first stopped.
     - medium
     - The comparator deck is the seed's own circuit behind the top cell's
       50 Ohm reference: opamp_trim holds vout with C_B in p1 into the
       converter, the comparator and K6's open switch, and one clock inside
       each auto-zero moves vout through K5. One transient makes seven
       decisions with the logic's timing; there is no second deck.
     - Offset bench over 20 seeds at the four corners with this deck (80 of
       80 ran through on 2026-12-27); a comparison of the old and new deck
       at slow_cold with nominal devices in the design notes (Offset model
       and calibration).
   * - SR3
     - The CI time was stated against an aim of 45 minutes.
     - low
     - Stated against the specification's 30 minutes.
     - ``ci_time`` in ``signoff/pending``, with the measured time and what
       sets it.
   * - SR4
     - Simulator settings were held within 20 uV of the project's own
       setting, which was itself 24 to 58 uV off.
     - high
     - Each setting is judged against gear at tight tolerances, checked by
       trap at the same tolerances. trap at reltol 1e-4 holds the bar at
       typ, slow_cold and fast and is used.
     - ``make reference`` records every setting's worst error, points,
       rejected points and iterations per clock in ``runs/reference.csv``.
   * - SR5
     - The offset bench took about 280 of CI's 690 CPU minutes.
     - high
     - A DC trim curve placed on a 20-clock clocked run was built and
       compared with the 39-clock model. It missed the 0.1 LSB allowed
       (0.19 LSB worst, one best code different), so the 39-clock bench
       stays; under trap it takes 116 to 181 CPU s a seed with six runs
       on the machine, and 160 to 231 s in the clean-clone CI run of
       70a58fa.
     - ``make offset_check`` (``runs/offset_check.csv``, 5 seeds at each
       corner); the offset bench prints cpu_s, cpu_model_s and
       cpu_comparator_s per seed. The aim of 60 s is not met
       (``offset_cpu`` in ``signoff/pending``).
   * - SR6
     - Each stab bench covered one phase of its integrator.
     - low
     - Each bench holds both phases as separate copies and prints the phase
       with less margin. Benching INT1 with K5 off V1 in p1, as the filter
       has it, showed q_in at 0.497 at slow_cold, so opamp's Miller
       capacitor went from 2.7 to 2.3 pF.
     - q_in, q_out, spread_in and spread_out at the four corners, each
       phase printed beside the worse.
   * - SR7
     - The power bench averaged a window before the first auto-zero.
     - low
     - Averages over the second decision slot and over 16 clocks after
       done; the row takes the larger.
     - power row.
   * - SR8
     - q_in at 0.521 and noise at 3.5 % inside their limits.
     - medium
     - Not repaired here. opamp's Miller capacitor now centres Q in its
       window (0.517 to 0.686 over both phases and the corners), which
       leaves the aim of 0.53 to 0.68 open.
     - stab and noise rows at four corners; the aims stand in
       ``signoff/pending`` (``margin_q``, ``margin_noise``).
   * - SR9
     - Decks retried at other trtol or another reference resistor after
       'timestep too small'.
     - medium
     - run() runs a deck once and fails on any stop; the offset bench's
       retry at trtol 1 and its second comparator deck are gone. The stops
       (six decks of 20 seed-corners, naming vref) came from long time
       steps landing on the slow ramps of the clock generator and the
       latch; the offset decks put breakpoints through those windows. No
       circuit file was changed for it.
     - tests/test_benches.py (a deck that stops fails after one run); every
       deck in CI runs once. No bench keeps a fallback, so none prints a
       count of them.
   * - SR10
     - Every target that simulated the core drew it again into one GDS.
     - low
     - The GDS and the merged netlist are file targets of their sources.
     - ``make -j2 crossings superposition`` gave the same
       ``runs/crossings.csv`` and ``runs/superposition.csv`` as each target
       alone (2026-12-27, design notes, Benches and flow).
