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
# rows' length whatever the width. Six were chosen because with every core busy each run took about 1.3 times
# as long as beside two to four others (the model bench in the clean-clone CI run of 1cb2a24, 2026-12-23); the
# clean-clone CI run of 86c478f at six (2026-12-24) did not bear that out: its rows' runs added up to about
# what eight gave before, and it took 57.9 min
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

# Log each run's wall time and the sum. A run counts from its command's start, the first file that its
# command wrote (signoff writes cells.spice, header.spice and command.log.cmd into every run's folder when it
# queues the run, and a planted fault's corners wait there for each other), to its last file; the time
# queued before the start is summed apart
echo "== bench wall times (each run is one simulator at a time, from its command's start)"
total=0
queued=0
while read -r run; do
  created=$(stat -c %W "$run" 2>/dev/null || echo 0)
  first=$(find "$run" -maxdepth 1 -type f ! -name cells.spice ! -name header.spice ! -name command.log.cmd \
    -exec stat -c %W {} + 2>/dev/null | sort -n | head -n 1)
  last=$(find "$run" -maxdepth 1 -type f -printf '%T@\n' | sort -n | tail -n 1 | cut -d. -f1)
  [ "${first:-0}" -gt 0 ] || first=$created
  [ "$first" -gt 0 ] || first=$(find "$run" -maxdepth 1 -type f -printf '%T@\n' | sort -n | head -n 1 | cut -d. -f1)
  seconds=$((last - first))
  total=$((total + seconds))
  [ "$created" -gt 0 ] && [ "$first" -gt "$created" ] && queued=$((queued + first - created))
  printf '%-60s %6.1f min\n' "${run#build/signoff/$name/}" "$(awk -v s="$seconds" 'BEGIN { print s / 60 }')"
done < <(find "build/signoff/$name" -name command.log -printf '%h\n' 2>/dev/null | sort)
printf '%-60s %6.1f min\n' "queued before the start, not in the sum" "$(awk -v s="$queued" 'BEGIN { print s / 60 }')"
printf '%-60s %6.1f core-min\n' "sum" "$(awk -v s="$total" 'BEGIN { print s / 60 }')"

# Repeat signoff's verdict as the last line, and keep its exit status
tail -n 1 build/signoff-run.log
exit "$status"
