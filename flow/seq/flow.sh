#!/usr/bin/env bash
# ============================================================================
# flow.sh  Sequencer through the OpenROAD flow and corner timing
# ============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)

export SEQ_ROOT=$root
export SEQ_LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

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

results=$out/results/sky130hd/seq/base
reports=$out/reports/sky130hd/seq/base
[ -f "$results/6_final.odb" ] || { echo "error: no final database" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Corner timing of the routed database
# ----------------------------------------------------------------------------
cat > "$out/corner_timing.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $SEQ_LIB_DIR/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $SEQ_LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

set ::clock_tree_built 1
source $root/flow/seq/seq.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source $FLOW_HOME/platforms/sky130hd/setRC.tcl
if {[file exists $results/6_final.spef]} {
  read_spef $results/6_final.spef
} else {
  extract_parasitics -ext_model_file $FLOW_HOME/platforms/sky130hd/rcx_patterns.rules
}

set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -max -corner \$corner]
  lappend hold  [sta::worst_slack -min -corner \$corner]
  report_checks -corner \$corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner \$corner -path_delay min -format full_clock_expanded -digits 3
}
check_setup -verbose
puts [format "corner_setup_ns = %s" [join [lmap s \$setup {format %.3f \$s}] " "]]
puts [format "corner_hold_ns = %s"  [join [lmap s \$hold  {format %.3f \$s}] " "]]
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}\$setup]]
puts [format "hold_slack_ns = %.3f"  [tcl::mathfunc::min {*}\$hold]]
exit
TCL

openroad -no_init -exit "$out/corner_timing.tcl" > "$out/corner_timing.log" 2>&1 || {
  tail -n 30 "$out/corner_timing.log" >&2
  echo "error: corner timing failed (log in $out/corner_timing.log)" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || { echo "error: no routing DRC report" >&2; exit 1; }
violations=$(grep -c 'violation type' "$drc_report" || true)

grep -E '^corner_(setup|hold)_ns' "$out/corner_timing.log"
setup=$(sed -n 's/^setup_slack_ns = //p' "$out/corner_timing.log")
hold=$(sed -n 's/^hold_slack_ns = //p' "$out/corner_timing.log")
[ -n "$setup" ] && [ -n "$hold" ] || { echo "error: no slack printed" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
