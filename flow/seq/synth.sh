#!/usr/bin/env bash
# ============================================================================
# synth.sh  Sequencer synthesis to sky130_fd_sc_hd and SPICE
# ============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# ----------------------------------------------------------------------------
# Yosys
# ----------------------------------------------------------------------------
# FSM extraction is off so that the state flops keep their thermometer code
# and drive the outputs directly.
cat > "$out/synth.ys" <<YOSYS
read_liberty -lib $liberty
read_slang $root/rtl/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $out/seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/seq.v
write_json $out/seq.json
YOSYS

yosys -q -l "$out/synth.log" -s "$out/synth.ys"

# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------
python3 "$root/flow/seq/seq_spice.py" "$out/seq.json" "$cells" "$out/seq.spice"

grep -E 'Chip area' "$out/seq_stat.txt"
echo "cells = $(grep -c '^X' "$out/seq.spice")"
echo "wrote $out/seq.v"
echo "wrote $out/seq.spice"
