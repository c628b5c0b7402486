#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
status=0

# One ladder cell: schematic, run log, the search's .result and the build's, each left out when
# its argument is "-". The build's is the search's with 0.5 z3 seconds unless given.
cell() {
    local name=$1 spice=$2 log=$3 result=$4 build=${5:-}
    mkdir -p "$dir/cells/$name" "$dir/log" "$dir/build/smt"
    [ "$spice" = - ] || printf '%b' "$spice" > "$dir/cells/$name/$name.spice"
    [ "$log" = - ] || printf '%b' "$log" > "$dir/log/$name.txt"
    [ "$result" = - ] || printf '%b' "$result" > "$dir/build/smt/$name.search.result"
    [ -n "$build" ] || build=$(printf '%b' "$result" | sed 's/^z3_seconds .*/z3_seconds 0.5/')
    [ "$build" = - ] || printf '%b\n' "$build" > "$dir/build/smt/$name.result"
}

# expect NAME EXIT PATTERN CELL...: the table's exit code and one line it must hold.
expect() {
    local name=$1 want=$2 pattern=$3 rc=0
    shift 3
    tech/solver_table.sh "$dir" 7 "$@" > "$dir/table.txt" 2>&1 || rc=$?
    if [ "$rc" -ne "$want" ] || { [ -n "$pattern" ] && ! grep -Eq "$pattern" "$dir/table.txt"; }; then
        echo "FAIL $name: exit $rc, want $want and a line matching '$pattern'"
        cat "$dir/table.txt"
        status=1
    else
        echo "ok   $name"
    fi
}

two=".subckt a A VGND VNB VPB VPWR Y\nXN Y A VGND VNB n W=0.42 L=0.15\nXP Y A VPWR VPB p W=0.42 L=0.15\n.ends\n"
proof="* vardo proof\n$two"
good="sites 3\nproof proved\nz3_seconds 1.5\nplacements 4\n"

# PASSING CELLS
cell fast "$two" "a: 3 sites\nexit 0\n" "$good"
cell slow "$two" "b: 5 sites\nexit 0\n" "sites 5\nproof not-proved\nz3_seconds 10.25\nplacements 9\n"
expect "two cells, sum of z3 seconds" 0 "sum over the cells with a result: 11.8" fast slow
expect "same, other order" 0 "sum over the cells with a result: 11.8" slow fast
expect "devices counted" 0 "^fast +2 +3 +proved +1.5 +4 +0.5$" fast
expect "not proved shown" 0 "^slow +2 +5 +not proved +10.25 +9 +0.5$" slow
expect "wall time" 0 "wall seconds of make solver: 7" fast

# FAILED CELLS
cell crashed "$two" "vardo: error: z3 answered unknown\nexit 1\n" -
cell no_exit_line "$two" "a: 3 sites\n" "$good"
cell no_log "$two" - "$good"
cell no_result "$two" "exit 0\n" -
cell no_spice - "exit 0\n" "$good"
cell garbled "$two" "exit 0\n" "sites three\nproof proved\nz3_seconds 1\nplacements 1\n"
cell twice "$two" "exit 0\n" "sites 3\nsites 4\nproof proved\nz3_seconds 1\nplacements 1\n"
cell short "$two" "exit 0\n" "sites 3\nproof proved\nz3_seconds 1\n"
cell unknown_line "$two" "exit 0\n" "${good}rlimit 400000000\n"
cell extra_word "$two" "exit 0\n" "sites 3 4\nproof proved\nz3_seconds 1\nplacements 1\n"
cell unknown_proof "$two" "exit 0\n" "sites 3\nproof unknown\nz3_seconds 1\nplacements 1\n"
cell proof_required "$proof" "exit 0\n" "sites 3\nproof not-proved\nz3_seconds 1\nplacements 1\n"
cell proof_given "$proof" "exit 0\n" "$good"
cell zero_sites "$two" "exit 0\n" "sites 0\nproof proved\nz3_seconds 1\nplacements 1\n"
expect "vardo failed" 1 "^crashed .* failed .*vardo exit 1" crashed
expect "no exit line" 1 "^no_exit_line .* failed" no_exit_line
expect "no run log" 1 "^no_log .* failed .*not run" no_log
expect "no search .result" 1 "^no_result .* failed .*no .*no_result.search.result" no_result
expect "no schematic" 1 "^no_spice .* failed .*no schematic" no_spice
expect "garbled sites" 1 "^garbled .* failed .*not a count" garbled
expect "line given twice" 1 "^twice .* failed .*given twice" twice
expect "line missing" 1 "^short .* failed .*no placements line" short
expect "unknown line" 1 "^unknown_line .* failed .*unknown line rlimit" unknown_line
expect "extra word" 1 "^extra_word .* failed .*unparsed line 1" extra_word
expect "unknown proof state" 1 "^unknown_proof .* failed" unknown_proof
expect "required proof not proved" 1 "^proof_required .* failed .*proof required" proof_required
expect "required proof proved" 0 "^proof_given +2 +3 +proved" proof_given
expect "zero sites" 1 "^zero_sites .* failed" zero_sites
expect "failed cell beside a good one" 1 "^fast +2 +3 +proved" fast crashed
expect "failed cell not in the sum" 1 "sum over the cells with a result: 1.5" crashed fast
cell no_build "$two" "exit 0\n" "$good" -
cell build_garbled "$two" "exit 0\n" "$good" "sites 3\nproof proved\nz3_seconds x\nplacements 1"
cell build_wider "$two" "exit 0\n" "$good" "sites 4\nproof proved\nz3_seconds 0.5\nplacements 1"
cell build_narrower "$two" "exit 0\n" "$good" "sites 2\nproof proved\nz3_seconds 0.5\nplacements 1"
expect "no build .result" 1 "^no_build .* failed .*no .*no_build.result" no_build
expect "garbled build .result" 1 "^build_garbled .* failed .*not a time" build_garbled
expect "build wider than the search" 1 "^build_wider .* failed .*the build gives 4 sites, the search 3" build_wider
expect "build narrower than the search" 1 "^build_narrower .* failed .*the build gives 2 sites, the search 3" build_narrower
expect "no cells" 2 ""

exit "$status"
