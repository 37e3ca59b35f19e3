#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-${TMPDIR:-/tmp}/logmap_sequencer_tb}
mkdir -p "$build"

# run one build; the last line of its log must report no failure
run() {
  name=$1
  rtl=$2
  shift 2
  iverilog -g2012 -o "$build/$name.vvp" "$root/tests/sequencer/logmap_sequencer_tb.sv" "$rtl"
  status=0
  (cd "$build" && vvp -N "$name.vvp" "$@") > "$build/$name.log" 2>&1 || status=$?
  cat "$build/$name.log"
  [ "$status" -eq 0 ] && tail -n 1 "$build/$name.log" | grep -Eq '^[0-9]+ passed, 0 failed$'
}

run logmap_sequencer_tb "$root/rtl/logmap_sequencer.sv"

# the same cases with a 640-clock power-up
sed 's/localparam int POWERUP   = 512;/localparam int POWERUP   = 640;/' "$root/rtl/logmap_sequencer.sv" \
  > "$build/logmap_sequencer_powerup_640.sv"
run logmap_sequencer_tb_powerup_640 "$build/logmap_sequencer_powerup_640.sv" +powerup=640
