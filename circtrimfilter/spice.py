# ------------------------------------------------------------------------------
# spice.py    ngspice decks and runs for the command benches
# ------------------------------------------------------------------------------

import fcntl
import os
import re
import subprocess
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# levels above the leaf cells, in the order a deck needs them
LEVELS = (
    "circuit/cal_logic.spice",
    "circuit/comparator.spice",
    "circuit/biquad.spice",
    "circuit/circtrimfilter.spice",
)
HARNESS = "benches/harness.inc"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(
    r"(^\s*error|fatal|aborted|timestep too small|"
    r"no such vector|could not find|unknown subckt|not found|"
    r"cannot open shared library|failed to load)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vref: float
    ibias: float
    seed: str
    folder: Path
    header: Path
    netlist: Path


def corner_from_environment():
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "VREF", "IBIAS", "DIR",
             "HEADER", "NETLIST")
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not set: " + ", ".join("SIGNOFF_" + n for n in missing))
    env = os.environ
    return Corner(
        name=env["SIGNOFF_CORNER"],
        process=env["SIGNOFF_PROCESS"],
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        vref=float(env["SIGNOFF_VREF"]),
        ibias=float(env["SIGNOFF_IBIAS"]),
        seed=env.get("SIGNOFF_SEED", ""),
        folder=Path(env["SIGNOFF_DIR"]),
        header=Path(env["SIGNOFF_HEADER"]),
        netlist=Path(env["SIGNOFF_NETLIST"]),
    )


def condition(name, default=None):
    """A row's test condition, as signoff passes it to a command."""
    text = os.environ.get("SIGNOFF_" + name.upper())
    if text is None or text == "":
        if default is None:
            raise SimulationError(f"test condition SIGNOFF_{name.upper()} is not set")
        return default
    return float(text)


def level_text(relative):
    path = ROOT / relative
    if not path.is_file():
        raise SimulationError(f"missing circuit file {relative}")
    return path.read_text().replace("$ROOT", str(ROOT))


def write_deck(path, corner, title, params, body, levels=LEVELS, harness=True):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    for relative in levels:
        lines.append(level_text(relative))
    if harness:
        lines.append(level_text(HARNESS))
    lines += [body, ".end", ""]
    Path(path).write_text("\n".join(lines))


# Command benches run their decks under the idle scheduling class. CI starts
# every run at once, and typ_run, the longest and last in the row order of the
# limits, is a deck that signoff starts itself. With the command benches at
# nice 19 it got 77 to 92 % of a core in the clean-clone CI run of de4113e.
IDLE = ("chrt", "--idle", "0")

# The command benches' decks also share a pool of slots, one a run, so that
# the machine runs about one simulation a core rather than every run at once:
# with 97 runs at once, a trim deck that takes 92 CPU s alone had used 124 s
# and not ended. One core is left to the decks that signoff starts itself. A bench that
# yields (the offset bench's 80 seeds) looks for a free slot every 2 s and the
# others every 0.2 s, so the long whole-circuit runs of gain and trim_flip
# take the slots first. CIRCTRIMFILTER_SLOTS sets the number of slots.
SLOTS = ROOT / "build" / "slots"
POLL_FIRST = 0.2
POLL_YIELD = 2.0
_poll = [POLL_FIRST]


def yield_slots():
    """Let the decks of other benches take free slots before this process's."""
    _poll[0] = POLL_YIELD


def slot_count():
    text = os.environ.get("CIRCTRIMFILTER_SLOTS", "")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise SimulationError(f"CIRCTRIMFILTER_SLOTS={text!r} is no count of slots")
        return int(text)
    return max(1, (os.cpu_count() or 2) - 1)


@contextmanager
def slot(folder=SLOTS, count=None):
    """Hold one slot of the pool while the block runs; wait until one is free."""
    count = slot_count() if count is None else count
    Path(folder).mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(Path(folder) / f"slot_{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(_poll[0])


def run_once(deck, folder):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with slot(), open(log, "w") as out:
        done = subprocess.run([*IDLE, "ngspice", "-b", deck.name], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT)
    return done.returncode, log.read_text(), log


def run(deck, folder):
    """Run one deck once in batch mode and return its log; any failure raises.

    There is no second attempt at other settings: a deck that stops without
    convergence points at a node of the circuit to repair.
    """
    deck = Path(deck)
    code, text, log = run_once(deck, folder)
    if code != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {code}, see {log}")
    bad = FAILURE.search(text)
    if bad:
        raise SimulationError(f"{deck.name}: '{bad.group(0).strip()}' in {log}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
