#!/bin/sh
# A stand-in ngspice whose transient aborts: exit 0, the abort on stderr as ngspice prints it.
echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"y\"" >&2
echo "tran simulation(s) aborted" >&2
echo "vardo-done"
