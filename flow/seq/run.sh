#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/seq_flow"
flow=${FLOW_HOME:-/opt/orfs/flow}
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
deck="$flow/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"
export SEQ_ROOT="$root"
export SEQ_SLOW_LIB="$lib/sg13g2_stdcell_slow_1p08V_125C.lib"
export SEQ_FAST_LIB="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
rm -rf "$work"
mkdir -p "$work"
results="$work/results/ihp-sg13g2/seq/base"
reports="$work/reports/ihp-sg13g2/seq/base"

fail() {
  tail -n 40 "$1" >&2
  echo "seq_flow: $2" >&2
  exit 1
}

orfs() {
  make -C "$flow" --no-print-directory DESIGN_CONFIG="$root/flow/seq/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 "$@"
}

# synthesis to the routed and filled layout
orfs finish > "$work/flow.log" 2>&1 || fail "$work/flow.log" "a flow stage failed"

# The deck's density rules are met by the chip's fill, not by a block, so the gate
# runs the deck without them and the stock run with them is printed beside it.
orfs drc > "$work/drc_density.log" 2>&1 || fail "$work/drc_density.log" "KLayout DRC failed"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/drc.lyrdb" \
  -rd densityRules=false -r "$deck" > "$work/drc.log" 2>&1 || fail "$work/drc.log" "KLayout DRC failed"

# slack at both corners, antennas and the power-down report
SEQ_RESULTS="$results" openroad -exit -no_init "$root/flow/seq/report.tcl" > "$work/report.log" 2>&1 \
  || fail "$work/report.log" "timing and power report failed"

python3 "$root/flow/seq/figures.py" --route "$reports/5_route_drc.rpt" --drc "$reports/drc.lyrdb" \
  --density "$reports/6_drc.lyrdb" --report "$work/report.log" --liberty "$SEQ_SLOW_LIB"
