#!/bin/sh
# sh benches/sequencer_lib.sh DIR
# Builds DIR/altref_seq_cosim.so, the sequencer for d_cosim, with Verilator through ngspice's
# vlnggen. vlnggen names its output after the first source ending in .v, so the sources are
# copied under that ending and read as SystemVerilog.
set -eu
dir=$1
root=$(cd "$(dirname "$0")/.." && pwd)
rm -rf "$dir/vlnggen"
mkdir -p "$dir/vlnggen"
cp "$root/rtl/altref_seq_cosim.sv" "$dir/vlnggen/altref_seq_cosim.v"
cp "$root/rtl/altref_seq.sv" "$dir/vlnggen/altref_seq.v"
(cd "$dir/vlnggen" && ngspice vlnggen +systemverilogext+v altref_seq_cosim.v altref_seq.v) \
    > "$dir/vlnggen.log" 2>&1
if [ ! -s "$dir/vlnggen/altref_seq_cosim.so" ] || grep -q '%Error' "$dir/vlnggen.log"; then
    echo "sequencer_lib.sh: vlnggen built no library, see $dir/vlnggen.log" >&2
    exit 1
fi
mv "$dir/vlnggen/altref_seq_cosim.so" "$dir/altref_seq_cosim.so"
