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

RESULTS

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
