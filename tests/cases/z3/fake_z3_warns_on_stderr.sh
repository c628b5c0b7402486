#!/bin/sh
# Test stand-in for z3 (tests/unit/test_z3run.cpp): prints a clean verdict on stdout, a warning
# on stderr, and exits 0. run_z3 must fail on the stderr text.
echo "WARNING: test warning on stderr" >&2
echo "sat"
exit 0
