#!/usr/bin/env bash
# Sign-off run with bench times
set -euo pipefail
config=$1
name=$(basename "$config" .toml)

# Print the open items first
echo "== open items (signoff/pending)"
cat signoff/pending
echo

# Run the whole sign-off on at most six of the machine's cores: the tt loop bench (about 45 min) sets the
# run's length whatever the width, and with every core busy each run took about 1.3 times as long as beside
# two to four others (the model bench in the clean-clone CI run of 1cb2a24, 2026-12-23), which costs
# core-minutes and gains no time
jobs=$(nproc)
[ "$jobs" -le 6 ] || jobs=6
echo "== signoff run $config on $jobs of $(nproc) cores"
started=$(date +%s)
set +e
signoff run -j "$jobs" "$config" 2>&1 | tee build/signoff-run.log
status=${PIPESTATUS[0]}
set -e
elapsed=$(( $(date +%s) - started ))
echo "== signoff run took $(awk -v s="$elapsed" 'BEGIN { printf "%.1f", s / 60 }') min on $(nproc) cores"

# Log each run's wall time, from its run folder's creation to its last file, and the sum
echo "== bench wall times (each run is one simulator at a time)"
total=0
while read -r run; do
  first=$(stat -c %W "$run" 2>/dev/null || echo 0)
  [ "$first" -gt 0 ] || first=$(find "$run" -maxdepth 1 -type f -printf '%T@\n' | sort -n | head -n 1 | cut -d. -f1)
  last=$(find "$run" -maxdepth 1 -type f -printf '%T@\n' | sort -n | tail -n 1 | cut -d. -f1)
  seconds=$((last - first))
  total=$((total + seconds))
  printf '%-60s %6.1f min\n' "${run#build/signoff/$name/}" "$(awk -v s="$seconds" 'BEGIN { print s / 60 }')"
done < <(find "build/signoff/$name" -name command.log -printf '%h\n' 2>/dev/null | sort)
printf '%-60s %6.1f core-min\n' "sum" "$(awk -v s="$total" 'BEGIN { print s / 60 }')"

# Repeat signoff's verdict as the last line, and keep its exit status
tail -n 1 build/signoff-run.log
exit "$status"
