#!/bin/sh
# Window of the vardo12_agg8_1 schematic with VBP from the bias cell's schematic (VBP = bias) or held
# by a source at VBP volts in a stand-in bias cell.
set -eu
[ $# -eq 4 ] || { echo "usage: kick_window.sh PROCESS TEMP VDD VBP|bias" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "kick_window.sh: no $lib" >&2; exit 1; }
dir="build/study/kick_window/$1_$2_$3_$4"
mkdir -p "$dir"
printf '* %s %s C %s V\n.lib %s %s\n.temp %s\n' "$1" "$2" "$3" "$lib" "$1" "$2" > "$dir/header.spice"
cp cells/vardo12_agg8_1/vardo12_agg8_1.spice "$dir/cells.spice"
if [ "$4" = bias ]; then
  cat cells/vardo12_bias_1/vardo12_bias_1.spice >> "$dir/cells.spice"
else
  printf '.subckt vardo12_bias_1 VGND VNB VPB VPWR VBP\nVhold VBP VGND %s\n.ends\n' "$4" >> "$dir/cells.spice"
fi
build/cmake/bin/vardo window vardo12_agg8_1 --netlist "$dir/cells.spice" --header "$dir/header.spice" \
  --dir "$dir" --vdd "$3"
