#!/usr/bin/env bash
# make offset-loop: three seeds of the offset bench in the spur bench's closed loop, side by side
#
# The seeds are the bench's worst, median and best (nskmeas offset-stats). Each runs the bench
# offset_loop (benches/spur.sh) with the seed's alter lines on the settling run and the loop, 36 reference
# cycles to settle and 12 to average: the loop starts at 3 ns, so the static phase error is the mean over
# the reference edges from 149 to 197 ns. Two loops run at a time.
# Arguments: corner, the offset bench's all-groups folder (seeds.csv, seedN.alter), output folder
set -euo pipefail

corner=$1
bench=$2
out=$3
meas=build/meas/nskmeas
mkdir -p "$out"
pick() {  # name, file
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
    { echo "offset-loop: no $1 in $2" >&2; exit 1; }
}

"$meas" offset-stats --table "$bench/seeds.csv" > "$out/stats.out"
worst=$(pick worst_seed "$out/stats.out")
median=$(pick median_seed "$out/stats.out")
best=$(pick best_seed "$out/stats.out")

loop() {  # seed
  local seed=$1
  SPUR_ALTER=$PWD/$bench/seed$seed.alter SPUR_SETTLE_CYCLES=36 SPUR_RIPPLE_CYCLES=12 \
    signoff sim signoff/namskewring.toml offset_loop --corner "$corner" -j 1 --out "$out/seed$seed" \
    > "$out/seed$seed.log" 2>&1 || true
}
loop "$worst" &
loop "$median" &
wait
loop "$best"

echo "# offset-loop at $corner, $(date -u +%Y-%m-%d): bench static phase error against the loop's, 149 to 197 ns"
printf '%-7s %5s %10s %10s %10s\n' seed role bench_ps loop_ps diff_ps
status=0
for role in worst median best; do
  seed=${!role}
  error=$(awk -F, -v s="$seed" '$1 == s { print $2 }' "$bench/seeds.csv")
  log=$(find "$out/seed$seed" -name command.log | head -n 1)
  if [ -n "$log" ] && grep -q '^window_phase_error_ps = ' "$log"; then
    loop_ps=$(pick window_phase_error_ps "$log")
    printf '%-7s %5s %10.2f %10.2f %10.2f\n' "$seed" "$role" "$error" "$loop_ps" "$(awk -v a="$loop_ps" -v b="$error" 'BEGIN { print a - b }')"
  else
    printf '%-7s %5s %10.2f %10s\n' "$seed" "$role" "$error" "failed"
    echo "offset-loop: the loop of seed $seed gave no figure; see $out/seed$seed.log" >&2
    status=1
  fi
done
exit "$status"
