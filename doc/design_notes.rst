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
devices are larger and the load resistors higher. The figure of 0.08 mV
sigma once quoted here came from sample runs that were not recorded. The
offset bench now measures each seed's comparator offset with the logic's
az and strobe timing: over the 20 seeds of the first full sign-off run of
this design it had an rms of 0.087 mV at typ, 0.082 mV at slow, 0.038 mV at
slow_cold and 0.141 mV at fast.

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
which multiplies ``|H(f90)|/|H(0)|`` by about 1 + beta Cf / C_load whatever the
amplifier does. The q figure is the Q of the closed-loop poles, taken from
the loop gain T as T/(1 + T).

**Falling-edge overshoot of 44 to 72 %.** In the settling benches the
charge packet lifts the output faster than a fixed 10 uA sink can pull it
back, so the first-stage output runs to the rail and the output undershoots
on recovery. The first cut added a push-pull sink whose gate (g9) was
coupled from the first-stage output by 0.3 pF and held near nbias by two
opposed minimum diodes.

**Sink gate held by leakage.** Those diodes pass under 1 pA at slow_cold,
so g9 had no defined DC level. The whole circuit's operating point put g9
about 250 mV above nbias at slow_cold, which moved the follower offsets by
2 mV, doubled the supply current, and made the stability and settling
benches (which started g9 at its rest value) describe another circuit. A
switched-capacitor refresh would not have helped, because a switched
capacitor is open at DC. Both op amps now have a class-A stacked sink on
nbias (opamp 8 units, 20 uA; opamp_trim 9 units, 22.5 uA), so every gate
in them is driven from the bias line. The larger sink current raised gm6
and the pole spread (5.9 at slow_cold for opamp_trim), so xm6 was made
narrower, near the current density of the mirror load (opamp_trim 20u,
opamp 16u), which also brings o1 close to d1. opamp needed a shorter
nulling resistor (7.5u, 2.0 kOhm) to keep its spread under 4 at ss, -20 C.
With these, the stab and settle benches give spreads of 2.35 to 3.65, Q of
0.52 to 0.65, settling of 182 to 252 ns and overshoot under 1 % at the four
corners, and the same rows hold at the four crossing corners. Supply power
at typical rose from 80.7 to 101 uW (power bench, same runs).

**Bias window.** The sink gate is now nbias itself, and the stab and settle
benches take nbias from the same bias tree as the whole circuit, so they
see the level that the whole circuit reaches (they print it as nbias_v: 286
mV at typ, 295 mV at slow, 349 mV at slow_cold, 271 mV at fast). Shifting
the line in those benches (``--at nb_shift=-0.03,-0.015,0.015,0.03``) shows
the window over which the rows hold. Raising nbias by 15 mV takes the pole
spread at slow_cold to 4.50 (opamp) and 4.46 (opamp_trim), so the window
there is about +6 mV up. Lowering it by 30 mV takes settling at slow to
357 to 359 ns, so the window is about -25 mV down. Every other corner holds
over +-30 mV. The upper edge at slow_cold is about four sigma of the bias
diode's own threshold mismatch (1.4 mV for a 4u/2u device).

**q_in below 0.5 at slow_cold once the bench loaded V1 as the filter does.**
stab_in and settle_in loaded INT1's output in p1 with K5 to vref, but the
filter connects K5 to V1 only in p2, while INT2 integrates. The extra 0.3 pF
had held q_in at 0.521 at slow_cold. With only K5's open input switch on V1,
and with INT1 in p2 benched as well, q_in read 0.497 at slow_cold (spread
3.95, INT1 in p1) and 0.653 at fast (INT1 in p2), so the row missed (stab_in
on 2026-12-27, Miller capacitor 42 um square). Q spans 0.16 over both phases
and the four corners, against the 0.207 of the window, and the Miller
capacitor moves the whole span. Squares of 40, 39, 38 and 37 um gave Q of
0.510 to 0.674, 0.517 to 0.686, 0.524 to 0.698 and 0.532 to 0.712 (stab_in
at the four corners, same day). opamp now has 39 um (2.3 pF), with margins
of 0.017 and 0.021 to the limits. A narrower span needs the ratio of gm6 to
gm1 to track over the corners, which this bias does not give (see Open).

**Trim DNL of 2.8, then 0.7 to 1.4 LSB.** Leg current depended on the
voltage at the top of the leg (DIBL in the saturated top unit, about 3 %
per 0.1 V at L = 2 um), and the leg tops sat on first-stage nodes that move
with vdd. Each leg of the M-2M ladder now has a cascode with its gate on
inp, the ladder devices are 6 um long, and the rungs are drawn 3.7 % wider
than the legs.

**Ladder mismatch.** Threshold mismatch of the 40 um2 ladder units gave a
worst MSB step 0.98 LSB off over 20 draws at slow_cold. The units are now
11.3u by 14.8u (167 um2), which halves the current mismatch of each. The
longer channel left less DIBL to correct, so the rung excess of 3.7 % gave
a nominal DNL of 0.35 to 0.58 LSB. A sweep of the rung width (10.4u to
11.6u in the trim_dac bench at the four corners) showed about one LSB of
MSB error per 3.7 % of rung width, with the least error at 2.2 % (rungs
11.55u against legs 11.3u): nominal DNL 0.04 to 0.20 LSB, LSB 0.57 to
0.88 mV at the follower.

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

**Latch fired before p1.** The logic raises strobe on the clock edge that
opens p1, so the latch judged vout about 3 ns after the edge, late in p2's
settling rather than in the p1 value that the SAR converter samples. The
strongarm cell now fires on a copy of the strobe delayed by a 0.48 pF ramp
charged from a quarter of one nbias unit, 270 to 370 ns over the four
corners and 240 to 338 ns at the crossings (comparator bench, delay_ns),
while the falling edge passes at once. The comparator bench now times the
resolution from that delayed edge.

**Output step after done.** Keeping or clearing the last bit and releasing
the half cell on the edge that raised done left vout up to 1.25 LSB off at
done, settling over about 50 clocks. Slot 0 now lasts 16 clocks (the first
decision falls 81 clocks after release, logic_cosim bench), and a final
slot of 40 clocks follows the last decision with the final code applied and
the half cell off, so done still rises at clock 442.

**Test-mode decision 66 clocks after release.** That left too little time
for the start residual to decay before the bracket decision. The first
decision after a code is loaded now waits out a lead of 26 clocks, 90 clocks
in all (logic_cosim bench), and registers at clock 92 after release (Icarus
reset test), inside the 96 clocks at which trim_flip reads.

**Clock edges set the whole circuit's time step.** A 40 us test-mode run at
typical took 697 accepted and 248 rejected timepoints and 3006 Newton
iterations per clock, 91 % of the points within 40 ns of a clock edge. Each
phase edge rippled through five to eight gates, and each gate edge needed
its own run of 10 to 20 ps steps. Each request is now one NAND gate of the
clock and the other phase's ramp. The ramps are read directly by the next
gate, and each ramp is emptied from the node that starts the same phase
edge, so an edge passes through two or three gates. The same run now takes
610 points and 2701 iterations per clock (make speed). The generator keeps
13.5 ns of non-overlap at typ, 8.5 ns at fast and 23.3 ns at slow, with
early leads of 5.9 ns or more and edges under 1.2 ns at its load (clkgen
bench at the four corners and the four crossings).

**Generator variants that did not help.** A NAND driver reading its ramp
directly gave 1.9 ns edges and 8 % fewer points. A regenerative PMOS on
each ramp, longer channels in the small gates, a NOR request on the clock
with a falling ramp, and a precharged falling lead ramp each cost points in
the generator's own bench (564 to 656 per clock, against 571 for the design
kept).

**No operating point at fast.** With the new clock generator the whole
circuit at fast stopped at time 0 after 24 analog and event alternations at
the comparator, with vout at 1.09 V. The cosimulated logic drives every
output low until the first clock edge, so hold was low in the DC solution
and the integrators had no DC path. hold now leaves the logic's wrapper
inverted (hold_n) and is taken from the inverting first stage of its
buffer, so the operating point sees the integrators held, as the reset
state has them. The 40 us run at fast then finds its operating point with
ngspice's default trtol.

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

**Simulator options against vout.** Each change of options was held to vout
at the end of p1 within 20 uV of the reference (gear, reltol 1e-4, trtol 1)
over the 40 us test-mode run (make speed with --compare). method=trap moved
vout by 6.6 uV at typical and 4.4 uV at slow_cold but by 35.6 uV at fast, so
it is not used. trtol 3 moved vout by 27 to 28 uV at typical with either
method and stopped trap at slow_cold with 'timestep too small'. reltol 1e-3
with trap gave 1.84 times fewer iterations but moved vout by 123 uV at
typical and stopped at slow_cold. The configuration keeps gear with reltol
1e-4. With the schematic core the whole circuit ran at 15 to 25 us of
circuit time per CPU minute on this machine; with the extracted core, the
command of make speed on commit fafe262 gave 14.50 us per CPU minute (on
2026-12-26, one other simulation running) at the same 2694 iterations per
clock, so each iteration costs more. CPU time of one deck varied by up to
1.5 times between runs while other jobs shared the machine, so iterations
per clock are the repeatable figure.

**Each finger a device in the extracted core.** Magic writes every gate
finger as a device of its own, 133 in the drawn core against 62 in its
schematic, which made the core 133 of the 345 MOS instances of the offset
bench's trim run. PSP evaluation took about three quarters of that run's
CPU time (perf on the trim-run deck of typ, seed 1, from the CI run of
6d7d24a). The filter's simulations now read signoff's extraction with the
fingers of equal nets and size written as one device, m set to their count
and the junction areas and perimeters to their mean (make core-netlist).
The drawn core's own configuration still simulates the netlist as Magic
writes it. On that trim-run deck CPU time fell from 179 to 154 s at 14535
against 14532 accepted timepoints. settle_out at typ gave 262.31 ns and
0.207 % on both netlists, and the gain run at fast gave 4.9621 mV of DC
output against 4.9620 mV and -0.28889 dB against -0.28891 dB (the CI run of
6d7d24a against a signoff sim on commit 619976f). A merged device draws one
mismatch sample for all its fingers, with the kit's spread scaled by the
square root of m. Each seed's offsets therefore differ from those of the
unmerged netlist (the worst calibrated offset at slow_cold was 0.635 mV over
20 seeds against 0.689 mV), and the samples of width and length are no
longer averaged over the fingers.

**Identical reruns of decks without XSPICE.** run() repeated a deck that
stopped without convergence with xtrtol 7 and then 3, but xtrtol acts only
when an XSPICE device is present. The comparator and trim decks therefore
ran three times alike before their own fallback to trtol 1 (27 of the 80
comparator decks and 2 of the 80 trim decks of the offset bench in the CI
run of 6d7d24a). A deck without XSPICE now runs once before its fallback.

**A missing logic library passed.** In a tree without build/logic, ngspice
printed 'Cannot open shared library' and 'd_cosim failed to load' and ran
on with the logic's outputs at their start levels, which hold both
integrators. The speed bench then compared two held runs and found vout
unmoved. Both messages now fail a run.

**Speed run without a signal.** The 40 us test-mode run of make speed had no
input, and vout at the end of p1 sat on the filter's DC output from the
first clock, so that no change of options could move it. The run now
carries the gain bench's 0.2 Vpp 10 kHz tone.

**Options against vout, with the tone.** On the tree of commit 619976f
(merged core, make speed with --compare, 2026-12-26, other simulations
running) the reference ran at 631.6 points and 2791 iterations per clock at
typ. No change below held vout at the end of p1 within 20 uV at typ,
slow_cold and fast, so the options stay as they are:

======================  =========  =========  =========  ====================
Change                  typ (uV)   slow_cold  fast       fewer iterations
======================  =========  =========  =========  ====================
trtol 7                 51.3       not run    not run    1.51 (typ)
trtol 3                 31.9       not run    not run    1.29 (typ)
trtol 2                 15.8       8.6        24.7       1.16 to 1.19
chgtol 3e-14            13.8       16.9       25.0       1.19 to 1.22
chgtol 5e-14            11.0       29.6       not run    1.28 to 1.32
chgtol 1e-13            13.6       43.7       not run    1.44 to 1.45
chgtol 3e-13            167.9      not run    not run    1.78 (typ)
chgtol 1e-12            211.6      not run    not run    2.10 (typ)
chgtol 1e-13, trtol 2   28.6       not run    not run    1.65 (typ)
======================  =========  =========  =========  ====================

**Settings judged against another setting.** The option notes above held
each change within 20 uV of the project's own setting, which was itself off.
make reference now runs the 40 us test-mode run at typ, slow_cold and fast
with gear at reltol 1e-5, vntol 1e-7, abstol 1e-13, chgtol 1e-16, a 1 ns
largest step and trtol 1, and again with trap at the same tolerances, which
agreed within 0.54, 1.16 and 0.80 uV. Each setting's vout at the end of p1
of every clock must lie within 0.1 % of abs(vout - vref) or 0.05 LSB,
whichever is larger. gear at reltol 1e-4 was 22.5, 6.0 and 58.0 uV off
(0.26, 0.07 and 0.86 of the bar), trap at reltol 1e-4 16.8, 1.1 and 22.8 uV
(0.20, 0.02 and 0.30 of the bar) with 477 against 632 points and 2191
against 2795 iterations per clock at typ, and trap at reltol 2e-4 31.6, 8.5
and 48.2 uV (up to 0.64 of the bar) with 392 points per clock. trap with
xtrtol 3 stopped at slow_cold with 'timestep too small' at node vref. The
configurations use trap at reltol 1e-4 (runs/reference.csv, 2026-12-27 05:26
to 06:08 UTC, tree efda39c with the changes listed in its header). reltol
2e-4 holds the bar with less margin, and on the offset bench's 39-clock
deck of fast, seed 1 it moved the model by up to 0.50 LSB from the same deck
at trtol 1, against 0.075 LSB at 1e-4, in the same CPU time (90.5 against
92.2 s, decks run alone on 2026-12-27); the settle benches at slow gave the
same figures at both. A record first took the LSB from the offset
bench's model while that bench was being rewritten, and its run stopped at
slow_cold, so the record takes the LSB from the clocked trim run of make
superposition. CPU seconds of identical runs varied from 128 to 177 s on the
shared machine, so the record ranks settings by Newton iterations.

**The clock generator sets the time step.** The generator alone, with 150
fF on each phase, took 411 points, 145 rejected points and 1993 iterations
per clock at typ, as many as the whole trim run, and without its eight
drivers still 297, 112 and 1607. A trim run whose filter was driven by
ideal phases (measurement only) took 256 rejected points over 8 clocks
against 1090 with the generator, and 1127 with the generator running
beside it unconnected, so the generator's own gate edges cause the
rejections. Variants tried on the generator alone changed its iterations per
clock by -4 to +15 % and are not kept: a slower ramp reset, NAND gates
twice as wide, a regenerative PMOS on each ramp, 15 fF on the NAND outputs,
twice the ramp current and capacitance, and a 0.5 ns clock edge. Delays
shortened towards the plan's minimums (ramps of 3.2u and 4.5u) gave 1.6 %
fewer iterations in the trim run.

**typ_run started last.** signoff starts runs in the row order of the
limits, which puts the 80 offset runs first and typ_run, the longest run,
after them. In the clean-clone CI run of 619976f, started on 2026-12-26 at
18:16 UTC with nine jobs, the offset runs took 317.7 minutes of wall time in
sum (281 CPU minutes by the bench's own count, against 333 in the run of
6d7d24a) and typ_run started at minute 49.1, which put the end of CI near
its two-hour limit. That run was stopped at minute 122, with typ_run still
running (the run of de4113e had shared the machine with it from minute
77). make check now starts every run at once, and the command benches run
ngspice at the lowest priority, so typ_run keeps a core of its own from the
start while the other runs share the rest. Their time limits were raised
to match (offset and calibration 100 minutes, gain and trim_flip 120,
typ_run 150).

**Every run at once starved the long runs.** The clean-clone CI run of
commit e446c87, started on 2026-12-27 at 10:01 UTC, started every run at
once, and the command benches shared seven cores in the idle class. At
minute 46, 28 of the 80 offset seeds had ended, the four gain decks of the
whole circuit had used 1.6 to 1.8 of the some 20 CPU minutes each needs,
and trim_flip was in the first of its two whole-circuit decks, so the end
lay beyond minute 70; the run was stopped there. A trim deck that takes 92
CPU s alone had used 124 s among 97 runs and not ended. The command
benches' decks now share a pool of slots, one a run and one fewer than the
cores (circtrimfilter/spice.py), so that about one simulation runs on a
core. The offset bench's seeds look for a free slot every 2 s and the other
benches every 0.2 s, so the long runs start first; trim_flip runs its two
whole-circuit decks at once, and gain its whole-circuit deck beside the
offset model.
The clean-clone CI run of 70a58fa, with the slots, took 74.2 minutes
(started 2026-12-27 at 10:48 UTC). The gain and trim_flip runs ended by
minute 52, but typ_run, outside the slots at normal priority, took 56.8
minutes against 41.7 alone, and the offset seeds took 160 to 231 CPU s
against 116 to 181 s with six runs on the machine, so with every core busy
a run takes some 1.3 to 1.4 times as long, and CI stays bound by the
machine's CPU. The slots did not shorten the run against the projection of
the run before; they let the long runs end first, and no run exceeded its
time limit.

**Offset after calibration read as a missing prefix.** In a clean-clone CI
run on 2026-12-25 at 23:25 UTC, made before this setting, the whole
circuit's offset after calibration at typical was 0.0515 mV, and signoff
failed typ_run_offset because a figure 40 times below its 2 mV limit seemed
to lack its unit's prefix. The post script prints it in mV (abs(offset) *
1e3), so the typ_run bench now lists offset_mv as printed.

**Repeated times in a record.** The gain run at slow_cold wrote two rows
at 219 us with the same time, and the record reader refused it as time that
does not increase. ngspice writes such rows at breakpoints and at events of
the logic. The reader now keeps the last row of a repeated time and still
refuses time that runs backwards.

**Two record targets drawing the core at once.** make crossings and make
superposition, started together on 2026-12-26, each drew opamp_trim into
build/layout/opamp_trim.gds first, because the layout target runs every
time; Magic could not remove the other run's backup file. An XOR of every
layer against a fresh drawing found the GDS left afterwards the same, and
both records matched the earlier ones to every digit. The GDS and the
merged netlist are now files made from their sources, so a target draws
only where a source is newer, and ``.DELETE_ON_ERROR`` removes a file left
half written. On 2026-12-27 make crossings alone (06:54 UTC) and make -j2
crossings superposition (07:36 UTC for the crossings, 08:03 UTC for the
sweep) wrote the same runs/crossings.csv, and make superposition alone (10:00
UTC) the same runs/superposition.csv, apart from the time in their first
lines.

**K5 on V1 in the p1 benches.** See the op amp note on q_in above. Each
stab bench now holds both phases of its integrator as separate copies, every
op amp with its own bias block, with the open switches and wire loads of
biquad.spice. INT1 in p2 drives K5 into a real INT2 and INT2 in p1 holds
vout into the converter, the comparator and K6's open switch.

**Settling step short at wcs capacitors.** The settle benches sized their
charge from the nominal C_A + K4 and C_B, so at the wcs corners the output
step was about 0.27 V. A copy of the feedback capacitors, driven by a 10 ns
ramp, now sets the charge, and its current is copied into the summing node,
so the charge follows the corner's own capacitance. Both cases carry 1 %
more charge than C times the step, because the loop's finite gain loses 0.1
to 0.6 %, and the post script fails a step under the row's 0.3 V.

**Wrong-way kick of a charge dumped through a transmission gate.** The
second settle case dumps the same charge from a charged cap_cmim through
tgates of the product's size, switched by the real clock generator. The
charge arrives within a nanosecond and first throws the output 0.2 to 0.3 V
the wrong way through the feedback capacitor, so this case sets both settle
rows at slow. A dumping capacitor sized for 0.40 V gave 344.6 ns on
settle_out at slow; the smallest that the 1.08 V supply allows (0.45 V)
gave 332.1 ns. Its 0.92 pF (INT1) and 0.77 pF (INT2) lower the feedback
factor below the product's 0.30 pF units, so the case errs slow. Each step is
timed from a tenth of the early phase's rise, because timing it from the
late phase's mid-supply crossing put part of the kick before the start.

**Settle steps not centred on vref.** The settle decks' comments, and a
first datasheet wording, placed the steps between vref - 0.15 V and vref +
0.15 V. The output starts at the DC level that the op amp holds through
rdc, which lies off vref, and the preset moves it only half a step down
from there. Read at 590 ns from the records of the clean-clone CI run of
c1ea656, the low end of the steps was 0.126 to 0.257 V below vref for INT1
and 0.137 to 0.203 V for INT2, both widest at slow. The comments and the
datasheet now say where the steps run, with the low ends per corner. The
decks were not changed, so their steps stay off centre, and no deck steps
the output toward the ends of its range.

**ngspice control blocks.** In a ``let``, ``<`` is an output redirect, so
comparisons use ``lt`` and ``gt``. ``meas avg`` with ``to=`` past the end of
the run stops silently at the end, and a failed ``meas`` keeps the vector's
old value, so the power deck starts every window from a value its checks
refuse. A first power deck read as if ``alter vname dc = value`` had left
its source unchanged; a check on 2026-12-27 (a DC source under op and
under tran, in ngspice 45) found that form, ``alter vname = value`` and
``alter vname dc = $&vector`` all set the source, so the cause lay
elsewhere and was not found. The decks use the last two forms.

**Power measured before the comparator ran.** The power bench averaged 10
to 20 us, before the first auto-zero, and took the latch's start-up
current. It now runs to 470 us and averages the second decision slot (two
falls of strobe, 64 us, with az's rise inside) and 16 clocks from 1 us
after done rises; the row takes the larger. At typical the slot gave 104.03
uW and the window after done 104.19 uW (power bench on 2026-12-27, before
the Miller capacitor of opamp was changed).

6 Offset model and calibration
------------------------------

**Trim curve bends over the range.** Leg weights taken from code 0 predicted
code 63 0.74 LSB off at typical, because the first stage turns the steered
current into offset along a curve that bends by a few per cent at the range
ends. The model now fits a cubic in the steered sum to 16 codes of one
clocked run (each bit from both ends, and the half cell either side of the
middle). Its residual is 0.01 LSB, and a sweep of all 64 codes at typical
differed from it by at most 0.025 LSB at the time; under trap at reltol
1e-4 with opamp's 2.3 pF Miller capacitor the sweep differs by up to 0.074
LSB at typ and 0.12 LSB at fast (runs/superposition.csv, 2026-12-27 10:00
UTC).

**Offset runs stopped at slow_cold.** The comparator deck of the offset bench
stopped with 'timestep too small' at vref at the latch strobe, and one trim
run stopped the same way just after a clock edge, at every trtol. The
comparator deck now feeds vref through 1 kOhm, as the comparator bench
does, and a deck that still stops this way is run once more with
``.option trtol=1``. Over 20 seeds at slow_cold, two comparator decks still
stopped at the latch's firing (seeds 11 and 17), and both ran through with
vref behind the top cell's 50 Ohm, where two other seeds stop. The bench
now tries 50 Ohm after 1 kOhm before a seed counts as failed; seed 11 then
gave -0.017 mV, and seed 1 kept its 0.002 mV. Both fallbacks have since gone
(see Timestep too small at vref, below).

**Ladder DNL still above 0.25 LSB (attempt 2).** Over the 20 seeds of the
first full sign-off run of this design the worst DNL was 0.20 LSB at typ,
0.26 at slow, 0.41 at slow_cold and 0.31 at fast (attempt 1, the first cut:
0.98 LSB at slow_cold). The calibrated offset still stays under 0.73 mV at
every corner and seed, so the offset row holds, but the budget of the plan
is not met. The clean-clone CI run of commit fafe262 gave the same figures.
The sweep of all 64 codes at the nominal seed (make superposition on
fafe262, 2026-12-26) shows where the error comes from: the step at the MSB,
from code 31 to 32, is -0.22 LSB at slow_cold, -0.10 at slow and +0.15 at
fast, and under 0.05 at typ. The rungs' 2.2 % leaves the MSB step near zero
at typical, but this part of the error moves with the corner by 0.37 LSB,
more than a change of rung width can centre inside 0.25 LSB once the
mismatch of the seeds (0.2 LSB worst at typ, where the MSB step is near
zero) is added. A third attempt has to cut the corner dependence of the
division as well as the mismatch, and it needs the core drawn again (below).

**Ladder DNL, attempt 3 (studied on the schematic ladder, not in the circuit
yet).** The ladder DC bench (make ladder_dc) reads the leg currents through
0 V sources at the op amp's operating point, in seconds a run where a
clocked trim run takes minutes, and it leaves out the first stage. On the
circuit as it stands it gave MSB steps of +0.01, -0.10, -0.18 and +0.14 LSB
at typ, slow, slow_cold and fast at the nominal seed, close to the clocked
sweep's, and a worst DNL over 20 seeds of 0.27, 0.25, 0.38 and 0.46 LSB
(runs/ladder_dc.csv, 2026-12-26 07:16 UTC), somewhat above the offset
bench's, whose seeds draw the mismatch of other devices.

A study script on copies of the ladder, not kept, held every leg top at one
ideal voltage, with the rungs as wide as the legs. The MSB step error then
grew with that voltage, from 0.004 to 0.026 LSB over the corners at 0.10 V
to 0.48 to 0.78 LSB at 0.45 V, and moved more with the corner the higher the
tops sat. In the circuit the tops sit at 0.26 to 0.40 V, and the MSB leg's
top sits 29 to 52 mV above the LSB leg's, because the narrow cascodes of the
small legs run at another current density. The 2.2 % of rung width cancels
the error at typical only.

The candidate was run on the ladder DC bench with LADDER_NETLIST set to a
copy of circuit/opamp_trim.spice with these changes: each leg cascode built
from one unit of 0.3u by 48u repeated 32, 16, 8, 4, 2, 1 and 1 times (ng),
so that every leg top sits within 2 mV of the others; the cascode gates on a
new port cg, tied to the bias block's input node (two gate-source voltages)
in place of vref, which puts the tops at 0.21 to 0.26 V over the corners;
rungs as wide as the legs; ladder units of 19.3u by 34.6u (668 um2, four
times the area), whose W/L keeps the LSB leg at 37.2 nA at typ against 37.6
nA now. It gave a worst DNL of 0.03 to 0.04 LSB at the nominal seed and
0.13, 0.13, 0.11 and 0.17 LSB over 20 seeds at typ, slow, slow_cold and fast
(2026-12-26 07:22 UTC). On the way, cascode units of 0.3u by 32u with ladder
units of 22.6u by 29.6u gave 0.10 to 0.17 LSB over the seeds but a 38 %
larger LSB, and the same cascodes with units of 16.3u by 29.6u gave 0.31 LSB
at fast.

Still open: the core is not drawn with the candidate (its ladder grows by
about 10000 um2), opamp_trim and every deck that places it need the port cg,
and the offset bench, the row's own bench, has not run it; the first stage
and the steering, which the DC bench leaves out, are only in the clocked
runs. The row stays open at the circuit's 0.41 LSB.

**Offset bench over its CPU budget.** One seed took 84 to 174 CPU seconds in
the first runs, against the plan's one minute, because the 39-clock trim run
spends about 3 s a clock in the clock-edge bursts. The bench prints its CPU
time per seed; with the extracted core, the clean-clone CI run of commit
fafe262 printed 120 to 544 CPU s a seed, 12320 s over the 80 seeds, still
over the budget (``ci_time`` in ``signoff/pending``). Under trap at reltol
1e-4, with the comparator behind INT2, the 80 seeds took 116 to 181 CPU s
each, 11365 s in all (offset bench on the working tree after 243a980, 2026-12-27, 66 seeds
at 07:19 UTC and the 20 of fast at 09:27 UTC); ``offset_cpu`` in
``signoff/pending``.

**Offset model from a DC trim curve (not adopted).** A cheaper model takes
the trim curve from a deck built from the seed's own trim deck, with the
clock stopped in p1 and both integrators held, so that INT2's op amp follows
vref with its own offset while the 16 points of the trim plan step through
one transient. A 20-clock run with the real clock generator then gives
INT2's clocked offset at codes 0, 63 and 32 and INT1's settled value, and a
quadratic through those three codes places the DC curve. The clocked offset
is 8.3 to 10.1 % larger than the follower offset, as the capacitance on
K5's switched plate, charged to the summing node's offset in every p2, would
make it, and bends away from it by up to 0.06 LSB over the range. Over 5
seeds at each of the four corners (make offset_check, runs/offset_check.csv,
2026-12-27 07:16 UTC, tree 243a980 with the offset bench's changes) the two
models differed by up to 0.19 LSB (slow, seed 2, code 63), over the 0.1 LSB
allowed, and the best code differed at fast, seed 3 (26 against 27), so the
offset bench keeps the 39-clock model. The DC model and its short run cost
75 to 123 CPU s a seed against 102 to 152 s for the 39-clock run. An earlier
version of the decks came closest (0.105 LSB worst, every best code equal,
comparison of 05:05 UTC the same day).

**Clocked offsets read before the trim settles.** The same comparison ran
the 16 points once more, reading each code only in its second clock after
the load. On the same devices that run puts the 39-clock model 0.049 to
0.132 LSB from it at every seed (worst at slow) and the DC model within
0.053 LSB. The 39-clock run reads each code in the clock right after its
load, most of them after a full-scale step, 0.45 us after the load, while
the trim ladder is still settling, and divides the follower's offset error
at that instant by K5. The short run therefore reads only the last clock of
each segment. The offset bench and every user of its model still read the
first; a run that reads the second took 146 to 184 CPU s a seed against 102
to 152, which CI has no room for. Open (``offset_accuracy`` in
``signoff/pending``).

**INT1's settled value at trtol 7.** The offset decks have no XSPICE, so
ngspice keeps trtol at its default of 7, where every whole-circuit deck runs
at 1. Against a converged run (gear, reltol 1e-5, trtol 1, 1 ns largest
step) of the 20-clock run at seed 1, INT1's settled value came out 0.07 LSB
off at typ, 0.002 at slow_cold and 0.12 at fast (offset_check --reference,
2026-12-27 06:23 UTC). The 39-clock trim deck of fast, seed 1 at trtol 1
moved INT1's settled value by 0.075 LSB and the model by at most 0.075 LSB,
with the same best code, and took 141 against 92.2 CPU s (2026-12-27, decks
run alone). The offset bench stays at trtol 7 for CI's time, and its error
stands in ``offset_accuracy``.

The figures in the next four notes (operating points, device lists, the
comparator deck, the stops at vref) come from development runs of the offset decks on
2026-12-27, on the working trees after commits efda39c and 243a980, whose
logs were not kept; the comparisons that name a record are noted where they
stand.

**Operating points stepped in a transient.** Stepping the 64 codes with one
``op`` each took 407 s at typ (seed 1), each op going through gmin stepping,
source stepping and a transient operating point, because the comparator's
storage nodes float while az is low. With az high each op still needed
dynamic gmin stepping (1.7 s), and a DC sweep of a code decoded by B
sources needed it at every point. A transient that holds each code for 1 us
and reads it at 0.95 us gives the same offsets within 3.4 uV, 16 codes in
8 s.

**Each seed's decks draw the same devices.** The kit draws every device's
samples with agauss as the netlist expands, from the sequence that
``.option seed`` starts, so decks with the same instances in the same order
draw the same devices whatever their sources, and a deck with other
instances (the comparator deck of the first offset bench) draws other ones.
The trim decks and the comparator deck of a seed place the circuit's
devices in one order and differ in their sources and bench elements only.
Each lists every MOS device's delvto, factuo, w and l and every capacitor's
value with ``show`` after its analysis, and the bench fails when two lists
differ in any device below the top level; the rppd samples are not listed
but come from the same sequence.

**Comparator offset behind INT2.** The comparator deck is now the seed's own
circuit behind the top cell's 50 Ohm reference, with vout held by
opamp_trim with C_B in p1 and loaded by the converter, the comparator and a
copy of the K6 branch. The clock is stopped in p1 except for one clock
inside each auto-zero, in which INT1, held as a follower of its own
reference stepped by a chosen amount, moves vout through K5. One transient
makes seven decisions with the logic's az and strobe timing and stops before
each of those clocks, where the control block bisects the held level from
the decisions so far; a transient per decision spent 2 s on each operating
point. The clock first coincided with az rising, and vout then landed 80 uV
off in one decision of nine (an az edge within a nanosecond of a phase
edge), so the clock now sits inside the auto-zero. The hold drifts with the
summing node's leakage (-10.6 uV/us at slow, seed 1), so the level is read
200 ns after the strobe edge, before the latch fires. Over the 80 seeds of
the four corners the final bracket was 9.9 to 22.2 uV and the deck took 27
to 46 CPU s a seed, against 16 s for the deck it replaces. At
slow_cold with nominal devices, so that both decks simulate the same
devices, the old deck (the comparator alone, vref behind 1 kOhm, its input
from a source through 1 kOhm) gave -0.0024 mV and the new one -0.0028 mV
with a bracket of 18.5 uV (offset bench of commit 243a980 and of the
working tree after it, 2026-12-27 09:30 UTC).

**Timestep too small at vref.** In the first comparison run six decks of 20
seed-corners stopped with 'timestep too small' naming vref: the 20-clock
run at typ, seed 3 (14.52 us, the p2 edge of clock 14), the 39-clock run at
slow_cold, seed 5 (19.03 us), and the comparator deck at typ seed 5,
slow_cold seeds 3 and 4 and fast seed 3, each at a strobe edge or a latch
firing. A wire load of 60 fF, 100 fF or 1 pF on vref in place of 30 fF,
method gear, trtol 1 and itl4 100 each moved the stops or left some in
place. With all nodes saved, the last accepted step before the stop at typ,
seed 3 was 3.9 ns long and landed on the clock generator's ramp tripping its
NAND gate, and at fast, seed 3 a 57 ns step landed on the latch's delay ramp
tripping its inverter; Newton then failed at every shorter step down to the
limit. vref is the node where the residual was largest, not the cause. A
source that drives nothing now puts breakpoints every 3 ns from 6 to 36 ns
after every clock edge and every 10 ns from 150 to 450 ns after every strobe
edge; all six decks then ran through, and so did the 20 seed-corners of the
comparison and the 80 of the offset bench. The 39-clock deck of fast, seed
1 took 92 CPU s with the breakpoints and 95 s without, and its model moved
by up to 0.051 LSB with the same best code (decks run alone on
2026-12-27), another sign that the trim decks at trtol 7 are not converged
(``offset_accuracy``). No file in circuit/ was changed; a slow ramp into a logic gate
is the circuit's, and a sharper trip (a Schmitt input, or a shorter ramp)
is open.

**Fallbacks removed.** The offset bench's retry at trtol 1 and its
comparator deck's second resistor are gone, and run() runs every deck once.
No bench keeps a fallback, so none prints a count of fallbacks taken.

**Bracket at slow_cold (attempt 2, met).** The first circuit read +5.0 mV at
code 35 and +7.4 mV at code 37 at slow_cold, both above vref, because the
push-pull sink's leakage-held gate had moved in the whole circuit. With the
class-A sinks, the new offset model and the 90-clock test-mode decision,
trim_flip at slow_cold put the model's code at 29 (model offset -0.14 mV,
LSB 1.40 mV) and the whole circuit read -1.53 mV at code 28 and +1.25 mV at
code 30, so the comparator decided low and high.

7 Drawn core
------------

**Finger width changed by the layout.** The first layout drew the class-A
sink as 9 fingers of 8 um instead of the schematic's 18 of 4 um. LVS still
matched, because it compares total width, but the models see the finger
width, and stab_out of the whole filter on the extracted core gave a pole
spread of 4.45 and Q of 0.458 at slow_cold. A schematic with 8 um fingers
reproduced the miss (spread 5.48). Every device now keeps the schematic's
finger width.

**Pole spread of the extracted core near its lower bound at fast.** The
wiring of the drawn core (1.63 pF in all, 80 fF on the output) put the
pole spread at fast at 2.13 and Q at 0.684. The Miller capacitor was grown
from 44 to 46 um square, which gives 2.29 to 3.29 and Q of 0.53 to 0.65 on
the extracted core at the four corners, with settling of 226 to 270 ns.

8 Model and logic flow
----------------------

**Distortion fit reached into the rails.** The first THD estimate fitted a
fifth-order polynomial to each op amp's DC transfer over the whole sweep of
+-0.4 V about vref. At slow (1.08 V, 85 C) the output stage leaves the rail
near +0.3 V, the local gain falls from 760 to 24, and the fit missed the
sweep by 0.28 mV, which set THD at -72 dB. The fit now covers +-0.35 V,
which holds the 0.3 V tone, at ninth order (misfit 3.3 uV at slow), and
the model refuses an integrator output outside the fitted range.

**Noise of the summing node read beyond the switches.** .noise taken at
the summing node itself gave a large tail at 1 to 10 GHz from the switches
and the wire capacitance, so the sampled variance did not converge inside
the sweep. The noise bench reads the voltage across the capacitor that the
phase end freezes, which the switch resistance band-limits, and fails when
more than 10 % of the sample variance lies in the top decade.

**Two op amp copies coupled through one bias line.** Each noise deck holds
the op amp in both of its phases. With one bias block for both copies, the
nbias line carried one copy's noise into the other. Each copy now has a
bias block of its own.

**Holding-phase noise below 1 kHz.** In the holding phase the input
device's gate current noise integrates on the feedback capacitor, and the
.noise run's inductor leaves that path unbounded where the filter loop
would hold it. At 100 Hz opamp's input device gives 1.84 uV/sqrt(Hz) there
against 0.14 uV/sqrt(Hz) in the integrating phase. The direct path takes
the larger density of the two phases at each frequency, so the estimate
errs high: 138.7 to 144.8 uVrms at typ, slow and fast in the noise bench
runs on the working tree of 2026-12-26 and again in the clean-clone CI run
of 6d7d24a, against 127.8 to 137.1 with the integrating phase alone in the
former runs.

**Routing core snapped below the power ring's minimum.** A core of 100 um
by 100 um was snapped to 94.5 um high, under the 100 um that the stock
power ring wants. The core is now given on the site and row grid, 100.8 um
by 102.06 um (27 rows).

9 Open
------

**Bias lines against a drain swing.** A 4u/2u user's own output
conductance changes its current by a factor of 1.26 to 1.30 between 0.15 V
and 0.6 V of drain, so the lines cannot meet the 10 % budget over that
whole drain range. Three attempts are recorded, the last two as a study on
a bench of three kinds of user on a 2.5 uA line, each on its own diode
(``make bias_users`` on commit 6d7d24a, 2026-12-26 14:45 UTC,
``runs/bias_users.txt``; errors at 0.15 V and 0.6 V of drain):

1. The split tree as built, 4u/2u users: -4.6 to -12.7 % and +13.7 to
   +18.9 % over the four corners and the fast crossing, a span of 23.5 to
   26.7 %.
2. Users and diode four times as long, 16u/8u: -1.1 to -5.9 % and +11.8 to
   +14.4 %, a span of 15.5 to 17.7 %. The low end is met, the high end not.
3. A 4u/2u cascode over each 4u/2u user, its gate on a 1u/2u diode over a
   4u/2u diode: +5.2 to +6.1 % at 0.6 V, but at 0.15 V the cascode leaves
   its user only 0.135 to 0.145 V of drain and the current falls 6.4 to
   13.1 %. A cascode has no room under the 0.15 V drain of the op amps'
   tails.

The analysis: the error of a simple user is set by where its drain sits
against the diode's, and the long user's span of at most 17.7 % is inside
the 20 % window, so a reference whose diode drain is held at the middle of
the drain range (about 0.375 V) would put 16u/8u users within about 9 %.
That needs a loop on the reference diode and longer tails in every block,
and is not built. The budget is not met as written.

**Pole spread over the corners.** The pole spread of each op amp moves by
a factor of about 1.5 from fast to slow_cold and by another 1.2 between the
two phases of its integrator, so the closed-loop Q spans about 0.17 of the
0.207 that the rows allow. gm1 of the weak-inversion input pair and gm6 of
the second stage follow temperature and process differently. The margin
aim of finding SR8, Q between 0.53 and 0.68, is not met by INT1's op amp (0.517 to
0.686) and needs a bias in which the two track.

**Latch offset not stored.** Auto-zero stores the preamplifier's offset
only; the latch's own offset is divided by the preamplifier gain of 33 to 59.

**Systematic offset.** With the second stages at the current density of
their mirror loads, the untrimmed output offset at typical fell from about
-5 mV to 2.99 mV (offset bench at the nominal seed).
