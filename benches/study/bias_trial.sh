#!/bin/sh
set -eu
[ $# -eq 3 ] || { echo "usage: bias_trial.sh PROCESS TEMP VDD" >&2; exit 1; }
lib="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "bias_trial.sh: no $lib" >&2; exit 1; }
dir="build/study/bias_trial/$1_$2_$3"
mkdir -p "$dir"
printf '* %s %s C %s V\n.lib %s %s\n.temp %s\n.param vdd=%s\n' "$1" "$2" "$3" "$lib" "$1" "$2" "$3" > "$dir/header.spice"
cp benches/study/bias_trial.sp "$dir/"
(cd "$dir" && OMP_NUM_THREADS=1 ngspice -b bias_trial.sp > run.txt 2> run.err) || { echo "bias_trial.sh: ngspice failed, see $dir" >&2; exit 1; }
if grep -qi error "$dir/run.err" "$dir/run.txt"; then echo "bias_trial.sh: ngspice reported an error, see $dir" >&2; exit 1; fi
n=$(grep "^[a-z_]* = " "$dir/run.txt" | wc -l)
[ "$n" -eq 4 ] || { echo "bias_trial.sh: $n figures printed, 4 expected, see $dir" >&2; exit 1; }
grep "^[a-z_]* = " "$dir/run.txt"
