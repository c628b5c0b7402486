#!/bin/sh
set -eu
[ $# -eq 4 ] || { echo "usage: static_core.sh FORM PROCESS TEMP VDD (FORM: single, paper or switched)" >&2; exit 1; }
form=$1
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "static_core.sh: no $lib" >&2; exit 1; }

# The aggregate cell of each form and its line in the wrapper core_module
case $form in
  single)
    agg=cells/vardo12_agg8_1/vardo12_agg8_1.spice
    line="X1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VBP VGND VGND VPWR VPWR Y vardo12_agg8_1" switched=0 ;;
  paper)
    agg=benches/study/agg8_paper/cells/vardo12_agg8_1/vardo12_agg8_1.spice
    line="X1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VGND VGND VPWR VPWR Y vardo12_agg8_1" switched=0 ;;
  switched)
    agg=benches/study/agg8_switched/cells/vardo12_agg8_1/vardo12_agg8_1.spice
    line="X1 A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VBPS VGND VGND VPWR VPWR Y vardo12_agg8_1" switched=1 ;;
  *) echo "static_core.sh: unknown form $form" >&2; exit 1 ;;
esac

dir="build/study/static_core/${form}_$2_$3_$4"
mkdir -p "$dir"
printf '* %s %s C %s V\n.lib %s %s\n.temp %s\n.param vdd=%s switched=%s\n' "$2" "$3" "$4" "$lib" "$2" "$3" "$4" "$switched" > "$dir/header.spice"
{
  cat cells/vardo12_th8m2_1/vardo12_th8m2_1.spice cells/vardo12_th8m5_1/vardo12_th8m5_1.spice \
    cells/vardo12_bias_1/vardo12_bias_1.spice benches/study/agg8_switched/bias_switched.spice "$agg"
  printf '.subckt core_module A0 A1 A2 A3 A4 A5 A6 A7 CLK_N O0 O1 VBP VBPS VGND VPWR Y\n%s\n.ends\n' "$line"
} > "$dir/cells.spice"
cp benches/study/static_core.sp "$dir/"
(cd "$dir" && OMP_NUM_THREADS=1 ngspice -b static_core.sp > run.txt 2> run.err) || { echo "static_core.sh: ngspice failed, see $dir" >&2; exit 1; }
if grep -qi error "$dir/run.err" "$dir/run.txt"; then echo "static_core.sh: ngspice reported an error, see $dir" >&2; exit 1; fi
n=$(grep -E "^[a-z0-9_]+ = [-+0-9.eE]+$" "$dir/run.txt" | wc -l)
[ "$n" -eq 18 ] || { echo "static_core.sh: $n figures printed, 18 expected, see $dir" >&2; exit 1; }
grep -E "^[a-z0-9_]+ = [-+0-9.eE]+$" "$dir/run.txt"
