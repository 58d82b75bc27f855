#!/usr/bin/env bash
# ==============================================================================
# build_wake_seq.sh    Synthesise the wake sequencer and write its SPICE
# ==============================================================================

set -euo pipefail

cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
if [ ! -f "$liberty" ]; then
    echo "build_wake_seq: error: $liberty not found" >&2
    exit 1
fi

mkdir -p build/rtl build/spice
rm -f build/rtl/wake_seq.v build/spice/wake_seq.spice
ln -sfn "$liberty" build/rtl/sky130_fd_sc_hd.lib

# Yosys's abc can hang when TMPDIR is a long path
TMPDIR=/tmp yosys -q -l build/rtl/wake_seq.log rtl/wake_seq.ys

python3 scripts/verilog_to_spice.py build/rtl/wake_seq.v build/spice/wake_seq.spice
