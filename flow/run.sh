#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
for tool in yosys openroad; do
  command -v "$tool" >/dev/null || { echo "$tool is missing" >&2; exit 1; }
done

# Every result stays under build/flow, and make runs there so that nothing
# lands in the flow's own folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 finish

python3 "$root/flow/write_spice.py" --out "$work/aw_modectl.sp"
