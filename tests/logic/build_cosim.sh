#!/bin/sh
# Trim logic cosimulation model
set -eu

work=build/logic/cosim
model=build/logic/trim_sar_cosim.so

# Build the shared object
# vlnggen names its output after the first argument that ends in .v, so the
# cosimulated top is linked in under that name.
echo "build_cosim: building $model with $(verilator --version)"
rm -rf "$work" "$model"
mkdir -p "$work"
ln -s ../../../rtl/trim_sar_cosim.sv "$work/trim_sar_cosim.v"
if ! (cd "$work" && ngspice vlnggen -- -j 2 --top-module trim_sar_cosim \
    trim_sar_cosim.v ../../../rtl/trim_sar.sv > vlnggen.log 2>&1); then
  tail -n 40 "$work/vlnggen.log" >&2
  echo "build_cosim: vlnggen failed, log in $work/vlnggen.log" >&2
  exit 1
fi

# vlnggen quits with status 0 on its own errors, so look for the output
if [ ! -f "$work/trim_sar_cosim.so" ]; then
  tail -n 40 "$work/vlnggen.log" >&2
  echo "build_cosim: vlnggen made no trim_sar_cosim.so, log in $work/vlnggen.log" >&2
  exit 1
fi
mv "$work/trim_sar_cosim.so" "$model"

# Run one search through d_cosim and check the bit order
echo "build_cosim: running tests/logic/cosim_smoke.sp"
status=0
ngspice -b tests/logic/cosim_smoke.sp > build/logic/cosim_smoke.log 2>&1 || status=$?
grep '^cosim_smoke:' build/logic/cosim_smoke.log || true
if [ "$status" != 0 ] || ! grep -q '^cosim_smoke: pass$' build/logic/cosim_smoke.log; then
  echo "build_cosim: the smoke test failed (status $status), log in build/logic/cosim_smoke.log" >&2
  exit 1
fi
echo "build_cosim: $model is ready"
