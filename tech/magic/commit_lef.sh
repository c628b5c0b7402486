#!/bin/sh
# tech/magic/commit_lef.sh CELL...: copies build/lef/CELL.lef to views/lef/CELL.lef, the committed
# view that signoff's [[rebuilt]] compares with the next build. The copy is byte for byte: the
# generator line that tech/magic/views.tcl wrote first stays first.
# Exits 1 when a build LEF is missing or does not start with that generator line.
set -eu
[ $# -gt 0 ] || { echo "commit_lef.sh: no cell named" >&2; exit 1; }
for cell in "$@"; do
  src="build/lef/$cell.lef"
  [ -f "$src" ] || { echo "commit_lef.sh: $src does not exist" >&2; exit 1; }
  head -n 1 "$src" | grep -q "^# $cell: written by tech/magic/views.tcl " || {
    echo "commit_lef.sh: $src does not start with the views.tcl generator line" >&2; exit 1; }
  mkdir -p views/lef
  cp "$src" "views/lef/$cell.lef"
done
