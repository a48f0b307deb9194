#!/usr/bin/env bash
# Stands in for Magic: exits cleanly but writes no GDS.
exit 0
