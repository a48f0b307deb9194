#!/usr/bin/env bash
# Stands in for Magic: writes an empty GDS and an empty LEF for the script's cell.
script=${!#}
cell=${script%.tcl}
: > "$cell.gds"
: > "$cell.lef"
exit 0
