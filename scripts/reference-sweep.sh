#!/usr/bin/env bash
# One corner of the reference sweep (make reference-sweep, mk/sweep.mk): the tables, then nskmodel sweep
#
# Usage: reference-sweep.sh CORNER DIR [TABLES]
# Without TABLES the model bench makes the corner's tables in DIR/run; with it, that finished folder is used.
# Writes DIR/corner.info (lines "# key: value"), DIR/sweep.csv and the logs. Exits 0 once the sweep ran to its
# end, whatever it found; non-zero when the tables or the sweep could not be had.
set -uo pipefail

corner=$1 dir=$2 tables=${3:-}
mkdir -p "$dir"
info=$dir/corner.info.part
fail() { echo "# failure: $*" >> "$info"; echo "reference-sweep $corner: $*" >&2; mv "$info" "$dir/corner.info"; exit 1; }
minutes() { awk -v s=$(( $(date +%s) - $1 )) 'BEGIN { printf "%.2f", s / 60 }'; }

echo "# corner: $corner" > "$info"
if [ -n "$tables" ]; then
  echo "# tables: reused, not made by this run" >> "$info"
  [ -d "$tables" ] || fail "the reused table folder is not there"
else
  command="signoff sim signoff/namskewring.toml model --corner $corner -j 1 --out $dir/run"
  echo "# tables: made by \`$command\`" >> "$info"
  started=$(date +%s)
  $command > "$dir/model.log" 2>&1
  status=$?
  echo "# model bench exit status: $status" >> "$info"
  echo "# model bench wall minutes: $(minutes "$started")" >> "$info"
  # The rows the sign-off tool judged, kept with the record
  grep '^row ' "$dir/model.log" | sed 's/^/# model bench /' >> "$info" || true
  found=$(find "$dir/run" -type f -name osc.csv -path '*/tables/*' -printf '%h\n')
  [ "$(printf '%s\n' "$found" | grep -c .)" = 1 ] || fail "the model bench left no single table folder; see $dir/model.log"
  tables=$found
fi
for table in osc pump blocks; do
  [ -f "$tables/$table.csv" ] || fail "no $table.csv in the tables"
done

# The sweep: 151 cold starts, each with its linear loop
started=$(date +%s)
build/model/nskmodel sweep --tables "$tables" --csv "$dir/sweep.csv" > "$dir/sweep.out" 2> "$dir/sweep.log"
status=$?
echo "# sweep exit status: $status" >> "$info"
echo "# sweep wall minutes: $(minutes "$started")" >> "$info"
tail -n 1 "$dir/sweep.csv" 2>/dev/null | grep -q '^# end: ' || fail "the sweep did not run to its end; see $dir/sweep.log"
mv "$info" "$dir/corner.info"
