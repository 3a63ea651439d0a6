"""Datasheet tables of misabref from the folders of a signoff run."""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/datasheet_tables.py"

# benches that are still being written; their rows print as not measured until they exist
UNBUILT_BENCHES = ("model", "logic", "flow")
NOT_MEASURED = "not measured in this run"
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted", "model": "model", "configured": "command"}
COMMAND_BENCHES = {"logic": "RTL and gate netlist in Icarus", "flow": "RTL through the OpenROAD flow"}
MODEL_BENCHES = ("model",)
SCHEMATIC_NOTE = re.compile(r"^([\w, ]+): simulated from the SPICE netlist, with no layout extracted$")
STATUS = re.compile(r"^(met|missed|not measured)(?: on the \w+)?( \(stretch\))?$")
SAMPLES = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DataError(Exception):
    pass


# reading

def read_config(path):
    """A signoff configuration with its include, split into the limits file's rows and our own."""
    path = Path(path)
    root = path.parent.parent
    config = load_toml(path)
    included = {}
    if "include" in config:
        included = load_toml(root / config["include"])
    corners = [corner["name"] for corner in included.get("corner", []) + config.get("corner", [])]
    if not corners:
        raise DataError(f"{path}: no [[corner]] in the configuration or its include")
    cells = config.get("library", {}).get("cells", [])
    no_corners = {bench["name"] for bench in config.get("bench", []) if "no_corners" in bench}
    return {
        "path": path,
        "corners": corners,
        "cells": cells,
        "no_corners": no_corners,
        "spec_rows": included.get("spec", []),
        "own_rows": config.get("spec", []),
    }


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None


def read_values(run):
    """values.csv as {row: [(where, value, unit, netlist)]}."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DataError(f"{path}:{number}: {len(fields)} fields instead of 5")
            row, where, text, unit, netlist = fields
            value = parse_number(text, f"{path}:{number}")
            if netlist not in NETLIST_WORDS:
                raise DataError(f"{path}:{number}: unknown netlist '{netlist}'")
            values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def parse_number(text, place):
    if not re.fullmatch(NUMBER, text.strip()):
        raise DataError(f"{place}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DataError(f"{place}: '{text}' is not a finite number")
    return value


def read_status(run):
    """table.md as {about: status word}."""
    path = run / "spec" / "table.md"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit |") or not lines[0].rstrip().endswith("| Status |"):
        raise DataError(f"{path}: first line is not the table's header")
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DataError(f"{path}:{number}: {len(cells)} columns instead of 8")
        match = STATUS.match(cells[7])
        if not match:
            raise DataError(f"{path}:{number}: unknown status '{cells[7]}'")
        status[cells[0]] = match.group(1) + (match.group(2) or "")
    return status


def read_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    for key in ("name", "version", "verdict", "checks"):
        if key not in report:
            raise DataError(f"{path}: no '{key}'")
    if "spec" not in report["checks"]:
        raise DataError(f"{path}: no spec check")
    return report


def schematic_cells(report):
    cells = set()
    for note in report["checks"]["spec"].get("notes", []):
        match = SCHEMATIC_NOTE.match(note)
        if match:
            cells.update(name.strip() for name in match.group(1).split(","))
    return cells


def logged_figure(run, bench, corner, figure):
    """Every value that a bench printed as 'figure = number' in its run.log at a corner."""
    path = run / "spec" / bench / corner / "run.log"
    if not path.parent.is_dir():
        return None
    if not path.is_file():
        raise DataError(f"{path}: missing")
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    found = [parse_number(match.group(1), str(path)) for line in path.read_text().splitlines()
             if (match := pattern.match(line))]
    if not found:
        raise DataError(f"{path}: no line '{figure} = ...'")
    return found


# figures

def worst(values, low=None, high=None):
    """The value nearest its limit: the largest against a max, the smallest against a min."""
    if not values:
        raise DataError("no value to choose from")
    if low is None and high is None:
        raise DataError("a row without a limit has no worst value")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def three_sigma(values):
    """Mean and sigma from the pair mean - 3 sigma, mean + 3 sigma."""
    if len(values) != 2:
        raise DataError(f"{len(values)} values instead of the pair mean - 3 sigma, mean + 3 sigma")
    low, high = sorted(values)
    return (low + high) / 2, (high - low) / 6


def number(value, unit, digits=4):
    if unit == "V":
        digits += 1
    return f"{value:#.{digits}g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"{high:g} max"
    if low is not None:
        return f"{low:g} min"
    raise DataError(f"row {row['name']}: no limit")


class Run:
    """One signoff run folder with the configuration that made it."""

    def __init__(self, folder, config_path):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DataError(f"{self.folder}: no such run folder")
        self.config = read_config(config_path)
        self.values = read_values(self.folder)
        self.status = read_status(self.folder)
        self.report = read_report(self.folder)
        known = {row["name"]: row for row in self.config["spec_rows"] + self.config["own_rows"]}
        for name, entries in self.values.items():
            if name not in known:
                raise DataError(f"{self.folder}/spec/values.csv: row {name} is in no [[spec]] of {config_path}")
            for where, _, unit, _ in entries:
                if unit != known[name].get("unit"):
                    raise DataError(f"{self.folder}/spec/values.csv: row {name} in {unit}, "
                                    f"the configuration says {known[name].get('unit')}")
                if corner_of(where) not in self.config["corners"]:
                    raise DataError(f"{self.folder}/spec/values.csv: row {name} at unknown corner '{where}'")
        self.extracted = None

    def netlist(self, entries, bench):
        words = sorted({netlist for _, _, _, netlist in entries})
        if bench in MODEL_BENCHES:
            return f"model, parameters from the {self.netlist(entries, None)}"
        if words == ["configured"]:
            return COMMAND_BENCHES.get(bench, "command bench, no SPICE netlist")
        if words == ["schematic"]:
            if self.extracted is None:
                schematic = schematic_cells(self.report)
                if not schematic:
                    raise DataError(f"{self.folder}/report.json: no note names the schematic cells")
                self.extracted = [cell for cell in self.config["cells"] if cell not in schematic]
            held = self.cells_in(bench, self.extracted) if bench else self.extracted
            if held:
                return f"schematic, {', '.join(held)} extracted"
        return ", ".join(NETLIST_WORDS[word] for word in words)

    def cells_in(self, bench, cells):
        """Those of cells whose subcircuit a run of the bench holds, from its cells.spice."""
        decks = sorted((self.folder / "spec" / bench).glob("*/cells.spice"))
        if not decks:
            raise DataError(f"{self.folder}/spec/{bench}: no run holds a cells.spice")
        text = "\n".join(deck.read_text(errors="replace").lower() for deck in decks)
        return [cell for cell in cells if re.search(rf"^\.subckt\s+{re.escape(cell.lower())}\s", text, re.M)]

    def row_status(self, row):
        about = row.get("about")
        if about not in self.status:
            raise DataError(f"{self.folder}/spec/table.md: no line for row {row['name']}")
        return self.status[about]

    def label(self):
        report = self.report
        config = self.config["path"].relative_to(self.config["path"].parent.parent)
        return f"``signoff run {config}`` (signoff {report['version']}, verdict {report['verdict']})"


def corner_of(where):
    return where.split()[0].rstrip(",")


def unmeasured(run, row):
    bench = row["figure"].split(".")[0]
    return bench in UNBUILT_BENCHES and row["name"] not in run.values \
        and not (run.folder / "spec" / bench).exists()


def corner_cells(run, row):
    """Typical, slow and fast entries of a row judged at its corners."""
    name = row["name"]
    bench, figure = row["figure"].split(".", 1)
    judged = row.get("corners", run.config["corners"])
    entries = run.values.get(name, [])
    cells = []
    for corner in run.config["corners"]:
        here = [entry for entry in entries if corner_of(entry[0]) == corner]
        if corner in judged:
            if not here:
                raise DataError(f"{run.folder}/spec/values.csv: no value of row {name} at {corner}")
            chosen = worst([entry[1] for entry in here], row.get("min"), row.get("max"))
            where = next(entry[0] for entry in here if entry[1] == chosen)
            text = number(chosen, row.get("unit"))
            case = where.split(" ", 1)[1] if " " in where else ""
            cells.append(f"{text} ({case})" if case and len(here) > 1 else text)
            continue

        # a corner that the row does not judge: the bench's own log, where it ran there
        logged = [entry[1] for entry in here] or logged_figure(run.folder, bench, corner, figure)
        if logged is None:
            cells.append("not run")
        else:
            chosen = worst(logged, row.get("min"), row.get("max"))
            cells.append(f"{number(chosen, row.get('unit'))} (not judged)")
    return cells


def corner_table(run, rows):
    lines = []
    for row in rows:
        if "samples" in row or row["figure"].split(".")[0] in run.config["no_corners"]:
            continue
        status = run.row_status(row)
        if unmeasured(run, row):
            if not status.startswith("not measured"):
                raise DataError(f"{run.folder}/spec/table.md: row {row['name']} has no value but reads '{status}'")
            judged = row.get("corners", run.config["corners"])
            cells = [NOT_MEASURED if corner in judged else "not run" for corner in run.config["corners"]]
            netlist = "no bench in this run"
        else:
            cells = corner_cells(run, row)
            netlist = run.netlist(run.values[row["name"]], row["figure"].split(".")[0])
        lines.append([f"{row['name']}", row.get("about", ""), row.get("unit", ""), limit_text(row),
                      *cells, netlist, status])
    return lines


def mismatch_table(run, rows):
    lines = []
    for row in rows:
        if "samples" not in row:
            continue
        if row.get("statistic") != "3sigma":
            raise DataError(f"row {row['name']}: statistic {row.get('statistic')} is not 3sigma")
        entries = run.values.get(row["name"], [])
        if not entries:
            raise DataError(f"{run.folder}/spec/values.csv: no value of row {row['name']}")
        counts = set()
        for where, *_ in entries:
            match = SAMPLES.match(where)
            if not match:
                raise DataError(f"{run.folder}/spec/values.csv: row {row['name']} at '{where}', "
                                "not a three-sigma spread")
            counts.add(int(match.group(2)))
        if counts != {row["samples"]}:
            raise DataError(f"{run.folder}/spec/values.csv: row {row['name']} over {sorted(counts)} samples, "
                            f"the configuration asks for {row['samples']}")
        try:
            mean, sigma = three_sigma([entry[1] for entry in entries])
        except DataError as error:
            raise DataError(f"{run.folder}/spec/values.csv: row {row['name']}: {error}") from None
        unit = row.get("unit")
        spread = f"{number(mean - 3 * sigma, unit)} to {number(mean + 3 * sigma, unit)}"
        lines.append([row["name"], row.get("about", ""), unit, limit_text(row), number(mean, unit),
                      number(sigma, unit, 3), spread, str(row["samples"]),
                      run.netlist(entries, row["figure"].split(".")[0]),
                      run.row_status(row)])
    return lines


def check_items(report, check, path):
    found = report["checks"].get(check)
    if not found or not found.get("items"):
        raise DataError(f"{path}: no {check} check with items")
    return "; ".join(f"{item['status']}, {item['text']}" for item in found["items"])


# output

def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for number, cells in enumerate([header] + lines):
        for index, cell in enumerate(cells):
            if not str(cell).strip():
                raise DataError(f"empty cell in column '{header[index]}' of line {number}")
            lead = "   * - " if index == 0 else "     - "
            wrapped = textwrap.wrap(str(cell), width=100 - len(lead), break_on_hyphens=False)
            text.append(lead + wrapped[0])
            text.extend("       " + more for more in wrapped[1:])
    return text


def command_table(run, rows):
    """Rows of benches that have no analog corner, each with its one figure."""
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in run.config["no_corners"]:
            continue
        entries = run.values.get(row["name"], [])
        if not entries:
            raise DataError(f"{run.folder}/spec/values.csv: no value of row {row['name']}")
        chosen = worst([entry[1] for entry in entries], row.get("min"), row.get("max"))
        lines.append([row["name"], row.get("about", ""), row.get("unit", ""), limit_text(row),
                      number(chosen, row.get("unit")), run.netlist(entries, bench), run.row_status(row)])
    return lines


def render(macro, buffer):
    corner_header = ["Row", "Parameter", "Unit", "Limit", *[c.capitalize() for c in macro.config["corners"]],
                     "Netlist", "Status"]
    widths = [12, 30, 6, 10, 9, 9, 9, 10, 7]
    out = [f".. generated by {GENERATOR} (make datasheet) from the signoff runs below; do not edit", ""]

    out += ["Specification rows", "~~~~~~~~~~~~~~~~~~", ""]
    out += textwrap.wrap(f"From {macro.label()}. Where a bench runs several cases at a corner, the "
                         "column gives the one nearest its limit, with the case in parentheses.", 100)
    out += [""] + list_table(corner_header, corner_table(macro, macro.config["spec_rows"]), widths) + [""]

    out += ["Rows of the design", "~~~~~~~~~~~~~~~~~~", ""]
    out += textwrap.wrap("From the same run. These rows come from the design review, and the level "
                         "rows make a run that settled in a wrong state fail.", 100)
    out += [""] + list_table(corner_header, corner_table(macro, macro.config["own_rows"]), widths) + [""]

    commands = command_table(macro, macro.config["spec_rows"] + macro.config["own_rows"])
    if commands:
        out += ["Controller", "~~~~~~~~~~", ""]
        out += textwrap.wrap("From the same run. The controller's bench and flow have no analog corner; "
                             "the flow times the slow and fast library corners itself.", 100)
        out += [""] + list_table(["Row", "Parameter", "Unit", "Limit", "Figure", "Source", "Status"],
                                 commands, [12, 34, 6, 10, 10, 20, 8]) + [""]

    out += ["Mismatch", "~~~~~~~~", ""]
    out += textwrap.wrap("From the same run, at the typical corner with fixed seeds.", 100)
    out += [""] + list_table(["Row", "Parameter", "Unit", "Limit", "Mean", "Sigma", "Mean +- 3 sigma",
                              "Samples", "Netlist", "Status"],
                             mismatch_table(macro, macro.config["spec_rows"] + macro.config["own_rows"]),
                             [12, 26, 6, 10, 8, 8, 12, 7, 10, 7]) + [""]

    out += ["Drawn buffer", "~~~~~~~~~~~~", ""]
    out += textwrap.wrap(f"From {buffer.label()}.", 100)
    report_path = buffer.folder / "report.json"
    area = buffer.report.get("figures", {}).get("ref_buffer.area_um2")
    if area is None:
        raise DataError(f"{report_path}: no figure ref_buffer.area_um2")
    checks = [["DRC", check_items(buffer.report, "drc", report_path)],
              ["LVS", check_items(buffer.report, "lvs", report_path)],
              ["Extraction", check_items(buffer.report, "pex", report_path)],
              ["Area", f"{area:.0f} um2"]]
    out += [""] + list_table(["Check", "Result"], checks, [15, 85]) + [""]
    out += list_table(corner_header, corner_table(buffer, buffer.config["spec_rows"]), widths)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/misabref", help="signoff run folder of the macro")
    parser.add_argument("--buffer-run", default="build/signoff/ref_buffer", help="run folder of the drawn buffer")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "misabref.toml"))
    parser.add_argument("--buffer-config", default=str(ROOT / "signoff" / "ref_buffer.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_tables.rst"))
    args = parser.parse_args(argv)
    try:
        text = render(Run(args.run, args.config), Run(args.buffer_run, args.buffer_config))
    except DataError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
