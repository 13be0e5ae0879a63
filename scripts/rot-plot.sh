#!/usr/bin/env bash
# The phase rotator's plot: each output position and step against code at tt, ss and ff
# usage: bash scripts/rot-plot.sh record RUN_DIR DATA_DIR "RUN NAME"   copy rot_positions.csv of each corner
#          from a run of the rot bench (RUN_DIR is its spec folder, holding rot/tt, rot/ss and rot/ff)
#        bash scripts/rot-plot.sh draw DATA_DIR OUT_DIR                 draw OUT_DIR/rot_steps.png
set -euo pipefail
usage='usage: rot-plot.sh record RUN_DIR DATA_DIR "RUN NAME" | draw DATA_DIR OUT_DIR'
fail() { printf 'rot-plot: %s\n' "$*" >&2; exit 1; }
header=code,position_ps

case "${1:-}" in
  record)
    run=${2:?$usage} data=${3:?$usage} name=${4:?$usage}
    for corner in tt ss ff; do
      [ "$(head -n 1 "$run/rot/$corner/rot_positions.csv" 2>/dev/null)" = "$header" ] ||
        fail "$run/rot/$corner/rot_positions.csv is missing or has no header $header"
    done
    mkdir -p "$data"
    for corner in tt ss ff; do
      { echo "# rot bench at $corner, copied from its rot_positions.csv (written by nskmeas rotator): $name"
        cat "$run/rot/$corner/rot_positions.csv"; } > "$data/rot_positions_$corner.csv"
    done
    echo "rot-plot: recorded the rot bench's positions of $name in $data"
    ;;
  draw)
    data=${2:?$usage} out=${3:?$usage}
    for corner in tt ss ff; do
      [ "$(sed -n 2p "$data/rot_positions_$corner.csv" 2>/dev/null)" = "$header" ] ||
        fail "no $data/rot_positions_$corner.csv; run make rot-record first"
    done
    name=$(sed -n '1s/^# rot bench at tt, copied from its rot_positions.csv (written by nskmeas rotator): //p' \
      "$data/rot_positions_tt.csv")
    [ -n "$name" ] || fail "rot_positions_tt.csv names no run"
    # each corner's deviation from the line through code 0 and its step from the code before
    scratch=$(mktemp -d)
    trap 'rm -rf "$scratch"' EXIT
    for corner in tt ss ff; do
      awk -F, 'NR <= 2 { next }
        { if (!seen) { p0 = $2; seen = 1; print $1 "," 0 ",nan"; last = $2; next }
          printf "%d,%.4f,%.4f\n", $1, $2 - p0 - 1.5625 * $1, $2 - last; last = $2 }' \
        "$data/rot_positions_$corner.csv" > "$scratch/$corner.csv"
      [ "$(wc -l < "$scratch/$corner.csv")" -ge 2 ] || fail "rot_positions_$corner.csv holds under two codes"
    done
    source "$(dirname "$0")/need-gnuplot.sh"
    mkdir -p "$out"
    gnuplot <<EOF2
set terminal pngcairo size 960,380 font ",9"
set output "$out/rot_steps.png"
set datafile separator ","
set datafile missing "nan"
set multiplot layout 1,2 title "Phase rotator through codes 0..32, no mismatch ($name)"
set xlabel "code"
set grid
set key top left
set ylabel "deviation from the line (ps)"
set title "rotated output less 1.5625 ps a code, from code 0"
set yrange [-0.5:2.5]
plot for [c in "tt ss ff"] "$scratch/".c.".csv" using 1:2 with linespoints title c
set ylabel "step (ps)"
set title "step from the code before (limits 1.5625 ± 0.78 ps dashed)"
set yrange [0:3]
plot for [c in "tt ss ff"] "$scratch/".c.".csv" using 1:3 with linespoints title c, \
     0.7825 with lines dt 2 lc rgb "gray" notitle, 2.3425 with lines dt 2 lc rgb "gray" notitle
unset multiplot
EOF2
    echo "rot-plot: wrote $out/rot_steps.png"
    ;;
  *) fail "$usage" ;;
esac
