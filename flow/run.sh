#!/bin/bash
# Stock OpenROAD flow on the range controller, then OpenSTA on the routed result at one corner a session.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2)
mkdir -p "$work"
rm -rf "$work/orfs"

# SYNTHESIS TO ROUTED GDS, then KLayout DRC of the GDS
if ! "${orfs[@]}" finish drc > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# STATIC TIMING, slow and fast corner apart
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$name" | sed -n "s/^$name: //p")
  [ -n "$lib" ] || { echo "flow: no $name in flow/config.mk" >&2; exit 1; }
  FLOW_RESULTS="$work/orfs/results/sky130hd/jesquad_ctl/base" FLOW_LIB="$lib" \
    JESQUAD_SDC="$PWD/flow/jesquad_ctl.sdc" \
    openroad -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$work/sta_$corner.rpt" 2>&1
done

python3 benches/post_flow.py "$work"
