"""Rules that every netlist in ip/ keeps: kit devices only, a reason beside each device, no m= on our own cells."""

import re
import sys
from pathlib import Path

KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "rppd", "rhigh", "cap_cmim"}
TOP_ONLY = {"cparasitic", "misabref_tac"}
MIN_LENGTH_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    """Join continuation lines; yield (line number, statement, comment)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        body, _, comment = raw.partition(";")
        if body.lstrip().startswith("*") or not raw.strip():
            continue
        if body.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            start, statement, note = lines[-1]
            lines[-1] = (start, statement + " " + body.lstrip()[1:], (note + " " + comment).strip())
        else:
            lines.append((number, body.strip(), comment.strip()))
    return lines


def check(text, name="netlist", top=False, cells=()):
    """Return the list of broken rules in one netlist file. Malformed text raises NetlistError."""
    problems, own, instances, open_cell = [], set(), [], None
    for number, statement, comment in logical_lines(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_cell or len(words) < 2:
                raise NetlistError(f"{name}:{number}: .subckt inside {open_cell} or without a name")
            open_cell = words[1]
            own.add(open_cell.lower())
        elif keyword == ".ends":
            if not open_cell:
                raise NetlistError(f"{name}:{number}: .ends without .subckt")
            open_cell = None
        elif keyword.startswith("."):
            problems.append(f"{name}:{number}: control line {words[0]} in a cell file")
        elif open_cell is None:
            problems.append(f"{name}:{number}: element outside a subcircuit")
        elif keyword[0] != "x":
            problems.append(f"{name}:{number}: {words[0]} is not a kit device instance")
        else:
            instances.append((number, words, comment))
    if open_cell:
        raise NetlistError(f"{name}: .subckt {open_cell} is never closed")

    for number, words, comment in instances:
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if not nodes:
            raise NetlistError(f"{name}:{number}: instance without a cell")
        cell = nodes[-1].lower()
        place = f"{name}:{number}: {words[0]}"
        if cell in KIT_DEVICES or (top and cell in TOP_ONLY):
            if not comment:
                problems.append(f"{place} has no reason for its size")
            if cell in MIN_LENGTH_UM and value(params.get("l", "0")) < MIN_LENGTH_UM[cell] * 1e-6 * 0.999:
                problems.append(f"{place} is shorter than {MIN_LENGTH_UM[cell]} um")
        elif cell in TOP_ONLY:
            problems.append(f"{place} uses {cell} outside the top level")
        elif cell not in own and cell not in {c.lower() for c in cells}:
            problems.append(f"{place} uses {cell}, which is neither a kit device nor one of our cells")
        elif "m" in params:
            problems.append(f"{place} puts m= on our own cell {cell}")
    return problems


def main(paths):
    problems, paths = [], [Path(p) for p in paths]
    cells = [path.stem for path in paths]
    for path in paths:
        problems += check(path.read_text(), path.name, top=path.stem == "misabref", cells=cells)
    print("\n".join(problems) if problems else f"{len(paths)} netlists keep the rules")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
