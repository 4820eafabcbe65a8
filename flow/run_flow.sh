#!/usr/bin/env bash
# Deglitch counter through the kit's OpenROAD flow, then its figures
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 1
fi

# The flow and its tools write caches under HOME, which CI leaves empty or unwritable.
mkdir -p "$work/home"
if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then
  export HOME=$work/home
fi
export TMPDIR=${TMPDIR:-/tmp}

# Fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }

python3 "$root/flow/flow_figures.py" "$work"
