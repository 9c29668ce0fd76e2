# ------------------------------------------------------------------------------
# run_bench.py    reset test and cocotb bench of cal_logic
# ------------------------------------------------------------------------------

import argparse
import ast
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LOGIC = ROOT / "logic" / "cal_logic.sv"
BENCH = HERE / "cal_logic_bench.py"
TOPLEVEL = "cal_logic"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------

def reset_test(vvp, vvp_file):
    """Unknown outputs and sequence failures printed by the reset test."""
    run = subprocess.run([vvp, "-n", str(vvp_file)], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    figures = {}
    for name in ("reset_unknown_outputs", "sequence_failures"):
        found = re.findall(rf"^{name} = (\d+)$", run.stdout, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"reset test printed {len(found)} lines of {name} "
                             f"(vvp exit {run.returncode})")
        figures[name] = int(found[0])
    failed = figures["reset_unknown_outputs"] or figures["sequence_failures"]
    if run.returncode != 0 and not failed:
        raise BenchError(f"reset test exited {run.returncode} with no failure counted")
    return figures


# ------------------------------------------------------------------------------
# cocotb bench
# ------------------------------------------------------------------------------

def bench_cases():
    """Names of the bench's cocotb tests, read from its source."""
    cases = []
    for node in ast.parse(BENCH.read_text()).body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) == "cocotb.test":
                cases.append(node.name)
    if not cases:
        raise BenchError(f"no cocotb test in {BENCH.name}")
    return cases


def run_cocotb(build):
    # the simulator's Python takes this process's path
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    from cocotb_tools.runner import get_runner

    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[LOGIC], hdl_toplevel=TOPLEVEL, build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
        runner.test(test_module=BENCH.stem, hdl_toplevel=TOPLEVEL, build_dir=build,
                    test_dir=build, results_xml=str(results), seed=1,
                    log_file=build / "bench.log")
    except SystemExit as stop:
        raise BenchError(f"cocotb simulation exited {stop.code}, see {build / 'bench.log'}")
    except Exception as error:
        raise BenchError(f"cocotb run failed: {error}, see {build}")
    return read_results(results)


def read_results(results):
    """Pass or fail of every case; a missing, unknown or skipped case is an error."""
    if not results.is_file():
        raise BenchError(f"no {results.name} written")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable {results.name}: {error}")
    verdicts = {}
    for case in root.iter("testcase"):
        name = case.get("name", "")
        if case.find("skipped") is not None:
            raise BenchError(f"case {name} was skipped")
        failed = case.find("failure") is not None or case.find("error") is not None
        verdicts[name] = verdicts.get(name, False) or failed
    cases = bench_cases()
    missing = [name for name in cases if name not in verdicts]
    unknown = [name for name in verdicts if name not in cases]
    if missing or unknown:
        raise BenchError(f"results without {missing} or with unknown {unknown}")
    return {name: verdicts[name] for name in cases}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="cal_logic reset test and cocotb bench")
    parser.add_argument("--vvp", default="vvp")
    parser.add_argument("--reset-vvp", type=Path, required=True)
    parser.add_argument("--build", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        reset = reset_test(arguments.vvp, arguments.reset_vvp)
        verdicts = run_cocotb(arguments.build.resolve())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, failed in verdicts.items():
        print(f"case {name:22s} {'FAIL' if failed else 'pass'}")
    print(f"cocotb_failures = {sum(verdicts.values())}")
    print(f"failures = {sum(verdicts.values()) + reset['sequence_failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
