#!/usr/bin/env bash
# The phase rotator's plot: every output's deviation from its line and every moving update's step through the
# rot bench's walk of codes, at tt, ss and ff
# usage: bash scripts/rot-plot.sh record RUN_DIR DATA_DIR "RUN NAME"   copy rot_positions.csv of each corner
#          from a run of the rot bench (RUN_DIR is its spec folder, holding rot/tt, rot/ss and rot/ff)
#        bash scripts/rot-plot.sh draw DATA_DIR OUT_DIR                 draw OUT_DIR/rot_steps.png
set -euo pipefail
usage='usage: rot-plot.sh record RUN_DIR DATA_DIR "RUN NAME" | draw DATA_DIR OUT_DIR'
fail() { printf 'rot-plot: %s\n' "$*" >&2; exit 1; }
header=update,code,move,out0_ps,out1_ps,out2_ps,out3_ps,out4_ps,out5_ps,out6_ps,out7_ps,out8_ps,out9_ps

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
    # Each corner's walk: the code unwrapped along the walk (from 152, so 160 is code 0), every output's
    # deviation from its own line of 1.5625 ps a code through its mean over the moving updates, and every moving
    # update's step in the walk's direction; up and down moves apart
    scratch=$(mktemp -d)
    trap 'rm -rf "$scratch"' EXIT
    for corner in tt ss ff; do
      awk -F, 'NR <= 2 { next }
        { u = $1; c[u] = (u == 0) ? $2 : c[u - 1] + $3; m[u] = $3; n = u
          for (j = 0; j < 10; j++) p[u, j] = $(4 + j) }
        END {
          for (j = 0; j < 10; j++) { s = 0; k = 0
            for (u = 1; u <= n; u++) if (m[u] != 0) { s += p[u, j] - 1.5625 * c[u]; k++ }
            off[j] = s / k }
          for (u = 1; u <= n; u++) if (m[u] != 0)
            for (j = 0; j < 10; j++)
              printf "%d,%d,%.4f,%.4f\n", c[u] + (c[u] < 100 ? 160 : 0), m[u],
                p[u, j] - 1.5625 * c[u] - off[j], (p[u, j] - p[u - 1, j]) * m[u]
        }' "$data/rot_positions_$corner.csv" > "$scratch/$corner.csv"
      [ "$(wc -l < "$scratch/$corner.csv")" -ge 20 ] || fail "rot_positions_$corner.csv holds under two moving updates"
      awk -F, '$2 > 0' "$scratch/$corner.csv" > "$scratch/${corner}_up.csv"
      awk -F, '$2 < 0' "$scratch/$corner.csv" > "$scratch/${corner}_down.csv"
    done
    source "$(dirname "$0")/need-gnuplot.sh"
    mkdir -p "$out"
    gnuplot <<EOF2
set terminal pngcairo size 960,380 font ",9"
set output "$out/rot_steps.png"
set datafile separator ","
set multiplot layout 1,2 title "Phase rotator through the walk 152..24 and back, all ten outputs, no mismatch ($name)"
set xlabel "code along the walk (160 is code 0)"
set xtics ("152" 152, "0" 160, "16" 176, "24" 184)
set grid
set key top left
set ylabel "deviation from the line (ps)"
set title "each output less 1.5625 ps a code (its own line; limit 3.1 ps)"
set yrange [-2:2]
plot for [c in "tt ss ff"] "$scratch/".c."_up.csv" using 1:3 with points pt 7 ps 0.4 title c." up", \
     for [c in "tt ss ff"] "$scratch/".c."_down.csv" using 1:3 with points pt 6 ps 0.5 title c." down"
set ylabel "step (ps)"
set title "step of each moving update (limits 1.5625 ± 0.78 ps dashed)"
set yrange [0:3]
plot for [c in "tt ss ff"] "$scratch/".c."_up.csv" using 1:4 with points pt 7 ps 0.4 title c." up", \
     for [c in "tt ss ff"] "$scratch/".c."_down.csv" using 1:4 with points pt 6 ps 0.5 title c." down", \
     0.7825 with lines dt 2 lc rgb "gray" notitle, 2.3425 with lines dt 2 lc rgb "gray" notitle
unset multiplot
EOF2
    echo "rot-plot: wrote $out/rot_steps.png"
    ;;
  *) fail "$usage" ;;
esac
