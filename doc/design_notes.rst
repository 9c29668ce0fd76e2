..
   ------------------------------------------------------------------------------
   design_notes.rst    design failures met, with cause and fix
   ------------------------------------------------------------------------------

Design notes
============

Each entry is a failure met while designing, with its cause and the fix now
in the design. Open items stand at the end and in ``signoff/pending``.

1 Bias tree
-----------

**Ratioed mirror tree 35 % low.** A single 16 um finger in weak inversion
carried 1.5 times the current per um of a 4 um device, so the first ratioed
tree gave every line 35 % too little. The input current is now split four
ways by identical stacked 4u/2u diodes (three lines and one balance branch),
so no line depends on a width ratio.

2 Comparator
------------

**Latch repeated its last decision.** The SR latch's NAND gates loaded outp
and outn differently with its state, which gave hysteresis against a 10 mV
input. Both StrongARM outputs now drive matched inverters into a NOR SR
latch.

**Latch offset sigma 0.54 mV.** With the latch inputs reset to vdd, the
current-factor mismatch of the input devices dominated. The latch side of
the storage capacitors is now held at inn during auto-zero, the latch
devices are larger and the load resistors higher, which gave 0.08 mV sigma
at typical and 0.10 mV at slow over the sample runs of the comparator bench.

**Crowbar current at the operating point.** The SR latch starts
metastable in the DC solution and draws 53 uA, so the bench averages the
supply over the second clock.

3 Op amps
---------

**Output railed in the stability benches.** A 1e13 Ohm DC path at the
floating summing node let junction leakage pull the output to 1.18 V. The
AC benches close the DC loop with a 1e12 H inductor instead, which
resonates near 0.1 Hz. The transient settling benches keep a 1e9 Ohm path,
because the inductor stopped them with 'timestep too small'.

**p2 read at 67 kHz.** Gate leakage at the summing node makes the loop gain
droop below about 50 Hz. A0 is now taken from the amplifier's own gain at
10 Hz, and p1, p2 and the unity-gain frequency from the loop gain over the
feedback factor, with the loop gain from a double injection at the summing
node.

**A0 of 54 to 57 dB.** The NMOS output resistance is low (gm/gds near 33
at L = 2 um). A longer input pair, a second-stage PMOS in weak inversion
and stacked sinks gave 61 to 69 dB.

**Pole spread of 9.6 at slow_cold.** The nulling zero met p2 there. A
smaller Rz and a larger Miller capacitor keep the spread inside 2 to 4 at
every corner.

**Closed-loop Q read through the input capacitor.** Driving the loop
through its input capacitor adds the feedthrough of the feedback capacitor,
which multiplies |H(f90)|/|H(0)| by about 1 + beta Cf / C_load whatever the
amplifier does. The q figure is the Q of the closed-loop poles, taken from
the loop gain T as T/(1 + T).

**Falling-edge overshoot of 44 to 72 %.** In the settling benches the
charge packet lifts the output faster than a fixed 10 uA sink can pull it
back, so the first-stage output runs to the rail and the output undershoots
on recovery. A larger fixed sink (17.5 to 20 uA) raised gm6 and pushed the
pole spread to 5 to 20 at ss, -20 C, and a smaller Miller capacitor to
correct that made the slew sink-limited again. The second stage now has a
push-pull sink: a device whose gate is coupled from the first-stage output
by a 0.3 pF cap_cmim and held near nbias by two opposed long diodes.

**Trim DNL of 2.8, then 0.7 to 1.4 LSB.** Leg current depended on the
voltage at the top of the leg (DIBL in the saturated top unit, about 3 %
per 0.1 V at L = 2 um), and the leg tops sat on first-stage nodes that move
with vdd. Each leg of the M-2M ladder now has a cascode with its gate on
inp, the ladder devices are 6 um long, and the rungs are drawn 3.7 % wider
than the legs.

**Steering without local inverters.** An NMOS-to-o1, PMOS-to-d1 pair
would have saved 14 devices, but at ss, -20 C the PMOS barely conducts
(VSG near 0.6 V) and DNL reached 7 to 9 LSB. The steering is NMOS pairs
with local inverters.

**Trim step too small at fast.** Legs of 6.4 um gave 0.54 mV at ff,
-20 C, below the 0.562 mV that 31 codes need for 25.8 mV at the output.
Legs of 6.7 um give 0.577 mV there and 0.712 mV at typical.

4 Clock generator and logic
---------------------------

**Non-overlap and early lead too short at fast.** The first delay
capacitors gave 4.2 ns of non-overlap and 2.2 ns of early lead at ff,
-20 C, 1.32 V. The delay scales with the capacitor, so the delay cells now
use cap_cmim of 8.2 um and 10.8 um square, which puts both windows in the
middle of their ranges at every corner.

**d_cosim library not built.** ngspice's vlnggen names its library after
the first .v argument and writes a hidden ``.so`` for SystemVerilog
sources, and it exits 0 when Verilator fails. logic/Makefile renames the
library and checks that it exists.

**Bridges as scalar instances.** adc_bridge and dac_bridge take vector
ports only; scalar instances stopped the run. Each direction is one array
instance, and element 0 of a d_cosim port list is the most significant bit
of the wrapper's vector.

**Test-mode decision missed by the bench.** logic_cosim first timed a
decision by a change of cmp_out and so missed one that kept its value. It
now times each decision from the falling edge of strobe.

5 Benches and flow
------------------

**Junction capacitance present.** The kit's sg13_lv subcircuits compute
junction areas when as and ad are 0. One .op of the stab_in deck at typical,
on the first cut of opamp, showed xm6 with ad = 7.6 um2 and as = 8.2 um2,
cjd = 6.5 fF and cjs = 8.8 fF.

**Whole circuit stopped at slow_cold.** ngspice lowers trtol to 1 as soon
as an XSPICE device is present, which doubles the time points of the whole
circuit. With ``xtrtol`` set back to 7 the trim_flip run at slow_cold
stopped at 43.5 us with 'timestep too small' at node vref, and a 100 pF
bench decoupling on vref made it stop earlier. With trtol at 1 and at 3
the same deck ran through, so the configuration keeps the ngspice default
of 1 and the whole circuit runs at about 12 to 15 us of circuit time per
CPU minute.

**Operating point of the whole circuit at fast.** With trtol at 1 the
gain and trim_flip runs at fast stopped at time 0 with 'too many
analog/event-driven solution alternations' and then 'too many iterations
without convergence', while the same trim_flip decks had run through at
fast with trtol at 7. The command benches now repeat a whole-circuit run
that stops without convergence with trtol at 7 and then 3, each attempt in
a deck and log of its own; any other failure still stops the bench.

**A transient stop time in a control block.** ngspice does not evaluate a
brace expression in a .control line, so ``tran 5n {tstop}`` stopped with an
invalid TSTOP. The command benches write the number into the deck.

6 Open
------

**Bracket decided alike at slow_cold (attempt 1).** trim_flip at
slow_cold put the model's code at 36, but the whole circuit reads
+5.0 mV at code 35 and +7.4 mV at code 37 (model: -1.3 and +1.0 mV), so
the comparator reports high at both. At typical and slow the gain bench
shows the whole circuit's DC output within 0.05 and 0.16 LSB of the model,
so the gap is special to the cold corner; the same gain bench at
slow_cold puts the DC output at code 32 4.8 LSB above the model (+0.86 mV
against -4.6 mV). The output also still drifts by
1.1 mV between clocks 30 and 98, long after the filter's own 11 us decay.
The push-pull gate g9 of both op amps is held only by leakage, which is
least at -20 C, and the clocked swing of the first-stage output reaches it
through the coupling capacitor, so its rest point can move in the whole
circuit where the block benches do not move it. A follower of opamp_trim
at slow_cold, disturbed once by a 0.15 V input step and not clocked, showed
no lasting shift (0.6048 V before and 200 us after). The next attempt
gives g9 a bias path that does not depend on leakage and repeats trim_flip
at slow_cold.

**g9 held by leakage.** The gate of the push-pull sink sits behind
several GOhm of opposed diodes. At slow_cold it rests 48 mV below nbias, so
the device idles near 0.5 uA there. Every row passes at that point, but the
bias is not firm.

**Bias lines against a drain swing.** A 4u/2u user's own output
conductance changes its current by a factor of 1.26 to 1.30 between 0.15 V
and 0.6 V of drain, so the lines cannot meet the 10 % budget over that
whole drain range. The users keep their drains in a narrower range, and the
budget is not met as written.

**Latch offset not stored.** Auto-zero stores the preamplifier's offset
only; the latch's own offset is divided by the preamplifier gain of 33 to 59.

**Systematic offset.** opamp shows 2.6 mV (typical) and 3.8 mV (slow) at
its input and opamp_trim about 2.3 mV, about -5 mV and -7.4 mV at the
output, close to the 8 mV budget.
