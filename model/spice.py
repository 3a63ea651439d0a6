"""Running ngspice decks and reading what they write."""

import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """A run that failed, or output that cannot be read."""


# ngspice keeps going after many of these, so the log is searched for them
FAILURES = re.compile(
    r"^\s*error\b|timestep too small|simulation\(s\) aborted|doanalyses:|no such vector|"
    r"not available or has zero length|unable to open|could not find|fatal",
    re.IGNORECASE | re.MULTILINE,
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def start(deck, folder):
    """Start ngspice on a deck in folder; its log goes to the deck's name with .log."""
    deck = Path(deck)
    log = open(Path(folder) / (deck.stem + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish(process, log, deck):
    """Wait for a run and return its log text; a failed run raises."""
    code = process.wait()
    log.close()
    text = Path(log.name).read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{Path(deck).name}: ngspice exited with {code}")
    return check_log(text, Path(deck).name)


def check_log(text, name):
    """The log itself, unless it reports a failure."""
    found = FAILURES.search(text)
    if found:
        end = text.find("\n", found.end())
        line = text[text.rfind("\n", 0, found.start()) + 1:end if end >= 0 else None]
        raise SimulationError(f"{name}: {line.strip()}")
    return text


def run(deck, folder):
    process, log = start(deck, folder)
    return finish(process, log, deck)


def printed(log, name):
    """The last value that a deck printed as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if not values:
        raise SimulationError(f"the run printed no value for {name}")
    return float(values[-1])


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path.name} holds fewer than two rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise SimulationError(f"{path.name} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path.name} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    table = {}
    for name in columns:
        if name not in header:
            raise SimulationError(f"{path.name} has no column {name}")
        table[name] = data[:, header.index(name)]
    return table


def number(text):
    """A SPICE number such as 129.1u, 80f or 1meg; a unit after the scale is not accepted."""
    found = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)
