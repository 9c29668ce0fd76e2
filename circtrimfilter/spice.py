# ------------------------------------------------------------------------------
# spice.py    ngspice decks and runs for the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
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


NO_CONVERGENCE = re.compile(
    r"(timestep too small|too many iterations without convergence)", re.IGNORECASE)

# trtol for the XSPICE runs: ngspice's own 1 first, then 7 and 3. With the
# logic in the deck the operating point at fast, or a time step at
# slow_cold, can stop without convergence at one setting and pass at another.
# A deck without XSPICE ignores xtrtol, so it is run once.
TRTOL_ATTEMPTS = (None, 7, 3)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)
XSPICE = re.compile(r"^\s*a\S*\s", re.IGNORECASE | re.MULTILINE)


def trtol_attempts(text):
    """trtol settings to try for a deck: several with an XSPICE instance, else one."""
    return TRTOL_ATTEMPTS if XSPICE.search(CONTROL.sub("", text)) else (None,)


def with_trtol(text, trtol):
    if trtol is None:
        return text
    marker = "set num_threads=1\n"
    if marker not in text:
        raise SimulationError("deck has no 'set num_threads=1' line to follow")
    return text.replace(marker, marker + f"set xtrtol={trtol}\n", 1)


# Command benches run their decks at the lowest priority. CI starts every run
# at once, and typ_run, the longest and last in the row order of the limits,
# is a deck that signoff starts itself, so it keeps a core of its own.
NICE = ("nice", "-n", "19")


def run_once(deck, folder):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run([*NICE, "ngspice", "-b", deck.name], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT)
    return done.returncode, log.read_text(), log


def run(deck, folder):
    """Run one deck in batch mode and return its log; any failure raises.

    A run with XSPICE that stops without convergence is repeated with the
    next trtol of TRTOL_ATTEMPTS, each attempt in a deck and log of its own.
    """
    deck = Path(deck)
    original = deck.read_text()
    attempts = trtol_attempts(original)
    for attempt, trtol in enumerate(attempts):
        current = deck if attempt == 0 else deck.with_name(f"{deck.stem}_trtol{trtol}.sp")
        current.write_text(with_trtol(original, trtol))
        code, text, log = run_once(current, folder)
        if NO_CONVERGENCE.search(text) and attempt + 1 < len(attempts):
            continue
        if code != 0:
            raise SimulationError(f"{current.name}: ngspice exit {code}, see {log}")
        bad = FAILURE.search(text)
        if bad:
            raise SimulationError(f"{current.name}: '{bad.group(0).strip()}' in {log}")
        return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
