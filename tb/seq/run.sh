#!/usr/bin/env bash
# ============================================================================
# run.sh  Sequencer benches in Icarus and Verilator
# ============================================================================
# The last line is "failures = N". The exit status is non-zero only when a
# tool cannot build or run a bench.

set -u

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
rtl=$root/rtl/seq.sv
model=$root/model/line_driver_model.sv
benches=$root/tb/seq
seeds=$(seq 1 16)
total=0

tool_error() {
  echo "error: $1 (log in $2)" >&2
  exit 2
}

# Add the "failures = N" of a finished bench to the total.
count_failures() {
  local name=$1 log=$2 count
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
  [ -n "$count" ] || tool_error "$name printed no failure count" "$log"
  printf '%-28s failures = %s\n' "$name" "$count"
  total=$((total + count))
}

# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------
if verilator --lint-only -Wall "$rtl" > "$out/lint.log" 2>&1; then
  printf '%-28s failures = 0\n' "lint"
else
  grep -q '%Warning\|%Error' "$out/lint.log" || tool_error "verilator lint did not run" "$out/lint.log"
  printf '%-28s failures = 1\n' "lint"
  total=$((total + 1))
fi

# ----------------------------------------------------------------------------
# Icarus: self-checking bench, reset test and model bench
# ----------------------------------------------------------------------------
for bench in seq_tb seq_reset_tb; do
  log=$out/icarus_$bench.log
  iverilog -g2012 -I "$benches" -o "$out/$bench.vvp" "$rtl" "$benches/$bench.sv" > "$log" 2>&1 \
    || tool_error "iverilog could not build $bench" "$log"
  vvp -n "$out/$bench.vvp" >> "$log" 2>&1 || tool_error "vvp could not run $bench" "$log"
  count_failures "icarus $bench" "$log"
done

# sequencer waking the real-number model
log=$out/icarus_seq_model_tb.log
iverilog -g2012 -I "$benches" -o "$out/seq_model_tb.vvp" "$rtl" "$model" "$benches/seq_model_tb.sv" > "$log" 2>&1 \
  || tool_error "iverilog could not build seq_model_tb" "$log"
vvp -n "$out/seq_model_tb.vvp" >> "$log" 2>&1 || tool_error "vvp could not run seq_model_tb" "$log"
count_failures "icarus seq_model_tb" "$log"

# ----------------------------------------------------------------------------
# Verilator: self-checking bench, model bench, then random flop values at
# each seed
# ----------------------------------------------------------------------------
verilate() {
  local bench=$1 log=$2
  shift 2
  verilator --binary --timing -j 2 -Wno-fatal -Wno-ZERODLY \
    --x-assign unique --x-initial unique \
    -I"$benches" --top-module "$bench" -Mdir "$out/obj_$bench" -o "$bench" \
    "$rtl" "$@" "$benches/$bench.sv" > "$log" 2>&1 \
    || tool_error "verilator could not build $bench" "$log"
}

log=$out/verilator_seq_tb.log
verilate seq_tb "$log"
"$out/obj_seq_tb/seq_tb" >> "$log" 2>&1 || tool_error "seq_tb did not run" "$log"
count_failures "verilator seq_tb" "$log"

log=$out/verilator_seq_model_tb.log
verilate seq_model_tb "$log" "$model"
"$out/obj_seq_model_tb/seq_model_tb" >> "$log" 2>&1 || tool_error "seq_model_tb did not run" "$log"
count_failures "verilator seq_model_tb" "$log"

verilate seq_random_tb "$out/verilator_seq_random_tb_build.log"
for seed in $seeds; do
  log=$out/verilator_seq_random_tb_seed$seed.log
  "$out/obj_seq_random_tb/seq_random_tb" +verilator+rand+reset+2 +verilator+seed+$seed \
    > "$log" 2>&1 || tool_error "seq_random_tb did not run" "$log"
  count_failures "verilator random seed $seed" "$log"
done

echo "failures = $total"
