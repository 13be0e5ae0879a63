#!/usr/bin/env bash
# Loop model bench, and in loop mode the transistor loop runs
set -euo pipefail

mode=${1:-}
case "$mode" in
  model | loop) ;;
  *) echo "usage: bash benches/pll.sh model|loop" >&2; exit 2 ;;
esac
pll_root=$PWD
pll_started=$(date +%s)
pll_model=$pll_root/build/model/nskmodel

# Characterise the blocks at this corner
source "$pll_root/benches/characterise.sh"

# Measure the oscillator's phase noise at the lock point, and the pump, bias, filter, detector and divider
# noise in lock, for the model's jitter (not the loop runs')
if [ "$mode" = model ]; then
  source "$pll_root/benches/noise_ring.sh"
  source "$pll_root/benches/noise_loop.sh"
fi

# Run the model's cold starts and lock points. The loop bench has no row of the model's and takes its
# band and lock voltage from the characterisation, so it runs no cold starts at the other references
if [ "$mode" = model ]; then
  echo "# pll: model bench on the tables of $SIGNOFF_CORNER" >&2
  cd "$SIGNOFF_DIR"
  if ! "$pll_model" bench --tables tables --jitter yes > model_bench.out 2> model_bench.log; then
    cat model_bench.log >&2
    cat model_bench.out
    echo "pll: nskmodel bench failed; see $SIGNOFF_DIR/model_bench.log" >&2
    exit 1
  fi
  cat model_bench.log >&2
  cat model_bench.out
fi

# Run the transistor loop
if [ "$mode" = loop ]; then
  cd "$pll_root"
  echo "# pll: loop runs" >&2
  bash benches/loop_runs.sh
fi

echo "bench_minutes = $(awk -v s="$(( $(date +%s) - pll_started ))" 'BEGIN { printf "%.1f", s / 60 }')"
