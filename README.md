<!--
  ------------------------------------------------------------------------------
  README.md    circtrimfilter, self-trimming SC low-pass on IHP SG13G2
  ------------------------------------------------------------------------------
-->

# circtrimfilter

circtrimfilter is a second-order switched-capacitor Butterworth low-pass filter
for the voice channel of a hearing-health earbud, at transistor level on IHP
SG13G2 (sg13_lv MOS, cap_cmim, rppd). Its corner is 20 kHz at a 1 MHz clock and
it runs from 1.08 to 1.32 V over -20 to 85 C. At power-up a successive-
approximation search sets a 6-bit current trim in the output op amp, so that
the output sits on the 0.6 V reference before the SAR converter behind it
samples.

## 1 Design

The biquad is a Fleischer-Laker loop of two parasitic-insensitive integrators
with the damping on the first integrator (INT1) and the output taken from the
undamped second one (INT2). The DC output is then set by the charge balance at
INT1's summing node, so the trim in INT2's op amp moves it by K4/K6 = 1.49
times its input-referred step. The DC gain is -1 (the output is inverted about
vref). Both op amps are two-stage Miller amplifiers with class-A stacked sinks
on their bias line, compensated by closed-loop pole placement: the pole spread
p2/p1 lies between 2 beta A0 and 4 beta A0 at the feedback factor that each
integrator presents while it settles, which keeps the closed-loop Q between
0.5 and 0.707. The output op amp with its trim ladder and Miller capacitor is
drawn in Magic from the kit's generators, and every simulation of the filter
uses its extracted netlist, with the parallel fingers of each device written
as one device.

```
                      vref                                   vref
 vin --1k(bench)--+    |                                      |
                  |  +-+--------------------------------------+--------------+
                  +--| K1 -->[ INT1: opamp, C_A, damping K4 ]--V1--K5-->     |
                     |        ^                                [ INT2:       |
                     |        +--------------K6----------------  opamp_trim, |--+-- vout
                     |                                           C_B ]      |  |
                     +-----------------------------------------------------+  |
 clk -----> clkgen --> p1 p2 p1e p2e and complements, to every switch           |
 ibias ---> bias ----> nb_in, nb_out, nb_cmp                                    |
 vout, vref --> preamp (auto-zeroed) --> strongarm --> cal_logic --+-- trim[5:0], half to opamp_trim
 rst_n, test_en, test_code[5:0] --------------------> cal_logic   +-- az, strobe, cal, hold, done, cmp_out
```

The calibration runs from reset release as follows. Slot 0 lets the filter
settle for 16 clocks at the first trial code, six slots of 64 clocks decide
the trim bits with the half-LSB cell on, and a final slot of 40 clocks holds
the final code with the half cell off, so done rises at clock 442 with vout
already settled. The latch fires 270 to 370 ns after the clock edge that
opens p1, so it judges vout as the SAR converter behind it samples it. In
test mode the comparator decides 90 clocks after a code is loaded and every
64 clocks after that.

The blocks are listed in the following table. Each leaf block is one
hand-written SPICE file in `circuit/`.

| Cell | File | Function |
|---|---|---|
| opamp | circuit/opamp.spice | INT1 op amp, NMOS input pair, class-A sink, Miller cap_cmim with rppd nulling resistor |
| opamp_trim | circuit/opamp_trim.spice, layout/opamp_trim.tcl | INT2 op amp with the 6-bit M-2M trim ladder and the half-LSB cell; the drawn core |
| tgate | circuit/tgate.spice | CMOS transmission gate |
| clkgen | circuit/clkgen.spice | non-overlapping two-phase clock with early phases, two or three gates per edge |
| bias | circuit/bias.spice | bias lines from the 10 uA input |
| preamp, strongarm | circuit/preamp.spice, circuit/strongarm.spice | auto-zeroed preamplifier, and StrongARM latch with its strobe delay |
| dbuf | circuit/dbuf.spice | buffer from a logic output to switch gates |
| biquad, comparator, circtrimfilter | circuit/biquad.spice, circuit/comparator.spice, circuit/circtrimfilter.spice | levels above the leaf cells |
| cal_logic | logic/cal_logic.sv, circuit/cal_logic.spice | calibration and test mode, run in ngspice through d_cosim and Verilator |

The drawn core is shown below (136 um by 166 um, 22626 um2, from
`make layout-plot`). The input pair and the mirror load are placed ABBA, the
two top bits of the ladder are common-centroid between dummies, and a P+ ring
with tie stripes between the rows keeps every N+ area within 10.6 um of a
substrate tie (`layout/rules.py`).

![opamp_trim layout](doc/opamp_trim_layout.png)

## 2 Results

The figures below come from the clean-clone CI run of commit 70a58fa
(`.ci/run` with an empty HOME, started on 2026-12-27 at 10:48 UTC on the
machine's 8 cores, 74.2 minutes), with the sign-off command's four corners
(typ: tt 1.2 V 27 C; slow: ss 1.08 V 85 C; slow_cold: ss 1.08 V -20 C;
fast: ff 1.32 V -20 C). The output op amp is the extracted drawn core, its
parallel fingers merged, in every simulation of the filter; every other block is a schematic with
estimated wire loads. The Source column says which: "extracted core" for a
bench of the output op amp alone, "whole circuit" for a transistor-level run
of the filter (extracted core, other blocks schematic), "model" for the
Python model, whose parameters come from transistor benches run in the same
bench at the same corner, "logic with model" for the SystemVerilog
cal_logic run on the offset model, and "flow" for cal_logic through the
OpenROAD flow. The datasheet (`doc/datasheet.rst`) gives the same figures
with its curves.

| Row | Limit | typ | slow | slow_cold | fast | Source |
|---|---|---|---|---|---|---|
| spread_in, p2/(p1 beta A0), worse phase | 2 to 4 | 2.50 | 2.77 | 3.66 | 2.24 | schematic |
| q_in, worse phase | 0.5 to 0.707 | 0.641 | 0.560 | 0.517 | 0.686 | schematic |
| spread_out, worse phase | 2 to 4 | 2.53 | 2.77 | 3.27 | 2.29 | extracted core |
| q_out, worse phase | 0.5 to 0.707 | 0.617 | 0.583 | 0.534 | 0.655 | extracted core |
| settle_in (ns), 0.3 V steps with the low end 0.13 to 0.26 V below vref, to 0.1 %, worse case | 350 | 192.5 | 264.4 | 232.6 | 168.0 | schematic |
| overshoot_in (%), 0.3 V steps with the low end 0.13 to 0.26 V below vref | 5 | 0.15 | 0.21 | 0.62 | 0.31 | schematic |
| settle_out (ns), 0.3 V steps with the low end 0.14 to 0.20 V below vref, to 0.1 %, worse case | 350 | 262.0 | 332.1 | 291.1 | 233.7 | extracted core |
| overshoot_out (%), 0.3 V steps with the low end 0.14 to 0.20 V below vref | 5 | 0.21 | 0.09 | 0.08 | 0.64 | extracted core |
| settle_in_step (V), project's row | at least 0.3 | 0.3018 | 0.3018 | 0.3020 | 0.3018 | schematic |
| settle_out_step (V), project's row | at least 0.3 | 0.3026 | 0.3024 | 0.3026 | 0.3025 | extracted core |
| gain_10k (dB), code 32 | -0.56 to 0.0367 | -0.299 | -0.313 | -0.305 | -0.289 | whole circuit |
| model_gain_agreement (dB) | 0.2 | 0.003 | 0.007 | 0.006 | 0.002 | model against whole circuit |
| noise (uVrms), 100 Hz to 20 kHz, estimate | 150 | 139.4 | 145.5 | 112.9 | 143.0 | model |
| thd (dB), 0.6 Vpp at 5 kHz, stretch | -60 | -91.4 | -75.1 | -79.5 | -91.6 | model |
| trim_bracket | 1 | 1 | 1 | 1 | 1 | whole circuit |
| calibration_clocks | 448 | 442.75 | 442.75 | 442.75 | 442.75 | logic with model |
| calibration_code_error (LSB) | 1 | 0 | 0 | 0 | 0 | logic with model |
| offset_calibrated (mV), worst of 20 seeds | 2 (stretch 1) | 0.627 | 0.743 | 0.720 | 0.482 | model |
| offset_untrimmed (mV), worst of 20 seeds | printed | 7.56 | 8.75 | 6.61 | 7.62 | model |
| typ_run_calibration (clocks) | 448 | 442.75 | | | | whole circuit with logic |
| typ_run_offset (mV) | 2 | 0.0474 | | | | whole circuit with logic |
| typ_run_gain (dB) | -0.56 to 0.0367 | -0.299 | | | | whole circuit with logic |
| power (uW), larger of a calibration slot and after done | 200 | 104.2 | | | | whole circuit |
| logic_bench (failures) | 0 | 0 | | | | cocotb bench, logic with model |
| logic_reset_unknowns | 0 | 0 | | | | Icarus reset test |
| flow_setup_slack (ns) | 0 | 798.99 | | | | flow, slow and fast Liberty, 5 % derate |
| flow_hold_slack (ns) | 0 | 0.114 | | | | flow, slow and fast Liberty, 5 % derate |
| flow_violations | 0 | 0 | | | | flow |

The settle benches step each output 0.3 V up and down about the DC level that
their 1 GOhm summing-node path leaves, so the steps are not centred on vref.
Their low ends were read from the decks' records of the clean-clone CI run of
commit c1ea656, whose settling and overshoot figures equal those above, and the
datasheet gives them per corner (section 4).

That run passed with SIGNOFF PASS for the filter (26 of 26 rows: the
specification's 24 and the project's two settle_step rows, and the three
planted faults caught) and SIGNOFF PASS for the drawn core. What stays open
is listed in `signoff/pending`, which CI prints: budgets and aims of the
plan and of the review of the signed-off circuit (each bias line's 10 %
budget, the simulation speed, CI's time, the trim ladder's DNL, the Q and
noise margins, the offset bench's CPU time and accuracy), none of them a row
of the specification. The noise figure is an estimate: ngspice has no
periodic noise analysis, so the noise bench adds .noise of each op amp in
its integrator to sampled kT/C of every switched capacitor, folded by the
clock and shaped by the model, and it errs high (see the datasheet, section
4). typ_run ended on code 28, the model's code at typical, printed vout
0.0423 mV from vref at the first p1 after done beside the settled 0.0474
mV, and printed both bias lines (the op amps' sink gates) at 285.63 mV after
power-up and after 500 us of clocking.

The gain bench also prints the whole circuit's DC output at code 32 beside
the offset model. Their difference was 0.034 LSB at typ, -0.007 at slow,
-0.041 at slow_cold and -0.026 at fast, inside the 0.25 LSB that the
bracket margin needs; the model's LSB there was 1.160, 1.410, 1.402 and
0.935 mV. The worst ladder DNL over the 20 seeds was 0.19, 0.23, 0.35 and
0.33 LSB at typ, slow, slow_cold and fast (see `signoff/pending`). The flow
put 251 cells besides fill (40 flip-flops) in a core of 100.8 um by 102.06
um, at 39 % utilisation.

That CI run took 74.2 minutes (4451 s; `make check` 4445 s), against the
specification's aim of 30 minutes and the project's budget of 45 minutes and
200 CPU minutes on 8 cores. The clean-clone CI run of commit c1ea656, alone
on the machine's 8 cores, took 58.7 minutes (3523 s; `make check` 3506 s),
before CI printed its CPU minutes.
The sign-off of the filter's configuration took 4252 s for its rows and 161
s for its three planted faults; the drawn core's configuration ran beside
it and gave SIGNOFF PASS by minute 2.8. Every run started at
once; the command benches' decks took turns in seven slots, the offset
seeds after the others, and typ_run and power, decks that signoff starts
itself, ran outside the slots. The table gives the minute of CI at which
each bench's runs ended, read from their files' times.

| Bench | Runs | First ended at minute | Last ended at minute |
|---|---|---|---|
| stab_in, stab_out, settle_in, settle_out | 16 | 1.1 | 2.3 |
| logic | 1 | 1.2 | 1.2 |
| flow | 1 | 3.5 | 3.5 |
| calibration | 4 | 5.1 | 8.3 |
| trim_flip | 4 | 25.3 | 51.8 |
| gain | 4 | 31.0 | 50.5 |
| noise | 4 | 30.1 | 41.6 |
| thd | 4 | 30.9 | 47.1 |
| power | 1 | 35.4 | 35.4 |
| typ_run | 1 | 56.9 | 56.9 |
| offset | 80 | 29.3 | 71.5 |

typ_run, the whole job from power-up at typical, took 56.8 minutes of wall
time at normal priority, against 41.7 minutes alone on the machine, and the
offset bench printed 160 to 231 CPU s a seed, 14974 s over its 80 seeds,
against 116 to 181 s with six runs on the machine: with every core busy,
typ_run took 1.36 times its time alone and an offset seed 1.3 to 1.4 times
its CPU time. CI is bound by the
machine's CPU, and typ_run alone, with setup and faults, comes near 60
minutes (see `ci_time` in `signoff/pending`).

The extracted core runs in its own configuration, `signoff/opamp_trim.toml`,
which holds it to zero DRC errors, an LVS match and the settle_out and
overshoot_out rows at the four corners. Its area is 22626 um2.

The next two records were run on commit fafe262 on 2026-12-26. `make
rail_start`, started at 06:06 UTC while the clean-clone CI run of that
commit (started at 05:24 UTC) went on, ran the whole calibration at typical from V1 at vdd and vout at
ground, with the extracted core: done came at clock 442.75 on code 28, the
model's code at typical, with vout 0.053 mV from vref when settled and 0.048
mV at the first p1 after done (`runs/rail_start.csv`, 31 minutes). The
command of `make blocks` (`python3 -m benches.record`), at 06:37 UTC, ran
the design benches of the leaf blocks at their corners: all 22 benches gave
their figures (`runs/block_benches.csv`).

On 2026-12-27, on the working tree after commit 243a980
(trap at reltol 1e-4, opamp's 2.3 pF Miller capacitor), `make crossings`
at 06:54 UTC ran the shortest bench of each block at four crossing corners
(ss at -20 C with typical passives, ff at 85 C and 1.08 V, ss with bcs
passives, ff with wcs passives): all 40 benches gave their figures and
every row held, with q_in 0.552 to 0.678, q_out 0.551 to 0.670, settle_in
at most 207.8 ns and settle_out at most 287.6 ns (`runs/crossings.csv`).
`make superposition` at 10:00 UTC found the 64 codes within 0.074 LSB of
the leg weights at typ and 0.12 LSB at fast (`runs/superposition.csv`).
`make -j2 crossings superposition`, whose records were written at 07:36 and
08:03 UTC, gave the same two records. `make offset_check` (07:16 UTC,
`runs/offset_check.csv`) compared the offset model from a DC trim curve with
the offset bench's clocked model on 5 seeds at each corner: they differed by
up to 0.19 LSB and gave another best code at fast, seed 3, so the clocked
model stays.

`make ladder_dc`, at 07:16 UTC on the tree of the commit that adds it (the
circuit of fafe262), read the DC leg currents of the trim ladder (schematic)
at the four corners: a worst DNL of 0.04 to 0.18 LSB at the nominal seed and
0.25 to 0.46 LSB over 20 seeds (`runs/ladder_dc.csv`; see `signoff/pending`
and the design notes on the ladder).

`make bias_users`, at 14:45 UTC on commit 6d7d24a (the
circuits of fafe262), ran a bias line's users of three kinds at 0.15 V and
0.6 V of drain: as built (4u/2u) -4.6 to -12.7 % and +13.7 to +18.9 %, four
times as long (16u/8u) -1.1 to -5.9 % and +11.8 to +14.4 %, and cascoded
-6.4 to -13.1 % and +5.2 to +6.1 %, where the cascode leaves its user only
0.135 to 0.145 V of drain (`runs/bias_users.txt`; see `signoff/pending` and
the design notes, Open).

The command of `make speed` (`python3 -m benches.speed`), at 06:12 UTC on
2026-12-27 on the working tree after commit efda39c, with three other
simulations running, ran the whole circuit at 13.16 us of circuit time per
CPU minute at typical under trap at reltol 1e-4: 182.4 CPU s for the 40 us
test-mode run, 477.2 accepted and 170.8 rejected timepoints and 2191 Newton
iterations per clock, 87.6 % of the points within 40 ns of a clock edge.
`make reference` (05:26 to 06:08 UTC the same day, `runs/reference.csv`)
judged that setting against a converged reference at typ, slow_cold and
fast: its worst vout error at the end of p1 was 0.20, 0.02 and 0.30 of the
bar. 13.16 us is short of the 40 us that the plan aims at, so the
whole-circuit benches set the length of CI (see `signoff/pending`).

## 3 Tools

The project needs the following tools on the machine. `.ci/run` installs the
Debian and Python packages and checks that the rest are present.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` | every simulation |
| Magic and KLayout | the drawn core, its GDS and its picture |
| Verilator and ngspice's `vlnggen` script | the logic inside ngspice (d_cosim) |
| Icarus Verilog with cocotb | the reset test and the self-checking testbench of the logic, and the logic on the model's decisions |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys (read_slang) | cal_logic from SystemVerilog to a routed block with sg13g2_stdcell (`flow/run.sh`) |
| Python 3.11 with numpy, scipy, matplotlib, pytest, klayout and cocotb | command benches, measurement code, model, rule script and tests |

## 4 Use

The set-up commands are these.

| Command | What it does |
|---|---|
| `make typ` | the whole filter with its logic at typical: power-up, full calibration, then a 10 kHz tone; prints the calibration clocks, final code, output offset and gain |
| `make check` | the test command: builds the logic and the drawn core, runs the rule script and pytest, then `signoff run` on each configuration in `signoff/`, side by side; the command benches' decks take turns in one slot fewer than the machine's cores (`CIRCTRIMFILTER_SLOTS` sets another count) |
| `make layout` | draws opamp_trim in Magic into `build/layout/opamp_trim.gds`; `make layout-rules` measures LU.b and the wide-line spacing rules on it |
| `make core-netlist` | extracts the drawn core with `signoff extract` and writes it with parallel fingers merged into `build/layout/opamp_trim.spice`, the netlist that every simulation of the filter uses |
| `make speed` | a 40 us test-mode run of the whole circuit at typical; prints circuit time per CPU minute and timepoints per clock |
| `make reference` | the same run at typ, slow_cold and fast under converged settings and under each candidate setting; prints each setting's worst vout error at the end of p1 against the bar, with timepoints and Newton iterations per clock, into `runs/reference.csv` |
| `make offset_check` | the offset model from a DC trim curve against the offset bench's clocked model, 5 seeds at each corner, into `runs/offset_check.csv` with the verdict |
| `make blocks` | the design benches of the leaf blocks at their corners, into `runs/block_benches.csv` |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, into `runs/crossings.csv` |
| `make rail_start` | the whole calibration at typical with V1 at vdd and vout at ground, into `runs/rail_start.csv` |
| `make superposition` | the 64 trim codes against the leg weights at the four corners, into `runs/superposition.csv` |
| `make ladder_dc` | the trim ladder's DNL from its DC leg currents at the four corners, nominal and over 20 seeds, into `runs/ladder_dc.csv` |
| `make bias_users` | a bias line's users of three kinds (as built, longer, cascoded) at 0.15 V and 0.6 V of drain at the four corners and the crossings, into `runs/bias_users.txt` |

The GDS and the merged netlist of the drawn core are files made from their
sources, so targets that run at once share one drawing (`make -j2 crossings
superposition` gives the same records as each target alone).

`make -C logic test` runs the Icarus reset test and the cocotb testbench of
cal_logic, and `make flow` takes cal_logic through the OpenROAD flow and
draws `doc/cal_logic_routed.png`. `make datasheet-plots` draws the
datasheet's curves from the `build/signoff` folder of a signoff run of both
configurations.
