#!/bin/bash
# The stock ORFS flow on the trim search, from a clean work folder (build/flow by default)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${TRIM_FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# ORFS builds on what it finds, so every run starts from empty folders
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work/make.log"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES=2 > "$work/make.log" 2>&1 \
  || { tail -40 "$work/make.log"; echo "flow failed, see $work/make.log" >&2; exit 1; }
echo "flow done in $work"
