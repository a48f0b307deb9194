#!/usr/bin/env bash
# Stands in for Magic: writes a GDS that is only ENDLIB and a LEF with no MACRO.
script=${!#}
cell=${script%.tcl}
printf '\x00\x04\x04\x00' > "$cell.gds"
echo "VERSION 5.7 ;" > "$cell.lef"
exit 0
