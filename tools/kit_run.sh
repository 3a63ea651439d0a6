#!/usr/bin/env bash
# Run a bench deck outside signoff: kit models of one corner in front, includes made absolute.
# usage: kit_run.sh RUNDIR DECK MOS RC TEMP VDD DVDD [PARAM=VALUE ...]
set -euo pipefail
dir=$1 deck=$2 mos=$3 rc=$4 temp=$5 vdd=$6 dvdd=$7
shift 7
root=$(cd "$(dirname "$0")/.." && pwd)
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
mkdir -p "$dir"

# The deck with its own includes (the controller's views) written in, and $ROOT taken as the
# project's root, as signoff does.
expand() {
  local file=$1 line
  while IFS= read -r line; do
    case "$line" in
      .include\ ../ip/*) echo "$line" ;;
      .include\ *) expand "$(dirname "$file")/${line#.include }" ;;
      *) echo "$line" ;;
    esac
  done < "$file"
}
printf 'set num_threads=1\nosdi %s/osdi/psp103.osdi\nosdi %s/osdi/psp103_nqs.osdi\nosdi %s/osdi/r3_cmc.osdi\n' \
  "$kit" "$kit" "$kit" > "$dir/.spiceinit"
{
  echo "* $(basename "$deck") at $mos, $temp C, $vdd V"
  echo ".lib $kit/models/cornerMOSlv.lib mos_$mos"
  echo ".lib $kit/models/cornerMOShv.lib mos_$mos"
  for lib in RES:res CAP:cap HBT:hbt; do
    echo ".lib $kit/models/corner${lib%%:*}.lib ${lib##*:}_$rc"
  done
  echo ".option seed=1 method=gear reltol=1e-4 klu"
  echo ".temp $temp"
  echo ".param vdd=$vdd dvdd=$dvdd"
  for param in "$@"; do echo ".param $param"; done
  expand "$deck" | sed -e 1d -e "s|\.\./ip/|$root/ip/|" -e "s|\$ROOT|$root|g"
} > "$dir/run.sp"
cd "$dir" && ngspice -b run.sp > run.log 2>&1
