#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 3 ]; then
    echo "usage: $0 LADDER_DIR WALL_SECONDS CELL..." >&2
    exit 2
fi
dir=$1
wall=$2
shift 2

# Prints "SITES PROOF Z3_SECONDS PLACEMENTS", or a reason and fails.
read_result() {
    awk '
        NF != 2 { print "unparsed line " FNR; bad = 1; exit }
        $1 in value { print "line " $1 " given twice"; bad = 1; exit }
        $1 == "sites" && $2 !~ /^[1-9][0-9]*$/ { print "sites " $2 " is not a count"; bad = 1; exit }
        $1 == "proof" && $2 != "proved" && $2 != "not-proved" { print "proof " $2 " is neither proved nor not-proved"; bad = 1; exit }
        $1 == "z3_seconds" && $2 !~ /^[0-9]+(\.[0-9]+)?$/ { print "z3_seconds " $2 " is not a time"; bad = 1; exit }
        $1 == "placements" && $2 !~ /^[0-9]+$/ { print "placements " $2 " is not a count"; bad = 1; exit }
        $1 !~ /^(sites|proof|z3_seconds|placements)$/ { print "unknown line " $1; bad = 1; exit }
        { value[$1] = $2 }
        END {
            if (bad) exit 1
            n = split("sites proof z3_seconds placements", key, " ")
            for (i = 1; i <= n; ++i)
                if (!(key[i] in value)) { print "no " key[i] " line"; exit 1 }
            print value["sites"], value["proof"], value["z3_seconds"], value["placements"]
        }
    ' "$1"
}

commit=$(git describe --always --dirty 2>/dev/null || echo unknown)
printf 'make solver, commit %s, %s\n\n' "$commit" "$(date -u '+%Y-%m-%d %H:%M UTC')"
printf '%-18s %7s %5s %-10s %8s %10s %8s  %s\n' cell devices sites proof "z3 s" placements "build s" note

failed=0
z3_sum=0
for cell in "$@"; do
    spice=$dir/cells/$cell/$cell.spice
    log=$dir/log/$cell.txt
    result=$dir/build/smt/$cell.search.result
    build=$dir/build/smt/$cell.result

    devices=-
    [ -f "$spice" ] && devices=$(awk '{ word = tolower($1) } word == ".subckt" { inside = 1 } word == ".ends" { inside = 0 } inside && word ~ /^[xm]/ { ++n } END { print n + 0 }' "$spice")

    # ROW OR REASON
    reason=""
    if [ ! -f "$spice" ]; then
        reason="no schematic"
    elif [ ! -f "$log" ]; then
        reason="not run"
    elif ! tail -n 1 "$log" | grep -qx 'exit 0'; then
        reason="vardo $(tail -n 1 "$log"), see $log"
    elif [ ! -f "$result" ]; then
        reason="no $result"
    elif ! fields=$(read_result "$result"); then
        reason="$result: $fields"
    elif [ ! -f "$build" ]; then
        reason="no $build"
    elif ! built=$(read_result "$build"); then
        reason="$build: $built"
    else
        read -r sites proof seconds placements <<< "$fields"
        read -r build_sites build_proof build_seconds build_placements <<< "$built"
        if [ "$proof" != proved ] && grep -qx '\* vardo proof' "$spice"; then
            reason="proof required, result says $proof"
        elif [ "$build_sites" != "$sites" ]; then
            reason="the build gives $build_sites sites, the search $sites"
        fi
    fi

    if [ -n "$reason" ]; then
        failed=1
        printf '%-18s %7s %5s %-10s %8s %10s %8s  %s\n' "$cell" "$devices" - failed - - - "$reason"
        continue
    fi
    z3_sum=$(awk -v a="$z3_sum" -v b="$seconds" 'BEGIN { printf "%.3f", a + b }')
    printf '%-18s %7s %5s %-10s %8s %10s %8s\n' "$cell" "$devices" "$sites" "${proof/-/ }" "$seconds" "$placements" "$build_seconds"
done

printf '\nz3 seconds, sum over the cells with a result: %.1f\n' "$z3_sum"
printf 'wall seconds of make solver: %s\n' "$wall"
exit "$failed"
