#!/bin/sh
# Flow figures of the logic in this tree
# make reruns the flow of any block whose sources changed, so the figures are
# never those of an older tree. Its output goes to stderr, away from the figures.
make --no-print-directory flow >&2 || { echo "flow: make flow failed" >&2; exit 1; }
exec python3 -m measure.flow build/flow
