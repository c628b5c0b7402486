#!/bin/sh
# A stand-in ngspice that aborts $VARDO_CASE_ABORTS runs and takes $VARDO_CASE_RETRIES of them again.
k=0
while [ $k -lt "$VARDO_CASE_ABORTS" ]; do
  echo "tran simulation(s) aborted" >&2
  k=$((k + 1))
done
k=0
while [ $k -lt "$VARDO_CASE_RETRIES" ]; do
  echo "vardo-retry"
  k=$((k + 1))
done
echo "vardo-done"
