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
  "ss_bcs_125c_3v0 ss bcs 125 3.0 1.08"
)

# longest first, so that the last runs to start are short ones
benches=(
  buffer_force
  cm_range
  buffer_loop
  follower_loop
  "startup ramp=10u order=0"
  mux
  bg_loop
)
# or only the benches named on the command line
if [ $# -gt 0 ]; then
  benches=("$@")
fi

run_one() {
  local crossing=$1 mos=$2 passives=$3 temp=$4 vdd=$5 dvdd=$6 bench=$7
  shift 7
  local dir=$out/$crossing/$bench status=0
  rm -rf "$dir"
  mkdir -p "$dir"

  "$snapshot/tools/kit_run.sh" "$dir" "$snapshot/benches/$bench.sp" "$mos" "$passives" "$temp" "$vdd" "$dvdd" "$@" \
    || status=$?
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
# the controller's RTL for the benches that load frames through it (make logic)
mkdir -p "$snapshot/build/logic"
cp "$root/build/logic/misabref_tac.vvp" "$snapshot/build/logic"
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

# summary: each run's exit status, its first ngspice error and the figures it printed. The rows'
# limits are read against these figures in the design notes.
"${PYTHON:-python3}" - "$out" <<'PY'
import re
import sys
from pathlib import Path

out = Path(sys.argv[1])
trouble = re.compile(r"\berror\b|\baborted\b|too small|stopped at", re.IGNORECASE)
figure = re.compile(r"^(?:\w+\.)?(\w+) = (\S+)\s*$", re.MULTILINE)

with open(out / "summary.txt", "w") as summary:
    for line in (out / "runs.txt").read_text().splitlines():
        crossing, *_, bench = line.split()[:7]
        run = out / crossing / bench
        status = (run / "exit_status").read_text().strip() if (run / "exit_status").exists() else "none"
        log = (run / "run.log").read_text(errors="replace") if (run / "run.log").exists() else ""
        errors = [text for text in log.splitlines() if trouble.search(text)]
        if status != "0" or errors or not log:
            state = "no value"
        else:
            state = "ran"
        figures = " ".join(f"{name}={value}" for name, value in figure.findall(log))
        note = f" | {errors[0].strip()}" if errors else ""
        summary.write(f"{crossing:<17} {bench:<13} {state:<9} exit {status} {figures}{note}\n")
PY
cat "$out/summary.txt"
