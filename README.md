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
vref). Both op amps are two-stage Miller amplifiers compensated by closed-loop
pole placement: the pole spread p2/p1 lies between 2 beta A0 and 4 beta A0 at
the feedback factor that each integrator presents while it settles, which keeps
the closed-loop Q between 0.5 and 0.707.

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

The blocks are listed in the following table. Each leaf block is one
hand-written SPICE file in `circuit/`.

| Cell | File | Function |
|---|---|---|
| opamp | circuit/opamp.spice | INT1 op amp, NMOS input pair, Miller cap_cmim with rppd nulling resistor |
| opamp_trim | circuit/opamp_trim.spice | INT2 op amp with the 6-bit trim ladder and the half-LSB cell |
| tgate | circuit/tgate.spice | CMOS transmission gate |
| clkgen | circuit/clkgen.spice | non-overlapping two-phase clock with early phases |
| bias | circuit/bias.spice | bias lines from the 10 uA input |
| preamp, strongarm | circuit/preamp.spice, circuit/strongarm.spice | auto-zeroed preamplifier and StrongARM latch |
| dbuf | circuit/dbuf.spice | buffer from a logic output to switch gates |
| biquad, comparator, circtrimfilter | circuit/biquad.spice, circuit/comparator.spice, circuit/circtrimfilter.spice | levels above the leaf cells |
| cal_logic | logic/cal_logic.sv, circuit/cal_logic.spice | calibration and test mode, run in ngspice through d_cosim and Verilator |

## 2 Results

The figures below come from `signoff run` in `.ci/run`, run in a clean clone of
commit f9fbb85 on 2026-12-25 with the sign-off command's four corners (typ:
tt 1.2 V 27 C; slow: ss 1.08 V 85 C; slow_cold: ss 1.08 V -20 C; fast: ff
1.32 V -20 C). Every figure is from the schematic, with estimated wire loads;
no block is drawn yet, so none is extracted, and no row of the model is built
yet. The settling and overshoot rows of the output op amp are binding on the
extracted core, which does not exist yet, so their figures here are the
schematic's only. The last line of that run was SIGNOFF OPEN, not SIGNOFF
PASS: the rows and parts in `signoff/pending` are still open, and only
SIGNOFF PASS is signed off.

| Row | Limit | typ | slow | slow_cold | fast | Source |
|---|---|---|---|---|---|---|
| spread_in, p2/(p1 beta A0) | 2 to 4 | 2.63 | 2.83 | 2.81 | 2.45 | schematic |
| q_in | 0.5 to 0.707 | 0.593 | 0.567 | 0.597 | 0.621 | schematic |
| spread_out | 2 to 4 | 2.66 | 2.88 | 3.04 | 2.43 | schematic |
| q_out | 0.5 to 0.707 | 0.580 | 0.553 | 0.555 | 0.612 | schematic |
| settle_in (ns) | 350 | 210.6 | 267.9 | 214.4 | 167.1 | schematic |
| overshoot_in (%) | 5 | 0.007 | 0.005 | 2.96 | 0.034 | schematic |
| settle_out (ns) | 350 | 209.8 | 269.1 | 221.4 | 166.0 | schematic (extracted required) |
| overshoot_out (%) | 5 | 0.023 | 0.010 | 1.43 | 0.153 | schematic (extracted required) |
| gain_10k (dB), code 32 | -0.56 to 0.0367 | -0.293 | -0.299 | -0.301 | -0.286 | schematic, whole circuit |
| trim_bracket | 1 | 1 | 1 | 0 (missed) | 1 | schematic, whole circuit |
| power (uW) | 200 | 80.7 | | | | schematic, whole circuit |
| typ_run_calibration (clocks) | 448 | 442.75 | | | | schematic with logic |
| typ_run_offset (mV) | 2 | 0.36 | | | | schematic with logic |
| typ_run_gain (dB) | -0.56 to 0.0367 | -0.293 | | | | schematic with logic |
| logic_reset_unknowns | 0 | 0 | | | | Icarus |

The whole job at typical (typ_run, same run) is shown below: the search
settles on code 36, done rises 442.75 clocks after reset release, and the
10 kHz tone passes inverted at -0.29 dB.

![typ_run](doc/typ_run.png)

The gain bench also prints the whole circuit's DC output at code 32 beside
the offset model (DR3). It was -4.82 mV against the model's -4.83 mV at typ
(0.01 LSB apart), -7.60 mV against -7.38 mV at slow (-0.17 LSB) and
-2.67 mV against -2.70 mV at fast (0.04 LSB). At slow_cold it was +0.86 mV
against -4.64 mV (4.8 LSB), which is why the bracket missed there (see
`doc/design_notes.rst`, section 6). At fast, the gain and trim_flip runs
reached their operating point only at the second attempt, with trtol at 7.

The whole circuit simulated at 14.5 us of circuit time per CPU minute at
typical (typ_run: 771 us in 3187 s on one core), against the 40 us per CPU
minute that the plan assumed. In that CI, with up to eight runs at once on
eight cores, typ_run took 53 min and started only after about 20 min in the
queue behind the gain runs (23 to 25 min each, whole circuit and model) and
the trim_flip runs (16 to 24 min each), and `make check` took 4176 s
(70 min) in all.

Figures of the leaf blocks' own benches (`make blocks`) are in
`runs/block_benches.csv`, with the date of their run.

## 3 Tools

The project needs the following tools on the machine. `.ci/run` installs the
Debian and Python packages and checks that the rest are present.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` | every simulation |
| Verilator and ngspice's `vlnggen` script | the logic inside ngspice (d_cosim) |
| Icarus Verilog | the reset test of the logic |
| Python 3.11 with numpy, scipy, matplotlib and pytest | command benches, measurement code, model and tests |

## 4 Use

The two set-up commands are these.

| Command | What it does |
|---|---|
| `make typ` | the whole filter with its logic at typical: power-up, full calibration, then a 10 kHz tone; prints the calibration clocks, final code, output offset and gain |
| `make check` | the test command: builds the logic, runs pytest, then `signoff run` on each configuration in `signoff/` |

`make blocks` runs the design benches of the leaf blocks at their corners and
records their figures in `runs/block_benches.csv`. `make -C logic test` runs
the Icarus reset test alone.
