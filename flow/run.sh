#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    stock OpenROAD flow of the trim logic
# ----------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."

export HARMIX_ROOT=$PWD
export NUM_CORES=${NUM_CORES:-1}
work=build/flow
design=sky130hd/cal_top/base

# tools and kit
for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ] || [ ! -d "${PDK_ROOT:-}/sky130A" ]; then
  echo "flow: FLOW_HOME must hold the OpenROAD flow scripts and PDK_ROOT the sky130A kit" >&2
  exit 1
fi

# whole flow from a clean folder, so that no stage is taken from an earlier run
rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" \
     > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" | sed 's/^/  /' >&2
  echo "flow: the OpenROAD flow stopped; see $work/flow.log" >&2
  exit 1
fi

python3 -m harmix.flow "$work/reports/$design" "$work/logs/$design"
