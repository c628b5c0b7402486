#!/bin/sh
# A stand-in ngspice whose transient aborts: exit 0, nothing on stderr.
echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"y\""
echo "tran simulation(s) aborted"
echo "vardo-done"
