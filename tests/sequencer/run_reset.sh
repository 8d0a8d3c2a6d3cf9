#!/usr/bin/env bash
# Sequencer reset test
set -euo pipefail
cd "$(dirname "$0")/../.."

build="${SIGNOFF_DIR:-build}/seq_reset"
mkdir -p "$build"

echo "seq_reset: compiling with iverilog"
iverilog -g2012 -Wall -s reset_tb -o "$build/reset_tb.vvp" rtl/hb_sequencer.sv tests/sequencer/reset_tb.sv

echo "seq_reset: running vvp"
vvp -n "$build/reset_tb.vvp" | tee "$build/reset_tb.log"

# fail unless the run reached its figure
grep -Eq '^unknown_outputs = [0-9]+$' "$build/reset_tb.log"

# report the cost, in CPU time only because a logic simulation has no time points
# times must write to a file, because in a command substitution it reports a fresh subshell.
times > "$build/times.txt"
python3 -m hopbridge.runcost --times "$build/times.txt"
