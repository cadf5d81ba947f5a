#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/seq/bench"
rm -rf "$out"
mkdir -p "$out/include"
cd "$root"

# iverilog has no -Werror, so any message it prints fails the build
compile() {
  target=$1
  shift
  if ! iverilog -g2012 -Wall -o "$out/$target.vvp" "$@" > "$out/$target.build.log" 2>&1 \
      || [ -s "$out/$target.build.log" ]; then
    cat "$out/$target.build.log" >&2
    echo "seq: building $target failed" >&2
    exit 1
  fi
}

simulate() {
  target=$1
  figure=$2
  vvp -n "$out/$target.vvp" > "$out/$target.log" 2>&1 || { cat "$out/$target.log" >&2; echo "seq: $target failed" >&2; exit 1; }
  cat "$out/$target.log"
  grep -q "^$figure = [0-9][0-9]*\$" "$out/$target.log" || { echo "seq: $target printed no $figure" >&2; exit 1; }
}

# reset test
compile reset -s reset_tb tests/seq/reset_tb.sv rtl/seq.sv
simulate reset unknown_outputs

# The bench runs on the model at the typical corner. Without the model it runs on
# the stand-in, and its offset check counts as failed.
if [ -f model/rx_model.sv ]; then
  cp model/params_tt.svh "$out/include/params.svh"
  compile bench -s seq_tb -I "$out/include" -I model tests/seq/seq_tb.sv model/rx_model.sv \
    model/bias_model.sv model/tia_model.sv model/integ_model.sv model/lim_model.sv rtl/seq.sv
else
  echo "seq: model/rx_model.sv is absent, the bench runs on tests/seq/rx_model_stand_in.sv"
  compile bench -s seq_tb -DRX_STAND_IN tests/seq/seq_tb.sv tests/seq/rx_model_stand_in.sv rtl/seq.sv
fi
simulate bench failures
