#!/usr/bin/env bash
# Join the batches of one corner's rotator spacing run (make rot-spacing) and compare the two methods
#
# Arguments: nskmeas, the corner, then each batch's folder (its command.log and seed tables, as mk/phases.mk
# copies them). Prints the first batch's no-mismatch and sensitivity figures; for each code the spacing
# statistics over every batch's seeds in full transient (rot_full_spacing_*) and from the sensitivities
# (rot_sens_spacing_*, the method CI judges rot_spacing by) on the same seeds; the largest and the rms
# difference between the two on one spacing (rot_method_difference_ps, rot_method_difference_rms_ps); and
# code 0's first cycle against its second in full transient (rot_first_cycle_difference_ps). With --record
# FILE it also writes every seed's full-transient spacings as rows 'corner,code,seed,period_ps,spacing0_ps..'.
set -euo pipefail
meas=$1
corner=$2
shift 2
record=
if [ "${1:-}" = --record ]; then record=$2; shift 2; fi
[ $# -ge 1 ] || { echo "rot-spacing-join: no batch folders" >&2; exit 1; }
[ -x "$meas" ] || { echo "rot-spacing-join: $meas is missing" >&2; exit 1; }
codes='0 16 8 40 72 104 136'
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
# every spacing of one table against the same seed's in another: count, largest and rms difference
compare() {  # table, table
  awk -F, 'FNR == 1 { next } NR == FNR { for (k = 3; k <= NF; k++) a[$1, k] = $k; seeds[$1] = 1; next }
    { if (!($1 in seeds)) { print "seed " $1 " is in one table only" > "/dev/stderr"; exit 1 }
      for (k = 3; k <= NF; k++) { d = $k - a[$1, k]; if (d < 0) d = -d; if (d > worst) worst = d; sum += d * d; n++ } }
    END { if (n == 0) exit 1; printf "%d %.6f %.6f\n", n, worst, sqrt(sum / n) }' "$1" "$2"
}
batches="$*"
first_batch=$1
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
echo "# rot-spacing: $corner, batches $batches, joined $(date -u +%Y-%m-%d)"
grep -E '^(band|vctrl_v|freq_ghz|rot_mismatch_finfets|rot_nominal_spacing_error_ps|rot_lag_ps|rot_sens_[a-z_0-9]+|rot_edge_sigma_code[0-9]+_ps) = ' \
  "$first_batch/command.log" || { echo "rot-spacing-join: no no-mismatch figures in $first_batch/command.log" >&2; exit 1; }
join_tables seeds_n "$out/n.csv"
echo "seeds = $(($(wc -l < "$out/n.csv") - 1))"
[ -z "$record" ] || [ -f "$record" ] || { echo "rot-spacing-join: $record is missing" >&2; exit 1; }
worst_full=
worst_sens=
worst_difference=0
square=0
count=0
for code in $codes; do
  join_tables "full${code}_pr" "$out/full$code.csv"
  join_tables "rot${code}_pr" "$out/sens$code.csv"
  for method in full sens; do
    "$meas" spacing-stats --table "$out/$method$code.csv" > "$out/$method$code.txt" ||
      { echo "rot-spacing-join: spacing-stats failed at code $code ($method)" >&2; exit 1; }
    echo "rot_${method}_spacing_error_code${code}_ps = $(value spacing_error_ps "$out/$method$code.txt")"
    echo "rot_${method}_sigma_rms_code${code}_ps = $(value sigma_rms_ps "$out/$method$code.txt")"
  done
  worst_full=$(printf '%s\n%s\n' "$worst_full" "$(value spacing_error_ps "$out/full$code.txt")" | grep -v '^$' | sort -g | tail -n 1)
  worst_sens=$(printf '%s\n%s\n' "$worst_sens" "$(value spacing_error_ps "$out/sens$code.txt")" | grep -v '^$' | sort -g | tail -n 1)
  read -r n worst rms < <(compare "$out/full$code.csv" "$out/sens$code.csv") ||
    { echo "rot-spacing-join: the methods' tables at code $code hold other seeds" >&2; exit 1; }
  echo "rot_method_difference_code${code}_ps = $worst"
  worst_difference=$(awk -v a="$worst_difference" -v b="$worst" 'BEGIN { print (b > a ? b : a) }')
  square=$(awk -v s="$square" -v n="$n" -v r="$rms" 'BEGIN { printf "%.9f", s + n * r * r }')
  count=$((count + n))
  if [ -n "$record" ]; then
    awk -F, -v corner="$corner" -v code="$code" 'FNR > 1 { print corner "," code "," $0 }' "$out/full$code.csv" >> "$record"
  fi
done
echo "rot_full_spacing_error_ps = $worst_full"
echo "rot_sens_spacing_error_ps = $worst_sens"
echo "rot_method_difference_ps = $worst_difference"
echo "rot_method_difference_rms_ps = $(awk -v s="$square" -v n="$count" 'BEGIN { printf "%.6f", sqrt(s / n) }')"
join_tables full0c1_pr "$out/first.csv"
read -r n worst rms < <(compare "$out/full0.csv" "$out/first.csv") ||
  { echo "rot-spacing-join: code 0's cycles hold other seeds" >&2; exit 1; }
echo "rot_first_cycle_difference_ps = $worst"
echo "rot_first_cycle_difference_rms_ps = $rms"
"$meas" spacing-stats --table "$out/first.csv" > "$out/first.txt" || { echo "rot-spacing-join: spacing-stats failed on the first cycle" >&2; exit 1; }
echo "rot_full_spacing_error_code0_cycle1_ps = $(value spacing_error_ps "$out/first.txt")"
