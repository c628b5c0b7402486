#!/bin/sh
set -eu
[ $# -eq 3 ] || { echo "usage: agg8_switched.sh PROCESS TEMP VDD" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "agg8_switched.sh: no $lib" >&2; exit 1; }
study=benches/study/agg8_switched
dir="build/study/agg8_switched/$1_$2_$3"
mkdir -p "$dir"
printf '* %s %s C %s V\n.lib %s %s\n.temp %s\n' "$1" "$2" "$3" "$lib" "$1" "$2" > "$dir/header.spice"
cat "$study/cells/vardo12_agg8_1/vardo12_agg8_1.spice" "$study/bias_switched.spice" > "$dir/cells.spice"
build/cmake/bin/vardo window vardo12_agg8_1 --root "$study" --netlist "$dir/cells.spice" --header "$dir/header.spice" \
  --dir "$dir" --vdd "$3" --joint-only --from 0.55 --to 2
