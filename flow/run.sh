#!/usr/bin/env bash
# Runs horvek_ctrl through the stock ORFS flow into the folder given, then times the routed block
set -euo pipefail

out=$(realpath -m "${1:?usage: flow/run.sh OUTPUT_FOLDER}")
flow=$(cd "$(dirname "$0")" && pwd)
export HORVEK_ROOT=$(dirname "$flow")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

# abc hangs under a long TMPDIR
export TMPDIR=/tmp
mkdir -p "$out"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" NUM_CORES=2)

# synthesis to routed layout
"${orfs[@]}" finish

# timing, one corner a session
for corner in slow fast; do
  HORVEK_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$flow/corner_timing.tcl" \
    RUN_LOG_NAME_STEM=7_timing_$corner > "$out/timing_$corner.txt"
done

# routing figures
"${orfs[@]}" run RUN_SCRIPT="$flow/routing.tcl" RUN_LOG_NAME_STEM=7_routing > "$out/routing.txt"

# picture of the routed block
"${orfs[@]}" run RUN_SCRIPT="$flow/image.tcl" RUN_LOG_NAME_STEM=7_image \
  HORVEK_IMAGE="$out/logic_routed.png" > "$out/image.log"
test -s "$out/logic_routed.png" || { echo "flow/run.sh: the viewer wrote no picture" >&2; exit 1; }
