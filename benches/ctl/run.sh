#!/bin/bash
# Controller bench around the real-number model and reset test, both in Icarus.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(realpath -m "${1:-${SIGNOFF_DIR:-build/ctl}}")
mkdir -p "$work"

# COMPILE: the testbench first, so that its timescale reaches the controller
iverilog -g2012 -o "$work/ctl_tb" benches/ctl/jesquad_ctl_tb.sv model/jesquad_model.sv rtl/jesquad_ctl.sv
iverilog -g2012 -o "$work/reset_tb" benches/ctl/jesquad_ctl_reset_tb.sv rtl/jesquad_ctl.sv

# RUN
vvp -n "$work/ctl_tb" > "$work/ctl.log"
vvp -n "$work/reset_tb" > "$work/reset.log"
grep -h 'FAIL\|unknown output' "$work/ctl.log" "$work/reset.log" | head -n 20 >&2 || true

# FIGURES: exactly one line each, or the run did not finish
figures() {
  local log=$1
  shift
  for name in "$@"; do
    local lines
    lines=$(grep -E "^$name = -?[0-9.]+$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
      echo "ctl: $log has no single $name line" >&2
      exit 1
    fi
    echo "$lines"
  done
}
figures "$work/ctl.log" failures settle_l_ms settle_h_ms
figures "$work/reset.log" x_outputs
