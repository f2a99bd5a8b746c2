#!/bin/sh
set -e
cd "$(dirname "$0")/.."

work=build/cosim/work
rm -rf "$work"
mkdir -p "$work"

# vlnggen only takes its output name from a source ending in .v, so the library it
# writes for .sv sources is named .so and is renamed below.
cd "$work"
ngspice -b vlnggen -- --top-module manpd_cal_cosim \
  ../../../rtl/manpd_cal_cosim.sv ../../../rtl/manpd_cal.sv
cd ../../..

library=$(find "$work" -maxdepth 1 -name '*.so' | head -n 1)
test -n "$library"
mv "$library" build/cosim/manpd_cal_cosim.so
rm -rf "$work"
