#!/bin/sh
# Icarus reset and sequence test of the sequencer RTL (tests/rtl/altref_seq_tb.sv), then the
# ngspice bench with the sequencer in d_cosim around the amplifier model (benches/sequencer.sp).
# Prints unknown_outputs (the sequencer_reset row), rtl_failures, rtl_passed, and failures and
# checks of the ngspice bench (the sequencer_bench row).
set -eu
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"

# Icarus
iverilog -g2012 -o "$dir/altref_seq_tb.vvp" rtl/altref_seq.sv tests/rtl/altref_seq_tb.sv
# a failed check ends the run with $fatal, so the exit status is read from the summary
vvp -n "$dir/altref_seq_tb.vvp" > "$dir/icarus.log" 2>&1 || true
sed 's/^/icarus: /' "$dir/icarus.log"
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$dir/icarus.log") || {
    echo "logic.sh: the Icarus test printed no summary" >&2
    exit 1
}
rtl_failures=$(sed -n 's/^rtl_failures = \([0-9][0-9]*\)$/\1/p' "$dir/icarus.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$dir/icarus.log")
if [ -z "$unknown" ] || [ -z "$rtl_failures" ]; then
    echo "logic.sh: the Icarus test printed no unknown_outputs or rtl_failures line" >&2
    exit 1
fi
echo "rtl_failures = $rtl_failures"
echo "rtl_passed = ${summary%% passed*}"
echo "unknown_outputs = $unknown"

# ngspice with d_cosim
: "${SIGNOFF_HEADER:?logic.sh runs as a signoff command bench}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
vvp_cosim="$dir/altref_seq_cosim.vvp"
iverilog -g2012 -o "$vvp_cosim" rtl/altref_seq.sv rtl/altref_seq_cosim.sv
sed -e "s|\$SIGNOFF_HEADER|$SIGNOFF_HEADER|" -e "s|\$SIGNOFF_NETLIST|$SIGNOFF_NETLIST|" \
    -e "s|\$PDK_ROOT|${PDK_ROOT:-/opt/pdk}|" -e "s|\$ROOT/build/rtl/altref_seq_cosim.vvp|$(cd "$dir" && pwd)/altref_seq_cosim.vvp|" \
    benches/sequencer.sp > "$dir/sequencer.sp"
if grep -q '\$ROOT\|\$SIGNOFF\|\$PDK_ROOT' "$dir/sequencer.sp"; then
    echo "logic.sh: a path in benches/sequencer.sp was left unfilled" >&2
    exit 1
fi
(cd "$dir" && ngspice -b sequencer.sp) > "$dir/sequencer.log" 2>&1 || {
    echo "logic.sh: ngspice failed on the sequencer bench (see $dir/sequencer.log)" >&2
    exit 1
}
if grep -q -i '^error' "$dir/sequencer.log"; then
    grep -i '^error' "$dir/sequencer.log" | sed 's/^/logic.sh: /' >&2
    exit 1
fi
grep '^failed: ' "$dir/sequencer.log" | sed 's/^/sequencer: /' || true
checks=$(sed -n 's/^checks = \([0-9.e+]*\)$/\1/p' "$dir/sequencer.log")
failures=$(sed -n 's/^failures = \([0-9.e+]*\)$/\1/p' "$dir/sequencer.log")
if [ -z "$checks" ] || [ -z "$failures" ]; then
    echo "logic.sh: the sequencer bench printed no checks or failures line" >&2
    exit 1
fi
echo "checks = $checks"
echo "failures = $failures"
