#!/bin/sh
# Icarus reset and sequence test of the sequencer RTL (tests/rtl/altref_seq_tb.sv), then the
# ngspice bench with the sequencer in d_cosim (Verilator) around the amplifier model
# (benches/sequencer.sp).
# Prints unknown_outputs (the sequencer_reset row), rtl_failures, rtl_passed, and failures and
# checks of the ngspice bench (the sequencer_bench row).
set -eu
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"

fail() {
    echo "logic.sh: $*" >&2
    exit 1
}

# the whole-number figure NAME printed in LOG, or a failure
figure() {
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    [ -n "$value" ] || fail "$2 has no $1 line"
    echo "$1 = $value"
}

# Icarus
iverilog -g2012 -o "$dir/altref_seq_tb.vvp" rtl/altref_seq.sv tests/rtl/altref_seq_tb.sv
# a failed check ends the run with $fatal, so the exit status is read from the summary
vvp -n "$dir/altref_seq_tb.vvp" > "$dir/icarus.log" 2>&1 || true
sed 's/^/icarus: /' "$dir/icarus.log"
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$dir/icarus.log") ||
    fail "the Icarus test printed no summary"
figure rtl_failures "$dir/icarus.log"
echo "rtl_passed = ${summary%% passed*}"
figure unknown_outputs "$dir/icarus.log"

# ngspice with d_cosim
: "${SIGNOFF_HEADER:?logic.sh runs as a signoff command bench}" "${SIGNOFF_NETLIST:?}"
sh benches/sequencer_lib.sh "$dir"
sed -e "s|\$SIGNOFF_HEADER|$SIGNOFF_HEADER|" -e "s|\$SIGNOFF_NETLIST|$SIGNOFF_NETLIST|" \
    -e "s|\$PDK_ROOT|${PDK_ROOT:-/opt/pdk}|" \
    -e "s|\$ROOT/build/rtl/altref_seq_cosim.so|$(cd "$dir" && pwd)/altref_seq_cosim.so|" \
    benches/sequencer.sp > "$dir/sequencer.sp"
! grep -q '\$ROOT\|\$SIGNOFF\|\$PDK_ROOT' "$dir/sequencer.sp" ||
    fail "a path in benches/sequencer.sp was left unfilled"
(cd "$dir" && ngspice -b sequencer.sp) > "$dir/sequencer.log" 2>&1 ||
    fail "ngspice failed on the sequencer bench (see $dir/sequencer.log)"
! grep -i '^error' "$dir/sequencer.log" || fail "ngspice printed errors on the sequencer bench"
grep '^failed: ' "$dir/sequencer.log" | sed 's/^/sequencer: /' || true
figure checks "$dir/sequencer.log"
figure failures "$dir/sequencer.log"
