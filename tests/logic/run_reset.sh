#!/bin/sh
# Trim logic reset test in Icarus
set -eu

work=${SIGNOFF_DIR:-build/logic/reset}
mkdir -p "$work"

# Build from the sources
echo "logic_reset: building with $(iverilog -V 2>&1 | head -n 1)"
rm -f "$work/trim_sar_reset.vvp"
if ! iverilog -g2012 -Wall -o "$work/trim_sar_reset.vvp" \
    tests/logic/trim_sar_reset_tb.sv rtl/trim_sar.sv > "$work/build.log" 2>&1; then
  cat "$work/build.log" >&2
  echo "logic_reset: build failed" >&2
  exit 1
fi

# Run the test
# The status goes through a file because sh has no pipefail.
echo "logic_reset: running"
rm -f "$work/sim.log" "$work/sim.status"
{ vvp -n "$work/trim_sar_reset.vvp" 2>&1; echo $? > "$work/sim.status"; } | tee "$work/sim.log"
status=$(cat "$work/sim.status")
if [ "$status" != 0 ]; then
  echo "logic_reset: simulation exited with status $status" >&2
  exit 1
fi

# Insist on exactly one count line
if [ "$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$work/sim.log")" != 1 ]; then
  echo "logic_reset: the simulation did not print exactly one unknown_outputs line" >&2
  exit 1
fi
