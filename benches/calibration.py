# ------------------------------------------------------------------------------
# calibration.py    cal_logic in Icarus on the offset model's decisions
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.offset_parts import Timing, offset_model
from circtrimfilter.measure import MeasurementError
from circtrimfilter.model import CODES
from circtrimfilter.spice import ROOT, SimulationError, corner_from_environment

LOGIC = ROOT / "logic" / "cal_logic.sv"
RUN_CLOCKS = 1000
AFTER_DONE = 60
TIME_PER_CLOCK = 1e6      # Icarus prints $time in ps

# The comparator answers each rising strobe with the decision of the code and
# half cell that the logic drives at that moment, one picosecond later, and the
# logic registers it at its next clock edge as it would the latch.
TESTBENCH = """\
`timescale 1ns / 1ps

module cal_model_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic [5:0] test_code = 6'd0;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       half, az, strobe, cal, hold, done, cmp_out;
    logic       decisions [0:127];
    integer     clock = 0;
    integer     finish_at = -1;

    cal_logic logic_core (.*);

    always #500 clk = ~clk;

    initial begin
        $readmemb("decisions.txt", decisions);
        // released a quarter period after a clock edge, as in the whole-circuit
        // benches, so that the clocks count as they do there
        #1750 rst_n = 1'b1;
        $display("release %0t", $time);
    end

    always @(posedge strobe) begin
        #0.001 cmp = decisions[{half, trim}];
        $display("strobe_rise %0d %0d %0d %0d", clock, trim, half, cmp);
    end

    always @(posedge clk) begin
        if (rst_n) clock = clock + 1;
        #0.1;
        if (clock == RUN_CLOCKS) begin
            $display("timeout %0d", clock);
            $finish;
        end
        if (clock == finish_at) begin
            $display("end %0d %0d %0d %0d", clock, trim, half, done);
            $finish;
        end
    end

    always @(posedge az)     $display("az_rise %0d", clock);
    always @(negedge az)     $display("az_fall %0d", clock);
    always @(negedge strobe) $display("strobe_fall %0d", clock);
    always @(trim)           $display("trim %0d %0d", clock, trim);
    always @(half)           $display("half %0d %0d", clock, half);
    always @(posedge done) begin
        $display("done %0d %0d %0d %0t", clock, trim, half, $time);
        finish_at = clock + AFTER_DONE;
    end
endmodule
"""


@dataclass
class LogicRun:
    clocks: float                # reset release to done, in clock periods
    done_edge: int               # clock edge after reset release that raises done
    final_code: int
    half_at_done: int
    code_at_end: int
    last_code_clock: int         # clock edge of the last trim change
    last_half_clock: int
    strobes: list                # (clock, code, half, decision)
    timing: Timing


def parse_logic(text):
    """Events of a cal_model_tb run; a run without done or with unknowns fails."""
    events = {}
    strobes, codes, halves = [], [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if any(re.search(r"[xz]", field) for field in fields[1:]):
            raise MeasurementError(f"unknown value in the logic run: {line!r}")
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError:
            continue
        if fields[0] == "strobe_rise" and len(values) == 4:
            strobes.append(tuple(values))
        elif fields[0] == "trim" and len(values) == 2:
            codes.append(values)
        elif fields[0] == "half" and len(values) == 2:
            halves.append(values)
        elif fields[0] in ("az_rise", "az_fall", "strobe_fall", "timeout") and values:
            events.setdefault(fields[0], []).append(values[0])
        elif fields[0] in ("done", "end", "release") and values:
            events[fields[0]] = values
    if "timeout" in events:
        raise MeasurementError(f"done never rose within {events['timeout'][0]} clocks")
    if "done" not in events or "end" not in events or "release" not in events:
        raise MeasurementError("logic run ended without done")
    if not strobes or "az_rise" not in events or "az_fall" not in events:
        raise MeasurementError("logic run shows no auto-zero and strobe")

    # timing of the first decision
    strobe = strobes[0][0]
    az_rise = max(clock for clock in events["az_rise"] if clock < strobe)
    az_fall = min(clock for clock in events["az_fall"] if clock > az_rise)
    strobe_fall = min(clock for clock in events.get("strobe_fall", []) if clock > strobe)
    timing = Timing(az_clocks=az_fall - az_rise, gap_clocks=strobe - az_fall,
                    strobe_clocks=strobe_fall - strobe)

    if len(events["done"]) != 4 or len(events["end"]) != 4:
        raise MeasurementError("logic run: garbled done or end line")
    done_edge, final_code, half, done_time = events["done"]
    return LogicRun(clocks=(done_time - events["release"][0]) / TIME_PER_CLOCK,
                    done_edge=done_edge, final_code=final_code, half_at_done=half,
                    code_at_end=events["end"][1],
                    last_code_clock=max(clock for clock, _ in codes) if codes else 0,
                    last_half_clock=max(clock for clock, _ in halves) if halves else 0,
                    strobes=strobes, timing=timing)


def run_logic(folder, decisions):
    """cal_logic from reset release to done, answering each strobe from decisions.

    decisions[half][code] is 1 when vout is above vref.
    """
    decisions = np.asarray(decisions)
    if decisions.shape != (2, CODES):
        raise SimulationError(f"decision table of shape {decisions.shape}")
    folder = Path(folder)
    (folder / "decisions.txt").write_text(
        "".join(f"{int(bool(value))}\n" for value in decisions.reshape(-1)))
    (folder / "cal_model_tb.sv").write_text(
        TESTBENCH.replace("RUN_CLOCKS", str(RUN_CLOCKS)).replace("AFTER_DONE", str(AFTER_DONE)))
    if not LOGIC.is_file():
        raise SimulationError(f"missing {LOGIC}")
    compile_ = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "cal_model_tb.vvp",
                               "-s", "cal_model_tb", str(LOGIC), "cal_model_tb.sv"],
                              cwd=folder, capture_output=True, text=True)
    if compile_.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{compile_.stdout}{compile_.stderr}")
    done = subprocess.run(["vvp", "-n", "cal_model_tb.vvp"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "cal_model_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"vvp exit {done.returncode}, see cal_model_tb.log")
    return parse_logic(done.stdout)


def decision_table(model, comparator_offset=0.0):
    """1 where the model's vout sits above vref plus the comparator's offset."""
    return np.array([[int(model.output(code, half) > comparator_offset)
                      for code in range(CODES)] for half in (0, 1)])


def logic_timing(folder):
    """The logic's auto-zero and strobe timing, read from a run that decides low."""
    return run_logic(folder, np.zeros((2, CODES), dtype=int)).timing


def main():
    try:
        corner = corner_from_environment()
        model = offset_model(corner)
        result = run_logic(corner.folder, decision_table(model))
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    best = model.best_code()
    print(f"clocks = {result.clocks:.2f}")
    print(f"code_error_lsb = {abs(result.final_code - best)}")
    print(f"final_code = {result.final_code}")
    print(f"best_code = {best}")
    print(f"half_at_done = {result.half_at_done}")
    print(f"code_held_after_done = {int(result.code_at_end == result.final_code)}")
    last_change = max(result.last_code_clock, result.last_half_clock)
    print(f"final_to_done_clocks = {result.done_edge - last_change}")
    print(f"model_lsb_mv = {model.step_per_code() * 1e3:.4f}")
    print(f"final_offset_mv = {model.output(result.final_code) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
