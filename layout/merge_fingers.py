# ------------------------------------------------------------------------------
# merge_fingers.py    parallel fingers of an extracted netlist as one device
# ------------------------------------------------------------------------------
"""Usage: merge_fingers.py EXTRACTED MERGED

Magic writes every gate finger of a MOS device as a device of its own, and a
transient run evaluates each of them at every Newton iteration. Fingers with
the same model, gate, bulk, source and drain nets (in either order), width
and length are written as one device with m set to their count and the mean
of their junction areas and perimeters, so the totals are kept. Dummies with
all four terminals on one net carry no current and are dropped. Capacitors,
resistors and every other line pass unchanged.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    value = text.lower()
    try:
        if value[-1] in SCALE:
            return float(value[:-1]) * SCALE[value[-1]]
        return float(value)
    except (ValueError, IndexError) as error:
        raise NetlistError(f"'{text}' is not a number") from error


def device(line):
    """Name, nets, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or not MOS.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, equal, value = field.partition("=")
        if not equal or not value:
            raise NetlistError(f"parameter '{field}' in: {line}")
        parameters[key.lower()] = value
    missing = [key for key in ("w", "l") + JUNCTION if key not in parameters]
    if missing:
        raise NetlistError(f"no {', '.join(missing)} in: {line}")
    if "m" in parameters or "ng" in parameters:
        raise NetlistError(f"already multiplied: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    return name, [drain, gate, source, bulk], model, parameters


def merge(text, cell):
    """Netlist text with the parallel fingers of cell merged, and the device counts."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} subcircuits named {cell}")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"no .ends after .subckt {cell}")
    end = ends[0]
    if any(line.startswith("+") for line in lines[start + 1:end]):
        raise NetlistError("continuation lines inside the cell are not read")

    groups, kept, fingers = {}, [], 0
    for line in lines[start + 1:end]:
        found = device(line)
        if found is None:
            kept.append(line)
            continue
        fingers += 1
        name, (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source == bulk:
            continue
        junction = {key: number(parameters[key]) for key in JUNCTION}
        if source < drain:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"],
                        "pd": junction["ps"], "ps": junction["pd"]}
        others = tuple(sorted((key, value) for key, value in parameters.items()
                              if key not in ("w", "l") + JUNCTION))
        key = (model.lower(), drain, gate, source, bulk,
               number(parameters["w"]), number(parameters["l"]), others)
        group = groups.setdefault(key, {"name": name, "w": parameters["w"],
                                        "l": parameters["l"], "model": model,
                                        "others": others, "junctions": []})
        group["junctions"].append(junction)

    merged = []
    for (_, drain, gate, source, bulk, *_), group in groups.items():
        count = len(group["junctions"])
        mean = {key: sum(j[key] for j in group["junctions"]) / count for key in JUNCTION}
        extra = " ".join(f"{key}={value}" for key, value in group["others"])
        merged.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} "
            + " ".join(f"{key}={mean[key]:.9g}" for key in JUNCTION)
            + f" w={group['w']} l={group['l']} m={count}" + (f" {extra}" if extra else ""))

    header = [f"* parallel fingers merged by layout/merge_fingers.py: "
              f"{fingers} fingers as {len(merged)} devices"]
    result = lines[:start] + header + [lines[start]] + merged + kept + lines[end:]
    return "\n".join(result) + "\n", fingers, len(merged)


def main(arguments):
    if len(arguments) != 2:
        sys.exit(__doc__.strip())
    source, target = (Path(argument) for argument in arguments)
    if not source.is_file():
        sys.exit(f"merge_fingers: no netlist {source}")
    text = source.read_text()
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if len(cells) != 1:
        sys.exit(f"merge_fingers: {source} holds {len(cells)} subcircuits, not one")
    try:
        merged, fingers, devices = merge(text, cells[0])
    except NetlistError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"merge_fingers: {fingers} fingers of {cells[0]} as {devices} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
