#!/bin/sh
# A stand-in ngspice for the constraint trials: prints the verdicts in $VARDO_CASE_VERDICTS, in order.
k=0
for ok in $VARDO_CASE_VERDICTS; do
  echo "vardo-judge $k $ok"
  k=$((k + 1))
done
echo "vardo-done"
