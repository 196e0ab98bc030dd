#!/usr/bin/env bash
# sequencer testbench and reset test in icarus; prints failures and reset_unknowns
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/sequencer_tb.vvp" "$root/rtl/sequencer.sv" "$root/tb/sequencer_tb.sv"
vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log"
cat "$work/sequencer_tb.log"
grep -q '^failures = [0-9]*$' "$work/sequencer_tb.log"
grep -q '^reset_unknowns = [0-9]*$' "$work/sequencer_tb.log"
