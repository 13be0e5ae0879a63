#!/usr/bin/env bash
# Join the batches of one corner's rotator spacing run (make rot-spacing) and judge their seeds together
#
# Arguments: nskmeas, then each batch's folder (its command.log and seed tables, as mk/phases.mk copies
# them). Prints the first batch's no-mismatch figures, then for the specification's session and for each
# code the spacing statistics over every batch's seeds, as benches/phases.sh prints them for one run, and
# rot_spacing_error_ps, the worst over the codes.
set -euo pipefail
meas=$1
shift
[ $# -ge 1 ] || { echo "rot-spacing-join: no batch folders" >&2; exit 1; }
[ -x "$meas" ] || { echo "rot-spacing-join: $meas is missing" >&2; exit 1; }
value() {  # name, file
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
    { echo "rot-spacing-join: no $1 in $2" >&2; exit 1; }
}
join_tables() {  # table name, output: the first batch's header and every batch's rows
  local header
  header=$(head -n 1 "$first_batch/$1.csv") || { echo "rot-spacing-join: $first_batch/$1.csv is missing" >&2; exit 1; }
  echo "$header" > "$2"
  for batch in $batches; do
    [ -s "$batch/$1.csv" ] || { echo "rot-spacing-join: $batch/$1.csv is missing" >&2; exit 1; }
    [ "$(head -n 1 "$batch/$1.csv")" = "$header" ] || { echo "rot-spacing-join: $batch/$1.csv has another header" >&2; exit 1; }
    tail -n +2 "$batch/$1.csv" >> "$2"
  done
}
batches="$*"
first_batch=$1
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
echo "# rot-spacing: batches $batches, joined $(date -u +%Y-%m-%d)"
grep -E '^(band|vctrl_v|freq_ghz|nominal_spacing_error_ps|rot_mismatch_finfets|rot_nominal_spacing_error_code[0-9]+_ps|rot_lag_code[0-9]+_ps) = ' \
  "$first_batch/command.log" || { echo "rot-spacing-join: no no-mismatch figures in $first_batch/command.log" >&2; exit 1; }
join_tables seeds_ph "$out/ph.csv"
join_tables seeds_n "$out/n.csv"
echo "seeds = $(($(wc -l < "$out/ph.csv") - 1))"
"$meas" spacing-stats --table "$out/ph.csv" --nodes "$out/n.csv" > "$out/spec.txt" || { echo "rot-spacing-join: spacing-stats failed" >&2; exit 1; }
echo "spacing_error_ps = $(value spacing_error_ps "$out/spec.txt")"
worst=
for code in 0 8 16 24; do
  join_tables "rot${code}_seeds_pr" "$out/pr$code.csv"
  join_tables "rot${code}_seeds_ph" "$out/rph$code.csv"
  "$meas" spacing-stats --table "$out/pr$code.csv" --nodes "$out/rph$code.csv" > "$out/rot$code.txt" ||
    { echo "rot-spacing-join: spacing-stats failed at code $code" >&2; exit 1; }
  error=$(value spacing_error_ps "$out/rot$code.txt")
  echo "rot_seeds_code${code} = $(($(wc -l < "$out/pr$code.csv") - 1))"
  echo "rot_spacing_error_code${code}_ps = $error"
  echo "rot_sigma_rms_code${code}_ps = $(value sigma_rms_ps "$out/rot$code.txt")"
  echo "rot_added_sigma_rms_code${code}_ps = $(value buffer_sigma_rms_ps "$out/rot$code.txt")"
  worst=$(printf '%s\n%s\n' "$worst" "$error" | grep -v '^$' | sort -g | tail -n 1)
done
echo "rot_spacing_error_ps = $worst"
