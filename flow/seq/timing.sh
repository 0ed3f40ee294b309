#!/usr/bin/env bash
# ============================================================================
# timing.sh  Corner timing of the routed sequencer
# ============================================================================

set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 FLOWDIR OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
[ -d "$1" ] || { echo "error: no flow folder $1 (run make seq)" >&2; exit 1; }
flow=$(cd "$1" && pwd)
out=$(mkdir -p "$2" && cd "$2" && pwd)
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

results=$flow/results/sky130hd/seq/base
reports=$flow/reports/sky130hd/seq/base

# ----------------------------------------------------------------------------
# Routed database of the simulated netlist
# ----------------------------------------------------------------------------
# The figures must belong to the netlist that the whole circuit simulates,
# so every product of make seq must be there and no older than the sources
# that its rule reads.
products=(
  "$results/6_final.odb"
  "$results/6_final.v"
  "$reports/5_route_drc.rpt"
  "$flow/seq_slow.spef"
  "$flow/seq_fast.spef"
  "$flow/seq.v"
  "$flow/seq.spice"
)
sources=(
  "$root/rtl/seq.sv"
  "$root/flow/seq/flow.sh"
  "$root/flow/seq/config.mk"
  "$root/flow/seq/seq.sdc"
  "$root/flow/seq/seq_spice.py"
  "$root"/flow/seq/*.tcl
)

for product in "${products[@]}"; do
  [ -e "$product" ] || { echo "error: no $product (run make seq)" >&2; exit 1; }
  for source in "${sources[@]}"; do
    [ -f "$source" ] || { echo "error: no $source" >&2; exit 1; }
    if [ "$source" -nt "$product" ]; then
      echo "error: $product is older than $source (run make seq)" >&2
      exit 1
    fi
  done
done

# The SPICE netlist is written after the database, from a copy of its netlist.
if [ "$results/6_final.odb" -nt "$flow/seq.spice" ]; then
  echo "error: $results/6_final.odb is newer than $flow/seq.spice (run make seq)" >&2
  exit 1
fi
cmp -s "$results/6_final.v" "$flow/seq.v" || {
  echo "error: $flow/seq.v is not the final netlist (run make seq)" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------
# Each corner reads the parasitics that flow.sh extracted for it: maximum
# rules at slow, minimum rules at fast.
cat > "$out/corner_timing.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

set ::clock_tree_built 1
source $root/flow/seq/seq.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  read_spef -corner \$corner $flow/seq_\$corner.spef
}

# A driver left without parasitics would time with no wire load at all.
# The annotation report covers the command corner only, hence the switch.
foreach corner {slow fast} {
  sta::set_cmd_scene [sta::find_scene \$corner]
  with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
  foreach line [split \$annotation "\n"] {
    set pin [string trim \$line]
    if {\$pin eq "" || [string match "Found *" \$pin]} continue
    if {[[sta::sta_to_db_pin [get_pins \$pin]] getNet] ne "NULL"} {
      puts "error: \$pin has no parasitics at \$corner"
      exit 1
    }
  }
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

openroad -no_init -threads 1 -exit "$out/corner_timing.tcl" > "$out/corner_timing.log" 2>&1 || {
  tail -n 30 "$out/corner_timing.log" >&2
  echo "error: corner timing failed (log in $out/corner_timing.log)" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
violations=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

setup=$(sed -n 's/^setup_slack_ns = //p' "$out/corner_timing.log")
hold=$(sed -n 's/^hold_slack_ns = //p' "$out/corner_timing.log")
[ -n "$setup" ] && [ -n "$hold" ] || { echo "error: no slack printed" >&2; exit 1; }

grep -E '^corner_(setup|hold)_ns' "$out/corner_timing.log"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
