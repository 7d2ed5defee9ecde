#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
work="$root/build/flow"

# without targets the flow runs afresh to the end
if [ $# -eq 0 ]; then
  for folder in results logs reports objects; do
    rm -rf "$work/$folder/ihp-sg13g2/sequencer"
  done
  set -- finish
fi

mkdir -p "$work"
cd "$work"
# the flow's own Makefile breaks under parallel jobs, so a caller's make -j does not reach it
env -u MAKEFLAGS -u MFLAGS make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"
