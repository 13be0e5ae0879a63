#!/usr/bin/env bash
# Summary of the range crossing runs
set -euo pipefail

dir=$1 out=$2
read -r -a crossings <<< "$3"
read -r -a benches <<< "$4"
config=signoff/namskewring.toml
limits=signoff/namskewring.limits.toml
root=$PWD

[ -f "$config" ] && [ -f "$limits" ] || { echo "crossings-summary: run from the project's root" >&2; exit 2; }
[ -d "$dir" ] || { echo "crossings-summary: no runs in $dir; run make crossings" >&2; exit 2; }

# Describe each crossing
declare -A titles=(
  [ss_cold]="slow process and cold"
  [ff_hot_low]="fast process and hot at low supply"
  [ss_rc_low]="slow transistors, R and C 15 % low"
  [ff_rc_high]="fast transistors, R and C 15 % high"
)

# Drop machine paths from a line of a log
clean() {
  sed -E -e "s#$root/##g" -e "s#${PDK_ROOT:-/nonexistent}#\$PDK_ROOT#g" \
    -e 's#(^|[[:space:](=])/[^[:space:]]*/([^/[:space:]]+)#\1\2#g'
}

# Read the rows: name, figure, limit, stretch, and whether they sit at a wire load of their own
rows=$(awk '
  function flush() { if (name != "") print name "\t" figure "\t" limit "\t" stretch "\t" wire; name = figure = limit = unit = ""; stretch = wire = 0 }
  function text(line) { sub(/^[^=]*= */, "", line); gsub(/"/, "", line); return line }
  /^\[/ { flush(); inside = ($0 == "[[spec]]"); next }
  !inside { next }
  /^name *=/ { name = text($0) }
  /^figure *=/ { figure = text($0) }
  /^unit *=/ { unit = text($0); if (limit != "") limit = limit " " unit }
  /^min *=/ { limit = (limit == "" ? "" : limit ", ") "≥ " text($0) (unit == "" ? "" : " " unit) }
  /^max *=/ { limit = (limit == "" ? "" : limit ", ") "≤ " text($0) (unit == "" ? "" : " " unit) }
  /^stretch *= *true/ { stretch = 1 }
  /^at *=.*cwire/ { wire = 1 }
  END { flush() }' "$limits" "$config")
[ -n "$rows" ] || { echo "crossings-summary: no rows read from $config" >&2; exit 2; }
wire_rows=$(awk -F'\t' '$5 == 1 { print $1 }' <<< "$rows" | paste -sd' ' -)

# Read a corner's own values from the limits: corner name
corner_values() {
  awk -v want="$1" '
    /^\[/ { inside = ($0 == "[[corner]]"); found = 0; next }
    inside && /^name *=/ { found = ($0 ~ "\"" want "\"") }
    inside && found && /^(process|vdd|temp) *=/ { gsub(/[" ]/, ""); print }
    inside && found && /^params *=/ { line = $0; sub(/^[^{]*\{/, "", line); sub(/\}.*/, "", line)
      n = split(line, part, ","); for (k = 1; k <= n; k++) { gsub(/ /, "", part[k]); print part[k] } }' "$limits"
}

# Describe a run's conditions from its command line: corner, then NAME=VALUE pairs
conditions() {
  local command=$1 corner
  corner=$(sed -E 's/.*--corner ([a-z]+).*/\1/' <<< "$command")
  { corner_values "$corner"; grep -oE -- '--at [a-z]+=[^ ]+' <<< "$command" | cut -d' ' -f2; } |
    awk -F= '{ value[$1] = $2 } END {
      printf "%s\t%s V\t%s °C\t%s\t%s\t%.2f fF\n", value["process"], value["vdd"], value["temp"], value["rscale"],
        value["cscale"], value["cwire"] * 1e15 }'
}

stamp=$(date -u +%Y-%m-%d)
body=$(mktemp)
overview=$(mktemp)
trap 'rm -f "$body" "$overview"' EXIT

for crossing in "${crossings[@]}"; do
  first=$(ls "$dir/$crossing".*.out 2>/dev/null | head -n 1 || true)
  if [ -n "$first" ]; then
    IFS=$'\t' read -r process vdd temp rscale cscale cwire < <(conditions "$(sed -n 's/^# command: //p' "$first")")
  else
    process=? vdd=? temp=? rscale=? cscale=? cwire=?
  fi
  printf '\n## %s: %s\n\n' "$crossing" "${titles[$crossing]:-$crossing}" >> "$body"
  printf 'Process %s, %s, %s, rscale %s, cscale %s, cwire %s.\n' "$process" "$vdd" "$temp" "$rscale" "$cscale" \
    "$cwire" >> "$body"
  line="| $crossing | $process | $vdd | $temp | $rscale, $cscale |"

  for bench in "${benches[@]}"; do
    run=$crossing.$bench
    file=$dir/$run.out
    if [ ! -f "$file" ]; then
      printf '\n### %s\n\nNot run.\n' "$bench" >> "$body"
      line="$line not run |"
      continue
    fi
    command=$(sed -n 's/^# command: //p' "$file")
    day=$(sed -n 's/^# started: \(....-..-..\).*/\1/p' "$file")
    minutes=$(sed -n 's/^# wall minutes: //p' "$file")
    outcome=$(grep -E "^$bench (tt|ss|ff)[ :]" "$file" | head -n 1 || true)
    label=${outcome%%: *}
    result=${outcome#*: }
    logs=$(find "$dir/$run/spec/$bench" -name command.log 2>/dev/null | sort)

    # Judge the run: crashed, or every row's verdict
    if [ -z "$outcome" ]; then
      state="crashed"
      cause="signoff printed no outcome: $(grep -v '^#' "$file" | tail -n 1 | clean | sed 's/|/\\|/g')"
    elif ! grep -qE '^[A-Za-z_][A-Za-z0-9_]*=' <<< "$result"; then
      state="crashed"
      cause=$(clean <<< "$result" | sed 's/|/\\|/g')
    else
      state="completed"
      cause=""
    fi
    verdicts=$(grep -E '^row [A-Za-z0-9_.+-]+, ' "$file" | sed -E 's/^row ([^,]+), ([^:]+): (.*)$/\1\t\2\t\3/' |
      awk -F'\t' -v wire="$wire_rows" 'BEGIN { split(wire, name, " "); for (k in name) skip[name[k]] } !($1 in skip)' || true)
    missed=$(awk -F'\t' '$2 ~ /^missed/' <<< "$verdicts" | cut -f1 | paste -sd' ' -)
    unmeasured=$(awk -F'\t' '$2 == "not measured"' <<< "$verdicts" | cut -f1 | paste -sd' ' -)
    met=$(awk -F'\t' '$2 ~ /^met/' <<< "$verdicts" | wc -l)

    printf '\n### %s\n\n' "$bench" >> "$body"
    printf 'Run: `%s` (%s, %s min wall on one core). ' "$(clean <<< "$command")" "${day:-?}" "${minutes:-?}" >> "$body"
    if [ "$state" = crashed ]; then
      printf 'The run crashed: %s\n' "$cause" >> "$body"
      summary="**crashed**"
    else
      printf 'The run completed.\n' >> "$body"
      summary="completed, $met met"
      [ -n "$missed" ] && summary="$summary, **missed: ${missed// /, }**"
      [ -n "$unmeasured" ] && summary="$summary, not measured: ${unmeasured// /, }"
    fi
    line="$line $summary |"

    # List the figures that rows hold, then every other printed figure
    if [ -n "$logs" ]; then
      # shellcheck disable=SC2086
      ROWS=$rows VERDICTS=$verdicts awk -v bench="$bench" -v crashed="$([ "$state" = crashed ] && echo 1 || echo 0)" '
        function judged(name, value,   m, k, each, part, word) {
          m = split(held[name], each, "\n")
          for (k = 1; k <= m; k++) {
            split(each[k], part, "\t")
            word = crashed ? "none (run crashed)" : (part[1] in verdict ? verdict[part[1]] : "not judged")
            if (word ~ /^missed/) word = "**" word "**"
            rows_text = rows_text sprintf("| %s | %s | %s%s | %s | %s |\n", name, value, part[1], (part[3] == 1 ? " (stretch)" : ""), part[2], word)
          }
        }
        BEGIN {
          n = split(ENVIRON["ROWS"], line, "\n")
          for (k = 1; k <= n; k++) {
            split(line[k], part, "\t")
            if (part[5] == 1) continue
            split(part[2], figure, ".")
            if (figure[1] != bench) continue
            if (!(figure[2] in held)) order[++count] = figure[2]
            held[figure[2]] = held[figure[2]] (held[figure[2]] == "" ? "" : "\n") part[1] "\t" part[3] "\t" part[4]
          }
          n = split(ENVIRON["VERDICTS"], line, "\n")
          for (k = 1; k <= n; k++) { split(line[k], part, "\t"); verdict[part[1]] = part[2] }
        }
        $2 == "=" && NF == 3 && $1 ~ /^[A-Za-z_][A-Za-z0-9_]*$/ && $3 ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ {
          if (($1 SUBSEP $3) in seen) next
          seen[$1, $3]
          if ($1 in held) { value[$1] = value[$1] (value[$1] == "" ? "" : ", ") $3; next }
          other[++others] = $1 " = " $3
        }
        END {
          for (j = 1; j <= count; j++) judged(order[j], order[j] in value ? value[order[j]] : "not printed")
          printf "\n| figure | value | row | limit | verdict |\n|---|---|---|---|---|\n%s", rows_text
          if (others == 0) exit
          printf "\nFigures that no row holds:\n\n| figure | figure | figure |\n|---|---|---|\n"
          for (j = 1; j <= others; j += 3)
            printf "| %s | %s | %s |\n", other[j], (j + 1 <= others ? other[j + 1] : ""), (j + 2 <= others ? other[j + 2] : "")
        }' $logs | clean >> "$body"
    else
      printf '\nThe run left no bench log.\n' >> "$body"
    fi
  done
  echo "$line" >> "$overview"
done

# Write the document
{
  echo "# Range crossings"
  echo
  echo "This file is generated by \`make crossings\` (mk/crossings.mk, which calls scripts/crossings-summary.sh) from"
  echo "the runs it keeps in build/crossings. Do not edit it by hand. It was last written on $stamp."
  echo
  echo "Each block's shortest bench runs once, outside CI, at the crossings of the specification's ranges that"
  echo "the corner table does not hold: the slow process cold, the fast process hot at the low supply, and the"
  echo "ideal passives 15 % against the transistor corner. The osc and ring_start benches cover the ring and the"
  echo "phase buffers, release covers refbuf, pfd and div16, preset covers the pump, bias and filter, and model"
  echo "gives the loop's gain, margin and cold lock on the blocks characterised at that crossing."
  echo
  echo "Each verdict is the sign-off tool's, for the row that holds the figure at the normal corners. A figure"
  echo "that no row holds is printed without one. The rows of the doubled wire load are left out, because every"
  echo "run here has the corner's own wire load. A row marked not measured got no figure from its bench, and"
  echo "signoff/pending gives the reason. A run that crashed is marked so, with the cause the tool gave."
  echo
  echo "## Overview"
  echo
  echo "| crossing | process | vdd | temp | rscale, cscale | $(IFS='|'; echo "${benches[*]}" | sed 's/|/ | /g') |"
  echo "|---|---|---|---|---|$(printf -- '---|%.0s' "${benches[@]}")"
  cat "$overview"
  cat "$body"
} > "$out"
echo "crossings-summary: wrote $out"
