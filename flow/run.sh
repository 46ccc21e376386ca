#!/usr/bin/env bash
# cph_ctrl through the stock OpenROAD flow (ORFS, sky130hd) in build/flow, then its figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
# two threads: the machine is shared
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES=2 > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow failed"; exit 1; }
PYTHONPATH=$root/python python3 -m cadphlog.flow "$work" cph_ctrl
