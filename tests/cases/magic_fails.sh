#!/usr/bin/env bash
# Stands in for Magic: fails at once, as a broken tech load would.
echo "magic stand-in: failing on purpose" >&2
exit 3
