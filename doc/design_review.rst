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
       every corner). The offset_calibrated row and the cocotb case with the
       threshold at +0.4 and +0.6 LSB are not built yet (``offset_bench``,
       ``cocotb_bench``).
   * - DR2
     - trim_flip decided on the start-up transient.
     - high
     - Hold switches reset both integrators while the synchronised reset is
       asserted, inputs are synchronised, and the test-mode decision falls
       64 clocks after the release.
     - trim_bracket row (whole circuit from reset at every corner); the
       Icarus reset test checks the first test-mode decision at clock 66.
       The run started with both integrators at a rail and the cocotb case
       are not built yet (``rail_start_run``, ``cocotb_bench``).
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
     - Not built yet: offset row over 20 seeds with the final codes printed
       (``offset_bench``). The ``trim_dac`` bench prints the range.
   * - DR6
     - Auto-zero held for a whole slot leaks before the strobe at 85 C.
     - medium
     - az over the last clocks of each slot, falling one clock before strobe.
     - ``comparator`` bench with that timing. The per-seed comparator offset
       bench is not built yet (``offset_bench``).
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
     - Not built yet: the core is not drawn (``drawn_core``). Until then
       both rows are judged on the schematic only, and the datasheet marks
       them so.
