#!/bin/sh
# benches/bias.sp on the schematics of vardo12_bias_1, vardo12_th8m5_1 and vardo12_agg8_1 with
# cvbp = CVBP, to size a capacitor on VBP against the kick.
set -eu
[ $# -eq 4 ] || { echo "usage: kick_cap.sh PROCESS TEMP VDD CVBP" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "kick_cap.sh: no $lib" >&2; exit 1; }
dir="build/study/kick_cap/$1_$2_$3_$4"
mkdir -p "$dir"
cat cells/vardo12_bias_1/vardo12_bias_1.spice cells/vardo12_th8m5_1/vardo12_th8m5_1.spice \
  cells/vardo12_agg8_1/vardo12_agg8_1.spice > "$dir/cells.spice"

# TITLE, CORNER, CELLS, BODY, THEN CVBP
# The deck's own .param line comes first, so the cvbp after it wins.
{
  head -n 1 benches/bias.sp
  printf '.lib %s %s\n.temp %s\n.param vdd=%s\n.include cells.spice\n' "$lib" "$1" "$2" "$3"
  tail -n +2 benches/bias.sp | grep -v '^\.end$'
  printf '.param cvbp=%s\n.end\n' "$4"
} > "$dir/bias.sp"
(cd "$dir" && OMP_NUM_THREADS=1 ngspice -b bias.sp > run.txt 2> run.err) || { echo "kick_cap.sh: ngspice failed, see $dir" >&2; exit 1; }
if grep -qi error "$dir/run.err"; then echo "kick_cap.sh: ngspice reported an error, see $dir" >&2; exit 1; fi
n=$(grep -cE "^[a-z_]+ = [-+0-9.eE]+$" "$dir/run.txt" || true)
[ "$n" -eq 13 ] || { echo "kick_cap.sh: $n figures printed, 13 expected, see $dir" >&2; exit 1; }
grep -E "^[a-z_]+ = [-+0-9.eE]+$" "$dir/run.txt"
