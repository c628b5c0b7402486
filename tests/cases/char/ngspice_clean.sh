#!/bin/sh
# A stand-in ngspice that finishes cleanly.
echo "vardo-leak 0 1e-09"
echo "vardo-done"
