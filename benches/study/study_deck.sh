#!/bin/sh
set -eu
[ $# -eq 5 ] || { echo "usage: study_deck.sh DECK FIGURES PROCESS TEMP VDD" >&2; exit 1; }
deck=$1 count=$2
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "benches/study/$deck.sp" ] || { echo "study_deck.sh: no benches/study/$deck.sp" >&2; exit 1; }
[ -f "$lib" ] || { echo "study_deck.sh: no $lib" >&2; exit 1; }
dir="build/study/$deck/$3_$4_$5"
mkdir -p "$dir"
printf '* %s %s C %s V\n.lib %s %s\n.temp %s\n.param vdd=%s\n' "$3" "$4" "$5" "$lib" "$3" "$4" "$5" > "$dir/header.spice"
cp "benches/study/$deck.sp" "$dir/"
(cd "$dir" && OMP_NUM_THREADS=1 ngspice -b "$deck.sp" > run.txt 2> run.err) || { echo "study_deck.sh: ngspice failed, see $dir" >&2; exit 1; }
if grep -qi error "$dir/run.err" "$dir/run.txt"; then echo "study_deck.sh: ngspice reported an error, see $dir" >&2; exit 1; fi
n=$(grep -E "(^| )[a-z_]+ = [-+0-9.eE]+$" "$dir/run.txt" | wc -l)
[ "$n" -eq "$count" ] || { echo "study_deck.sh: $n figures printed, $count expected, see $dir" >&2; exit 1; }
grep -E "(^| )[a-z_]+ = [-+0-9.eE]+$" "$dir/run.txt"
