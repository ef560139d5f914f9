#!/bin/sh
# Trim logic testbench in Verilator
set -eu

work=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$work"

# Build from the sources
echo "logic_bench: building with $(verilator --version)"
rm -rf "$work/obj"
if ! verilator --binary --timing -j 2 --top-module trim_sar_tb \
    --Mdir "$work/obj" -o trim_sar_tb \
    tests/logic/trim_sar_tb.sv rtl/trim_sar.sv > "$work/build.log" 2>&1; then
  tail -n 40 "$work/build.log" >&2
  echo "logic_bench: build failed, log in $work/build.log" >&2
  exit 1
fi

# Run the testbench
# The status goes through a file because sh has no pipefail.
echo "logic_bench: running"
rm -f "$work/sim.log" "$work/sim.status"
{ "$work/obj/trim_sar_tb" +verilator+quiet 2>&1; echo $? > "$work/sim.status"; } | tee "$work/sim.log"
status=$(cat "$work/sim.status")
if [ "$status" != 0 ]; then
  echo "logic_bench: simulation exited with status $status" >&2
  exit 1
fi

# Insist on exactly one count line
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$work/sim.log")" != 1 ]; then
  echo "logic_bench: the simulation did not print exactly one failures line" >&2
  exit 1
fi
