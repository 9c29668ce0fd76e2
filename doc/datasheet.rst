..
   ------------------------------------------------------------------------------
   datasheet.rst    circtrimfilter datasheet
   ------------------------------------------------------------------------------

circtrimfilter
==============

Self-trimming switched-capacitor Butterworth low-pass, 20 kHz, on IHP SG13G2.

1 Design
--------

circtrimfilter is a second-order switched-capacitor low-pass filter with a
Butterworth response, a 20 kHz corner and a 1 MHz clock, for the voice
channel of a hearing-health earbud. It is built from sg13_lv MOS, cap_cmim
and rppd and runs from 1.08 to 1.32 V over -20 to 85 C. The signal ground
is the 0.6 V reference vref, and the DC gain is -1, so the output is
inverted about vref.

The biquad is a Fleischer-Laker loop of two parasitic-insensitive
integrators. The first (INT1) is damped by a switched capacitor across its
op amp, and the output is taken from the second (INT2), which has no
damping. The capacitor ratios are K1 = K5 = K6 = 0.131 and K4 = 0.194, from
matching the z-domain poles to the Butterworth poles (pole radius 0.915 per
clock). Both op amps are two-stage Miller amplifiers, compensated so that
the closed-loop Q of each integrator's settling loop lies between 0.5 and
0.707.

At reset release a successive-approximation search in cal_logic sets a
6-bit current trim in the first stage of INT2's op amp (opamp_trim), so
that the output sits on vref before the SAR converter behind it samples.
The trim moves vout by K4/K6 = 1.49 times its input-referred step. The
output op amp with its trim ladder and Miller capacitor is the drawn core,
and every simulation of the filter uses its extracted netlist.

2 Ports
-------

The top cell has the ports in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clk
     - input
     - 1 MHz clock, 50 % duty
   * - vin
     - input
     - signal about vref, driven through 1 kOhm
   * - vref
     - input
     - 0.6 V reference, the signal ground
   * - ibias
     - input
     - 10 uA sunk by the IP from the bench
   * - rst_n
     - input
     - asynchronous reset, active low; calibration starts at its release
   * - test_en
     - input
     - test mode, in which the trim follows test_code
   * - test_code[5:0]
     - input
     - trim code in test mode
   * - vout
     - output
     - filter output, valid in phase p1; loaded by 1 pF of cap_cmim
   * - done
     - output
     - calibration finished, vout may be sampled
   * - cmp_out
     - output
     - last comparator decision, 1 when vout is above vref

3 Operating conditions
----------------------

Every figure of section 4 is given at the four corners of the following
table. Mismatch runs use 20 fixed seeds at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 46

   * - Corner
     - MOS
     - vdd (V)
     - Temp. (C)
     - Resistors, capacitors
   * - typ
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - 85
     - wcs
   * - slow_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - fast
     - ff
     - 1.32
     - -20
     - bcs

4 Results
---------

The figures below come from the clean-clone CI run of commit 70a58fa
(``.ci/run`` with an empty HOME, started on 2026-12-27 at 10:48 UTC on 8
cores, 74.2 minutes), in which the sign-off command gave SIGNOFF PASS for
the filter (the specification's 24 rows and the project's two settle-step
rows, 3 of 3 planted faults caught) and for the drawn core. The curves of this datasheet (frequency response, offsets and the
core's settling) are drawn from the files of that run by
``benches/plot_datasheet.py`` (``make datasheet-plots``). The Source column
says where each figure comes from:

- schematic: a bench of a block or of the whole filter with every block
  except the drawn core as a schematic with estimated wire loads;
- extracted: the drawn core's extracted netlist, alone in its integrator;
- whole circuit: the filter at transistor level, with the extracted core
  (its parallel fingers merged);
- model: the Python model, whose parameters come from block benches run
  in the same bench at the same corner;
- logic with model: cal_logic in Icarus on the model's decisions.

.. list-table::
   :header-rows: 1
   :widths: 30 13 10 10 10 10 17

   * - Row
     - Limit
     - typ
     - slow
     - slow_cold
     - fast
     - Source
   * - Gain at 10 kHz, code 32 (dB)
     - -0.56 to 0.0367
     - -0.299
     - -0.313
     - -0.305
     - -0.289
     - whole circuit
   * - Model against transistors at 10 kHz (dB)
     - 0.2
     - 0.003
     - 0.007
     - 0.006
     - 0.002
     - model
   * - Output noise, 100 Hz to 20 kHz (uVrms), estimate
     - 150
     - 139.4
     - 145.5
     - 112.9
     - 143.0
     - model
   * - THD, 0.6 Vpp at 5 kHz (dB), stretch
     - -60
     - -91.4
     - -75.1
     - -79.5
     - -91.6
     - model
   * - Output offset after calibration, worst of 20 seeds (mV)
     - 2 (stretch 1)
     - 0.627
     - 0.743
     - 0.720
     - 0.482
     - model
   * - Output offset untrimmed, worst of 20 seeds (mV)
     - printed
     - 7.56
     - 8.75
     - 6.61
     - 7.62
     - model
   * - Calibration clocks after reset release
     - 448
     - 442.75
     - 442.75
     - 442.75
     - 442.75
     - logic with model
   * - Final code against the model's best (LSB)
     - 1
     - 0
     - 0
     - 0
     - 0
     - logic with model
   * - Opposite decisions at codes c - 1 and c + 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - whole circuit
   * - INT1 settling, 0.3 V steps with the low end 0.13
       to 0.26 V below vref, to 0.1 % (ns)
     - 350
     - 192.5
     - 264.4
     - 232.6
     - 168.0
     - schematic
   * - INT1 overshoot, 0.3 V steps with the low end 0.13
       to 0.26 V below vref (%)
     - 5
     - 0.15
     - 0.21
     - 0.62
     - 0.31
     - schematic
   * - INT2 settling, 0.3 V steps with the low end 0.14
       to 0.20 V below vref, to 0.1 % (ns)
     - 350
     - 262.0
     - 332.1
     - 291.1
     - 233.7
     - extracted
   * - INT2 overshoot, 0.3 V steps with the low end 0.14
       to 0.20 V below vref (%)
     - 5
     - 0.21
     - 0.09
     - 0.08
     - 0.64
     - extracted
   * - INT1 pole spread, p2/(p1 beta A0)
     - 2 to 4
     - 2.50
     - 2.77
     - 3.66
     - 2.24
     - schematic
   * - INT1 closed-loop Q
     - 0.5 to 0.707
     - 0.641
     - 0.560
     - 0.517
     - 0.686
     - schematic
   * - INT2 pole spread, p2/(p1 beta A0)
     - 2 to 4
     - 2.53
     - 2.77
     - 3.27
     - 2.29
     - extracted
   * - INT2 closed-loop Q
     - 0.5 to 0.707
     - 0.617
     - 0.583
     - 0.534
     - 0.655
     - extracted

Each settle bench starts its integrator's output at the DC level that the
op amp holds through a 1 GOhm path from output to summing node, which lies
off vref, then moves it 0.15 V down and steps it 0.3 V up and 0.3 V down.
The settling and overshoot rows take the worse of the two steps and of the
packet and transmission-gate cases. The low end of the steps is given in
the following table (V below vref, packet and transmission-gate case, read
at 590 ns from each deck's record in the clean-clone CI run of commit
c1ea656, whose settling and overshoot figures equal those above). A step
that ends farther from vref overshoots more.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Integrator
     - typ
     - slow
     - slow_cold
     - fast
   * - INT1
     - 0.126, 0.128
     - 0.227, 0.257
     - 0.144, 0.145
     - 0.147, 0.154
   * - INT2
     - 0.137, 0.139
     - 0.173, 0.203
     - 0.147, 0.147
     - 0.138, 0.146

The whole job at typical (typ_run) starts from a supply ramp, calibrates
and then passes a 10 kHz tone, with the logic in ngspice through d_cosim.
It gave the figures in the following table (whole circuit with logic).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Row
     - Limit
     - typ
   * - Calibration clocks
     - 448
     - 442.75, code 28
   * - Output offset after calibration (mV)
     - 2
     - 0.0474 (0.0423 at the first p1 after done)
   * - Gain at 10 kHz (dB)
     - -0.56 to 0.0367
     - -0.299
   * - Supply power (uW)
     - 200
     - 104.2

The noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The noise bench runs
.noise of each op amp in its integrator in both of its phases, checks that
the rppd resistors make noise, and adds sampled kT/C of every switched
capacitor, folded by the clock and shaped by the model's transfer from each
summing node. It errs high: the op amps' noise below 500 kHz is counted
both folded and direct, and below 1 kHz the larger of the two phases'
densities is taken.

The frequency response of the model at each corner is shown below, with the
whole circuit's gain at 10 kHz as dots. The model takes each op amp's DC
gain and summing-node capacitance from its loop-gain bench and its
settling error at the end of a 470 ns phase from its step bench.

.. image:: frequency_response.png

5 Calibration
-------------

Calibration runs from reset release. Slot 0 lets the filter settle for 16
clocks at the first trial code 100000, six slots of 64 clocks decide the
bits from the MSB down with the half-LSB cell lowering vout, so that the
search rounds, and a final slot of 40 clocks holds the final code with the
half cell off. done rises 442.75 clocks after reset release with vout
settled (logic with model at the four corners, and the whole circuit at
typical in typ_run, both in the same CI run). The trim is set at reset
release and is not tracked afterwards, so the offset figures of section 4
hold at the supply and temperature at which calibration ran. After a change
of either, release reset again to calibrate. The comparator (auto-zeroed
preamplifier and StrongARM latch) auto-zeroes over the last 16 clocks of
each slot and fires inside the slot's last p1.

In test mode (test_en high) the trim equals test_code and the half cell is
off. The comparator decides 90 clocks after reset release or after a
synchronised change of test_code, then every 64 clocks. A falling test_en
restarts calibration as a reset release would.

The output offset before and after calibration over the 20 seeds at each
corner is shown below. The offset model is built per seed from a clocked
transistor run of both integrators with their loads, which steps the trim
through 16 codes, and from the comparator's offset, measured behind the 50
Ohm reference with vout held by INT2 as in p1 and the logic's auto-zero and
strobe timing; cal_logic then runs on its decisions.

.. image:: offsets.png

The trim's output step (LSB) at code 32 is 1.160, 1.410, 1.402 and 0.935
mV at typ, slow, slow_cold and fast (model, printed by the gain bench of
the same run). The worst DNL of the trim ladder over the 20 seeds is 0.19,
0.23, 0.35 and 0.33 LSB at typ, slow, slow_cold and fast (schematic ladder
in the trim runs of the offset bench of the same run), against the 0.25 LSB
of the plan's budget.

cal_logic is checked by a cocotb testbench around the offset model and by
an Icarus reset test that fails on any unknown output: 0 failures and 0
unknown outputs in the logic bench of the same CI run. The flow bench of
that run took it through the stock OpenROAD flow with sg13g2_stdcell, with
the results in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Result
   * - Worst setup slack, slow and fast Liberty, 5 % derate (ns)
     - 0
     - 798.99
   * - Worst hold slack, slow and fast Liberty, 5 % derate (ns)
     - 0
     - 0.114
   * - Router and antenna violations
     - 0
     - 0
   * - Standard cells (40 flip-flops), core
     - reported
     - 251 cells besides 628 fill cells, 4028 um2 of cells, 39 % of a core
       of 100.8 um by 102.06 um

.. image:: cal_logic_routed.png

6 Drawn core
------------

opamp_trim is drawn in Magic from the kit's generators: the input pair and
the mirror load are placed ABBA, and the two top bits of the ladder are
common-centroid between dummies. In the sign-off of its own configuration
in the same CI run it had zero DRC errors and matched its schematic in LVS.
Its area is 136.1 um by 166.2 um (22626 um2). The extracted core settles
0.3 V steps in INT2 as shown below at slow_cold (settle_out bench of the
drawn core's configuration in the same run), both as a charge packet sized
from a copy of C_B and as the same charge dumped from a charged cap_cmim
through transmission gates of the product's size; the row takes the
slower.

.. image:: opamp_trim_layout.png

.. image:: core_settling.png

7 What was not run
------------------

The following were not run, or not met.

- The noise figure is an estimate from .noise and sampled kT/C, not a
  periodic noise analysis.
- THD and noise are model figures. The whole circuit was run with a 10 kHz
  tone only, at 0.1 V amplitude in the gain bench and in typ_run.
- The offset bench's trim run holds INT1's feedback input at vref and reads
  each code in the first clock after its load, 0.05 to 0.13 LSB from a run
  that reads the second; its decks run at ngspice's default trtol, where
  INT1's settled value was up to 0.12 LSB from a converged run at fast. The
  whole circuit checks the offset model only at code 32 (within 0.041 LSB
  at every corner).
- Only opamp_trim is drawn. Every other block is simulated as a schematic
  with estimated wire loads.
- No bench steps an integrator's output toward the ends of its range. The
  settle benches step it about a DC level off vref (section 4).
- No bench moves the supply or temperature after calibration. Each corner
  is calibrated and read at its own conditions (section 5).
- The trim ladder's DNL budget (0.25 LSB), each bias line's 10 % budget
  over the users' full drain range, the plan's simulation speed (40 us of
  circuit time per CPU minute), the specification's CI time aim of 30
  minutes (and the project's budget of 45 minutes and 200 CPU minutes on 8
  cores, against the 74.2 minutes of the run above), the review's margins
  for Q (0.53 to 0.68) and noise (10 % inside), and the offset bench's CPU
  aim of 60 s a seed are not met; they are listed in ``signoff/pending``.
