#!/usr/bin/env bash
# Sign-off run with bench times
set -euo pipefail
config=$1
name=$(basename "$config" .toml)

# Print the open items first
echo "== open items (signoff/pending)"
cat signoff/pending
echo

# Run the whole sign-off
echo "== signoff run $config"
started=$(date +%s)
set +e
signoff run "$config" 2>&1 | tee build/signoff-run.log
status=${PIPESTATUS[0]}
set -e
echo "== signoff run took $(( ($(date +%s) - started) / 60 )) min"

# Log each bench's wall time, from its run folder's creation to its last log
echo "== bench wall times"
find "build/signoff/$name/spec" -mindepth 2 -maxdepth 2 -type d 2>/dev/null | sort | while read -r run; do
  logs=("$run"/*.log)
  [ -e "${logs[0]}" ] || continue
  first=$(stat -c %W "$run" 2>/dev/null || echo 0)
  [ "$first" -gt 0 ] || first=$(stat -c %Y "$run")
  last=$(stat -c %Y "${logs[@]}" | sort -n | tail -n 1)
  printf '%-40s %6.1f min\n' "${run#build/signoff/$name/spec/}" "$(awk -v s=$((last - first)) 'BEGIN { print s / 60 }')"
done

# Repeat signoff's verdict as the last line, and keep its exit status
tail -n 1 build/signoff-run.log
exit "$status"
