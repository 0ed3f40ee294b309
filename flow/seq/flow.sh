#!/usr/bin/env bash
# ============================================================================
# flow.sh  Sequencer through the OpenROAD flow to SPICE
# ============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
rcx=$PDK_ROOT/sky130A/libs.tech/openlane

export SEQ_ROOT=$root

results=$out/results/sky130hd/seq/base

# A failed run must leave no netlist behind for the simulations to pick up.
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
rm -f "$out"/seq.spice "$out"/seq.v "$out"/seq.json "$out"/seq_*.spef "$out"/extract_* "$out"/netlist.log

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# Every result, log and report lands under OUTDIR through WORK_HOME.
make -C "$out" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/seq/config.mk" \
  WORK_HOME="$out" \
  finish > "$out/flow.log" 2>&1 || {
    tail -n 30 "$out/flow.log" >&2
    echo "error: the OpenROAD flow failed (log in $out/flow.log)" >&2
    exit 1
  }

for product in 6_final.odb 6_final.def 6_final.v; do
  [ -s "$results/$product" ] || { echo "error: the flow left no $product" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Parasitics per corner
# ----------------------------------------------------------------------------
# OpenRCX extracts the routed database twice with the kit's rules: the
# maximum rules for the slow corner and the minimum rules for the fast one,
# so that setup sees the largest wire load and hold the smallest. timing.sh
# reads seq_slow.spef at slow and seq_fast.spef at fast. The rules have no
# temperature term, so wire resistance is not scaled to -40 C at either
# corner. The flow's own 6_final.spef comes from its nominal rules and is
# not used for timing.
for pair in slow:max fast:min; do
  corner=${pair%%:*}
  rules=$rcx/rules.openrcx.sky130A.${pair##*:}.calibre
  [ -f "$rules" ] || { echo "error: no extraction rules $rules" >&2; exit 1; }
  cat > "$out/extract_$corner.tcl" <<TCL
read_db $results/6_final.odb
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $rules
write_spef $out/seq_$corner.spef
exit
TCL
  openroad -no_init -threads 1 -exit "$out/extract_$corner.tcl" > "$out/extract_$corner.log" 2>&1 || {
    tail -n 30 "$out/extract_$corner.log" >&2
    echo "error: extraction at $corner failed (log in $out/extract_$corner.log)" >&2
    exit 1
  }
  grep -q '^\*D_NET' "$out/seq_$corner.spef" || { echo "error: seq_$corner.spef holds no net" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# SPICE subcircuit of the final netlist
# ----------------------------------------------------------------------------
# 6_final.v leaves out the physical-only cells. The flow places only tap and
# fill cells of that kind, whose kit subcircuits hold no device, so the SPICE
# netlist leaves them out too. seq_spice.py compares the netlist with the
# placed cells of 6_final.def and stops if a dropped cell holds a device
# (a decap or an antenna diode).
cp "$results/6_final.v" "$out/seq.v"

yosys -q -l "$out/netlist.log" -p "
  read_liberty -lib $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
  read_verilog $out/seq.v
  hierarchy -check -top seq
  check -assert
  write_json $out/seq.json"

python3 "$root/flow/seq/seq_spice.py" "$out/seq.json" "$results/6_final.def" \
  "$kit/spice/sky130_fd_sc_hd.spice" "$out/seq.spice"

echo "cells = $(grep -c '^X' "$out/seq.spice")"
echo "wrote $out/seq.v"
echo "wrote $out/seq.spice"
