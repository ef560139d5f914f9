#!/bin/sh
# Trim logic from RTL to routed GDS
set -eu

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform_lib=$flow_home/platforms/ihp-sg13g2/lib

fail() {
  echo "logic_flow: $1" >&2
  exit 1
}

[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow in $flow_home"

# Run one stage of the flow
# make runs in the work folder, so nothing the tools write lands in the flow's
# own tree.
stage() {
  echo "logic_flow: $1"
  if ! (cd "$work" && make -f "$flow_home/Makefile" \
      FLOW_HOME="$flow_home" \
      DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" \
      NUM_CORES=2 \
      "$2") > "$work/$2.log" 2>&1; then
    tail -n 30 "$work/$2.log" >&2
    fail "$1 failed, log in $work/$2.log"
  fi
}

# Start from a clean work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

stage synthesis synth
stage floorplan floorplan
stage placement place
stage "clock tree" cts
stage routing route
stage "final report" finish

# Time the routed block at each corner alone
results=$work/results/ihp-sg13g2/trim_sar/base
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "logic_flow: timing at the $corner corner"
  if ! LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
      SDC=$root/flow/trim_sar.sdc \
      sta -no_init -no_splash -exit "$root/flow/corner_slack.tcl" \
      > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    fail "timing at the $corner corner failed, log in $work/sta_$corner.log"
  fi
done

# Print the figures
python3 "$root/flow/figures.py" "$work"
