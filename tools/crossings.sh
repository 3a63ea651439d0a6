#!/usr/bin/env bash
# Block benches at the corner crossings, outside signoff, from the schematic netlists
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/crossings

# name, MOS corner, passives' corner, temperature, AVDD, DVDD
crossings=(
  "ss_typ_125c_3v0 ss typ 125 3.0 1.08"
  "ff_typ_m40c_3v6 ff typ -40 3.6 1.32"
  "ff_typ_125c_3v0 ff typ 125 3.0 1.08"
  "sf_typ_27c_3v3 sf typ 27 3.3 1.2"
  "fs_typ_27c_3v3 fs typ 27 3.3 1.2"
  "ff_wcs_27c_3v3 ff wcs 27 3.3 1.2"
  "ss_bcs_27c_3v3 ss bcs 27 3.3 1.2"
)

# longest first, so that the last runs to start are short ones
benches=(
  buffer_force
  cm_range
  buffer_loop
  "startup ramp=10u order=0"
  mux
  bg_loop
)

run_one() {
  local crossing=$1 mos=$2 passives=$3 temp=$4 vdd=$5 dvdd=$6 bench=$7
  shift 7
  local dir=$out/$crossing/$bench status=0
  rm -rf "$dir"
  mkdir -p "$dir"

  # The seed line goes after the title, because kit_run.sh drops a deck's first line.
  sed '1a .option seed=1' "$snapshot/benches/$bench.sp" > "$dir/$bench.sp"
  "$snapshot/tools/kit_run.sh" "$dir" "$dir/$bench.sp" "$mos" "$passives" "$temp" "$vdd" "$dvdd" "$@" || status=$?
  echo "$status" > "$dir/exit_status"
  echo "$(date +%T) $crossing $bench exit $status"
}
export -f run_one

# Every run takes its decks, netlists and limits from a copy made here, so that the whole set
# sees the same sources while the tree changes. kit_run.sh points ../ip/ at the copy's ip folder.
snapshot=$out/source
rm -rf "$snapshot"
mkdir -p "$snapshot/tools" "$snapshot/signoff"
cp -r "$root/ip" "$root/benches" "$snapshot"
cp "$root/tools/kit_run.sh" "$snapshot/tools"
cp "$root"/signoff/misabref*.toml "$snapshot/signoff"
git -C "$root" describe --always --dirty > "$snapshot/commit"
export out snapshot

# job list, three ngspice runs at a time
for bench in "${benches[@]}"; do
  for crossing in "${crossings[@]}"; do
    echo "$crossing $bench"
  done
done > "$out/runs.txt"
xargs -P 3 -L 1 bash -c 'run_one "$@"' _ < "$out/runs.txt"

# summary against the macro's limits
"${PYTHON:-python3}" - "$snapshot" "$out" <<'EOF'
import math
import re
import sys
import tomllib
from pathlib import Path

snapshot, out = Path(sys.argv[1]), Path(sys.argv[2])

config = tomllib.loads((snapshot / "signoff/misabref.toml").read_text())
specs = config.get("spec", [])
if "include" in config:
    specs += tomllib.loads((snapshot / config["include"]).read_text()).get("spec", [])

scales = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    return float(match[1]) * scales.get(match[2], 1.0)


def applies(spec, bench, params):
    if spec["figure"].split(".")[0] != bench or "corners" in spec:
        return False
    for key, wanted in spec.get("at", {}).items():
        if key not in params:
            return False
        wanted = wanted if isinstance(wanted, list) else [wanted]
        if not any(math.isclose(params[key], value, rel_tol=1e-6) for value in wanted):
            return False
    return True


# ngspice's own errors, failed measures and the decks' early-stop messages
trouble = re.compile(r"\berror\b|\bfailed\b|\baborted\b|too small|stopped at", re.IGNORECASE)

rows = []
for line in (out / "runs.txt").read_text().splitlines():
    crossing, mos, passives, temp, vdd, dvdd, bench, *extra = line.split()
    params = {"temp": float(temp), "vdd": float(vdd), "dvdd": float(dvdd)}
    params.update((key, number(value)) for key, value in (item.split("=") for item in extra))
    run = out / crossing / bench
    deck = (run / "run.sp").read_text() if (run / "run.sp").exists() else ""
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").exists() else ""
    exit_status = (run / "exit_status").read_text().strip() if (run / "exit_status").exists() else "none"

    names = []
    for match in re.finditer(r"^\s*print\s+(.+)$", deck, re.MULTILINE | re.IGNORECASE):
        names += [name for name in match[1].split() if name not in names]

    errors = [found for found in re.finditer(r"^.*$", log, re.MULTILINE) if trouble.search(found[0])]
    first_error = errors[0].start() if errors else len(log)

    # A deck prints a figure's initial value when the step behind it has failed, so anything
    # printed after the first error counts as no value. Lines from meas pad the name and never match.
    values = {}
    for name in names:
        pattern = re.compile(rf"^(?:\w+\.)?{re.escape(name)} = (\S+)\s*$", re.MULTILINE)
        values[name] = []
        for found in pattern.finditer(log):
            try:
                value = float(found[1])
            except ValueError:
                value = math.nan
            values[name].append(value if found.start() < first_error else math.nan)
    missing = not names or any(not v or not all(math.isfinite(x) for x in v) for v in values.values())

    missed, stretch = [], []
    for spec in specs:
        if not applies(spec, bench, params):
            continue
        for value in values.get(spec["figure"].split(".")[1], []):
            if not math.isfinite(value):
                continue
            low, high = spec.get("min", -math.inf), spec.get("max", math.inf)
            if low <= value <= high:
                continue
            bound = f"min {low:g}" if value < low else f"max {high:g}"
            text = f"{spec['name']} {value:.4g} {spec.get('unit', '')} against {bound}"
            (stretch if spec.get("stretch") else missed).append(text)
            break

    if missing or errors or exit_status != "0":
        status = "no value"
    elif missed:
        status = "missed"
    elif stretch:
        status = "stretch"
    else:
        status = "met"

    shown = []
    for name in names:
        numbers = [f"{x:.4g}" if math.isfinite(x) else "no value" for x in values[name]]
        shown.append(f"{name}={','.join(numbers) or 'no value'}")
    notes = []
    if missed:
        notes.append("missed: " + ", ".join(missed))
    if stretch:
        notes.append("stretch missed: " + ", ".join(stretch))
    if status == "no value":
        if exit_status != "0":
            notes.append(f"ngspice exit {exit_status}")
        if errors:
            if len(errors) > 1:
                notes.append(f"first error: {errors[0][0].strip()}")
            notes.append(f"last error: {errors[-1][0].strip()}")
        elif not log:
            notes.append("no log")
        else:
            notes.append(f"last line: {log.strip().splitlines()[-1].strip()}")
    rows.append((crossing, bench, status, " ".join(shown) + "".join(f" | {note}" for note in notes)))

with open(out / "summary.txt", "w") as summary:
    summary.write(f"{'crossing':<17} {'bench':<13} {'status':<9} figures\n")
    for row in rows:
        summary.write(f"{row[0]:<17} {row[1]:<13} {row[2]:<9} {row[3]}\n")
EOF
cat "$out/summary.txt"
