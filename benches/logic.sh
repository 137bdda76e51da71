#!/bin/sh
# Icarus reset and sequence test of the sequencer RTL (tests/rtl/altref_seq_tb.sv).
# Prints unknown_outputs (the sequencer_reset row) and rtl_failures, rtl_passed.
# The ngspice bench with d_cosim around the model, which prints failures, is not built yet.
set -eu
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"
iverilog -g2012 -o "$dir/altref_seq_tb.vvp" rtl/altref_seq.sv tests/rtl/altref_seq_tb.sv
# a failed check ends the run with $fatal, so the exit status is read from the summary
vvp -n "$dir/altref_seq_tb.vvp" > "$dir/icarus.log" 2>&1 || true
sed 's/^/icarus: /' "$dir/icarus.log"
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$dir/icarus.log") || {
    echo "logic.sh: the Icarus test printed no summary" >&2
    exit 1
}
failures=$(sed -n 's/^rtl_failures = \([0-9][0-9]*\)$/\1/p' "$dir/icarus.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$dir/icarus.log")
if [ -z "$unknown" ] || [ -z "$failures" ]; then
    echo "logic.sh: the Icarus test printed no unknown_outputs or rtl_failures line" >&2
    exit 1
fi
echo "rtl_failures = $failures"
echo "rtl_passed = ${summary%% passed*}"
echo "unknown_outputs = $unknown"
