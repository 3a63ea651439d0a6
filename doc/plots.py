"""Datasheet plots of misabref from the benches' own outputs in a signoff run folder."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/plots.py"
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
# the sweep of benches/tc_trim.sp
TEMPERATURES = (-40, -10, 35, 65, 95, 125)

# kick.sp: ten kicks at 1 us fill the last 10 us of the run, and its level is taken 100 ns before
KICK_TRAIN = 10e-6
LEVEL_BEFORE = 100e-9

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CELL_LINE = re.compile(r"^\* (\w+)(, extracted by \w+)?$")


class PlotError(Exception):
    pass


# reading

def parse_number(text, place):
    if not NUMBER.fullmatch(text):
        raise PlotError(f"{place}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise PlotError(f"{place}: '{text}' is not a finite number")
    return value


def read_columns(path, names):
    """A wrdata table: one header line with the column names, then one number a column."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(names):
        raise PlotError(f"{path}: header is not '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} columns instead of {len(names)}")
        rows.append([parse_number(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data lines")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: {names[0]} does not rise on every line")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_tc_log(path):
    """VOUT at each temperature of the trimmed sweep, from the lines 'vout_temp_v = ...'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("vout_temp_v"):
            name, _, text = line.partition("=")
            if name.strip() != "vout_temp_v":
                continue
            values.append(parse_number(text.strip(), f"{path}:{number}"))
    if len(values) != len(TEMPERATURES):
        raise PlotError(f"{path}: {len(values)} lines 'vout_temp_v = ...' instead of {len(TEMPERATURES)}")
    return np.array(values)


def tc_runs(spec, corner):
    """(supply, folder) of every tc_trim run at a corner; the corner's own folder if no other."""
    folder = spec / "tc_trim"
    found = []
    for run in folder.glob(f"{corner}_vdd_*"):
        supply = run.name[len(corner) + len("_vdd_"):]
        found.append((parse_number(supply, str(run)), run))
    if not found and (folder / corner).is_dir():
        found.append((None, folder / corner))
    if not found:
        raise PlotError(f"{folder}: no run at {corner}")
    return sorted(found, key=lambda item: item[0])


def netlist(folder):
    """Which cells a bench run simulated from their schematics and which extracted."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    schematic, extracted = [], []
    lines = path.read_text().splitlines()
    for line, following in zip(lines[1:], lines[2:]):
        match = CELL_LINE.match(line)
        if match and following.split()[:2] == [".subckt", match.group(1)]:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not schematic and not extracted:
        raise PlotError(f"{path}: names no cell")
    words = []
    if schematic:
        words.append("schematic")
    if extracted:
        words.append(f"{', '.join(extracted)} extracted")
    return ", ".join(words)


def run_name(run):
    report = Path(run) / "report.json"
    if not report.is_file():
        return "signoff sim"
    try:
        name = json.loads(report.read_text())["name"]
    except (json.JSONDecodeError, KeyError) as error:
        raise PlotError(f"{report}: {error}") from None
    return f"signoff run signoff/{name}.toml"


def kick_error(wave, place="kick waveform"):
    """Time from the first kick (us) and VOUT against its level before the kicks (mV)."""
    time, vout = wave["time"], wave["v(vout)"]
    start = time[-1] - KICK_TRAIN
    if start - LEVEL_BEFORE < time[0]:
        raise PlotError(f"{place}: shorter than the kick train")
    level = np.interp(start - LEVEL_BEFORE, time, vout)
    keep = time >= start - 1e-6
    return (time[keep] - start) * 1e6, (vout[keep] - level) * 1e3


def rejection(curves):
    """Supply rejection in dB at VOUT and vbg from the ripple gains that psrr.sp writes."""
    return curves["frequency"], -curves["vout_gain_db"], -curves["vbg_gain_db"]


# data

def load(spec, corners):
    """Every input of every plot, read before any file is written."""
    if not spec.is_dir():
        raise PlotError(f"{spec}: no such folder")
    data = {"kick": {}, "tc": {}, "psrr": {}, "loop": {}}
    for corner in corners:
        path = spec / "kick" / corner / "kick_wave.txt"
        data["kick"][corner] = kick_error(read_columns(path, ("time", "v(vout)")), path)
        data["tc"][corner] = [(supply, read_tc_log(folder / "run.log")) for supply, folder in tc_runs(spec, corner)]
        data["psrr"][corner] = read_columns(spec / "psrr" / corner / "psrr_curves.txt",
                                            ("frequency", "vout_gain_db", "vbg_gain_db"))
        data["loop"][corner] = read_columns(spec / "buffer_loop" / corner / "loop_gain.txt",
                                            ("frequency", "loop_db", "loop_deg"))
    data["noise"] = read_columns(spec / "noise" / "typical" / "noise_density.txt", ("frequency", "onoise_spectrum"))
    first = corners[0]
    data["netlist"] = {
        "kick": netlist(spec / "kick" / first),
        "tc": netlist(tc_runs(spec, first)[0][1]),
        "psrr": netlist(spec / "psrr" / first),
        "loop": netlist(spec / "buffer_loop" / first),
        "noise": netlist(spec / "noise" / "typical"),
    }
    return data


# plots

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def shown(path):
    """A path as the project names it, relative to its root where it lies inside."""
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return path


def save(fig, path, source, footer):
    fig.text(0.01, 0.01, footer, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    comment = f"generated by {GENERATOR} (make datasheet) from {source}"
    fig.savefig(path, dpi=100, metadata={"Software": None, "Comment": comment})
    plt.close(fig)


def plot_kick(data, spec, out, run):
    fig, (full, zoom) = figure(2)
    for corner, (time, error) in data["kick"].items():
        full.plot(time, error, color=COLOURS[corner], lw=0.8, label=corner)
        zoom.plot(time, error, color=COLOURS[corner], lw=0.8)
    zoom.axhspan(-1, 1, color="0.9", zorder=0)
    for sample in np.arange(10) + 0.5:
        zoom.axvline(sample, color="0.6", lw=0.5, ls=":")
    full.set_ylabel("VOUT (mV)")
    zoom.set_ylabel("VOUT (mV)")
    zoom.set_ylim(-3, 3)
    zoom.set_xlabel("time from the first kick (us)")
    full.set_title("Kick recovery, 2 pF into 25 pF at 1 MHz", fontsize=10)
    full.legend(fontsize=7)
    save(fig, out, f"{shown(spec)}/kick/*/kick_wave.txt",
         f"kick bench, {run}, {data['netlist']['kick']}; samples at the dotted lines")


def plot_tc(data, spec, out, run):
    corners = list(data["tc"])
    fig, axes = plt.subplots(1, len(corners), figsize=(6, 4), dpi=100, sharey=True, squeeze=False)
    for corner, axis in zip(corners, axes[0]):
        for supply, vout in data["tc"][corner]:
            label = f"{supply:g} V" if supply is not None else corner
            axis.plot(TEMPERATURES, vout * 1e3, marker=".", lw=0.8, label=label)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.legend(fontsize=7)
    axes[0][0].set_ylabel("VOUT after trim at 27 C (mV)")
    fig.suptitle("Output over temperature after the one-point trim", fontsize=10)
    save(fig, out, f"{shown(spec)}/tc_trim/*/run.log", f"tc_trim bench, {run}, {data['netlist']['tc']}")


def plot_psrr(data, spec, out, run):
    fig, (axis,) = figure()
    for corner, curves in data["psrr"].items():
        frequency, vout, vbg = rejection(curves)
        axis.semilogx(frequency, vout, color=COLOURS[corner], label=f"VOUT, {corner}")
        axis.semilogx(frequency, vbg, color=COLOURS[corner], ls="--", label=f"vbg, {corner}")
    axis.axvline(10e3, color="0.6", lw=0.5, ls=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("Rejection of AVDD ripple at VOUT and vbg", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, lw=0.3)
    save(fig, out, f"{shown(spec)}/psrr/*/psrr_curves.txt", f"psrr bench, {run}, {data['netlist']['psrr']}")


def plot_noise(data, spec, out, run):
    fig, (axis,) = figure()
    density = data["noise"]
    axis.loglog(density["frequency"], density["onoise_spectrum"] * 1e9, color=COLOURS["typical"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density at VOUT (nV/sqrt(Hz))")
    axis.set_title("Output noise density, typical", fontsize=10)
    axis.grid(True, lw=0.3)
    save(fig, out, f"{shown(spec)}/noise/typical/noise_density.txt",
         f"noise bench (.noise), {run}, {data['netlist']['noise']}")


def plot_loop(data, spec, out, run):
    fig, (gain, phase) = figure(2)
    for corner, loop in data["loop"].items():
        gain.semilogx(loop["frequency"], loop["loop_db"], color=COLOURS[corner], label=corner)
        phase.semilogx(loop["frequency"], loop["loop_deg"], color=COLOURS[corner])
    gain.axhline(0, color="0.6", lw=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Buffer loop gain into 25 pF", fontsize=10)
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(True, lw=0.3)
    save(fig, out, f"{shown(spec)}/buffer_loop/*/loop_gain.txt",
         f"buffer_loop bench, {run}, {data['netlist']['loop']}")


PLOTS = {"plot_kick.png": plot_kick, "plot_tc.png": plot_tc, "plot_psrr.png": plot_psrr,
         "plot_noise.png": plot_noise, "plot_loop.png": plot_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/misabref", help="signoff run folder of the macro")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to plot, for example typical")
    args = parser.parse_args(argv)
    run = Path(args.run)
    spec = run / "spec"
    out = Path(args.out)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"{GENERATOR}: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        data = load(spec, corners)
        name = run_name(run)
    except PlotError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for file, plot in PLOTS.items():
        plot(data, spec, out / file, name)
    print(f"{out}: {', '.join(PLOTS)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
