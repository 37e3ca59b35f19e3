#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-${TMPDIR:-/tmp}/logmap_sequencer_tb}
mkdir -p "$build"
iverilog -g2012 -o "$build/logmap_sequencer_tb.vvp" \
  "$root/tests/sequencer/logmap_sequencer_tb.sv" "$root/rtl/logmap_sequencer.sv"
cd "$build"
vvp -n logmap_sequencer_tb.vvp
