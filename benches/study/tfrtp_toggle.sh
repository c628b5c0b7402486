#!/bin/sh
# benches/study/tfrtp_toggle.sp on a schematic of vardo12_tfrtp_1 (default: the cell's own).
set -eu
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "usage: tfrtp_toggle.sh PROCESS TEMP VDD [SCHEMATIC]" >&2; exit 1; }
cell=${4:-cells/vardo12_tfrtp_1/vardo12_tfrtp_1.spice}
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "tfrtp_toggle.sh: no $lib" >&2; exit 1; }
[ -f "$cell" ] || { echo "tfrtp_toggle.sh: no $cell" >&2; exit 1; }
dir="build/study/tfrtp_toggle/$1_$2_$3"
[ $# -eq 3 ] || dir="${dir}_$(echo "$cell" | tr "/." "__")"
mkdir -p "$dir"
printf '* %s %s C %s V\n.lib %s %s\n.temp %s\n.param vdd=%s\n' "$1" "$2" "$3" "$lib" "$1" "$2" "$3" > "$dir/header.spice"
cp "$cell" "$dir/cells.spice"
cp benches/study/tfrtp_toggle.sp "$dir/"
(cd "$dir" && OMP_NUM_THREADS=1 ngspice -b tfrtp_toggle.sp > run.txt 2> run.err) || { echo "tfrtp_toggle.sh: ngspice failed, see $dir" >&2; exit 1; }
if grep -qi error "$dir/run.err" "$dir/run.txt"; then echo "tfrtp_toggle.sh: ngspice reported an error, see $dir" >&2; exit 1; fi

# ten levels, eight delays and three summaries
n=$(grep -E "(^| )[a-z_]+ = [-+0-9.eE]+$" "$dir/run.txt" | wc -l)
[ "$n" -eq 21 ] || { echo "tfrtp_toggle.sh: $n figures printed, 21 expected, see $dir" >&2; exit 1; }
grep -E "(^| )[a-z_]+ = [-+0-9.eE]+$" "$dir/run.txt"
