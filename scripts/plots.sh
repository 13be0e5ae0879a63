#!/usr/bin/env bash
# Datasheet plots from the recorded data
# usage: bash scripts/plots.sh DATA_DIR OUT_DIR NSKMODEL SCRATCH_DIR; DATA_DIR is what make plots-record wrote
set -euo pipefail
usage="usage: plots.sh DATA_DIR OUT_DIR NSKMODEL SCRATCH_DIR"
data=${1:?$usage}
out=${2:?$usage}
model=${3:?$usage}
scratch=${4:?$usage}

say() { printf 'plots: %s\n' "$*"; }
fail() { printf 'plots: %s\n' "$*" >&2; exit 1; }
[ -x "$model" ] || fail "$model is missing; run make model first"
[ -s "$data/SOURCE" ] || fail "no $data/SOURCE; run make plots-record first"
run=$(sed -n 's/^run = //p' "$data/SOURCE")
[ -n "$run" ] || fail "$data/SOURCE names no run"

# Install gnuplot where it is missing
source "$(dirname "$0")/need-gnuplot.sh"
mkdir -p "$out" "$scratch"

# Pick the corner with the highest jitter in the recorded run
worst=$(awk -F, '$1 == "jitter" { if (!found || $3 + 0 > best) { best = $3 + 0; corner = $2; found = 1 } }
  END { if (found) print corner }' "$data/values.csv")
case "$worst" in tt | ss | ff) ;; *) fail "no jitter row in $data/values.csv" ;; esac
say "worst jitter corner of the run: $worst"

# Run the model: the cold start at tt and the output phase noise by source at tt and the worst corner
"$model" cold --tables "$data/tables_tt" --ref-mhz 250 --run-us 8 --trace "$scratch/cold_tt.csv" \
  > "$scratch/cold_tt.out" 2> "$scratch/cold_tt.log" || { cat "$scratch/cold_tt.log" >&2; fail "nskmodel cold failed"; }
loop_header=freq_hz,osc_thermal_rad2_per_hz,osc_flicker_rad2_per_hz,pump_rad2_per_hz,bias_rad2_per_hz,filter_rad2_per_hz,detector_rad2_per_hz,divider_rad2_per_hz,total_rad2_per_hz,total_dbc_per_hz
for corner in tt "$worst"; do
  "$model" noise --tables "$data/tables_$corner" --csv "$scratch/noise_$corner.csv" \
    > "$scratch/noise_$corner.out" 2> "$scratch/noise_$corner.log" ||
    { cat "$scratch/noise_$corner.log" >&2; fail "nskmodel noise failed at $corner"; }
  [ "$(sed -n 2p "$scratch/noise_$corner.csv")" = "$loop_header" ] || fail "noise_$corner.csv's header is not $loop_header"
done
step_cycle=$(awk -F, '$4 == "step" { print $1; exit }' "$data/loop_tt_edges.csv")
[ -n "$step_cycle" ] || fail "no step edge in $data/loop_tt_edges.csv"
cold_lock=$(awk '$1 == "cold_lock_us" { print $3 }' "$scratch/cold_tt.out")
[ -n "$cold_lock" ] || fail "nskmodel cold printed no cold_lock_us"
cold_flag=$(awk '$1 == "cold_lock_flag_us" { print $3 }' "$scratch/cold_tt.out")
[ -n "$cold_flag" ] || fail "nskmodel cold printed no cold_lock_flag_us"

# Tuning curves of the 16 bands at tt and at the range's extremes
gnuplot <<EOF2
set terminal pngcairo size 960,360 font ",9"
set output "$out/tuning_curves.png"
set datafile separator ","
set multiplot layout 1,3 title "Ring frequency of the 16 bands over the control window (schematic; $run)"
set xlabel "vctrl (V)"
set ylabel "frequency (GHz)"
set grid
set yrange [1.5:11]
set key off
set style rect fc rgb "#d0e8ff" fs solid 0.5 noborder
set obj 1 rect from graph 0, first 3.4 to graph 1, first 4.6 behind
set title "tt, 0.70 V, 25 °C (model bench)"
plot for [b=0:15] "$data/tables_tt/osc.csv" skip 2 using (\$1 == b ? \$2 : NaN):3 with linespoints pt 7 ps 0.4 lc b
set title "ss, 0.665 V, 125 °C (osc bench)"
plot for [b=0:15] "$data/osc_ss_125.csv" skip 2 using (\$1 == b ? \$2 : NaN):3 with linespoints pt 7 ps 0.4 lc b
set title "ff, 0.735 V, −40 °C (osc bench)"
plot for [b=0:15] "$data/osc_ff_-40.csv" skip 2 using (\$1 == b ? \$2 : NaN):3 with linespoints pt 7 ps 0.4 lc b
unset multiplot
EOF2

# Doubled wire loads against the specification's at the range's extremes
gnuplot <<EOF2
set terminal pngcairo size 800,360 font ",9"
set output "$out/wire_loads.png"
set datafile separator ","
set multiplot layout 1,2 title "Every wire load doubled (0.3 fF, dashed) against 0.15 fF (solid), osc bench ($run)"
set xlabel "vctrl (V)"
set ylabel "frequency (GHz)"
set grid
set key off
set title "ss, 0.665 V, 125 °C"
plot for [b=0:15] "$data/osc_ss_125.csv" skip 2 using (\$1 == b ? \$2 : NaN):3 with lines lc b lw 1.5, \
     for [b=0:15] "$data/osc_ss_125_wire2x.csv" skip 2 using (\$1 == b ? \$2 : NaN):3 with lines lc b dt 2 lw 1.5
set title "ff, 0.735 V, −40 °C"
plot for [b=0:15] "$data/osc_ff_-40.csv" skip 2 using (\$1 == b ? \$2 : NaN):3 with lines lc b lw 1.5, \
     for [b=0:15] "$data/osc_ff_-40_wire2x.csv" skip 2 using (\$1 == b ? \$2 : NaN):3 with lines lc b dt 2 lw 1.5
unset multiplot
EOF2

# Lock transient at tt: the whole transistor loop against the model, and the model's cold start
gnuplot <<EOF2
set terminal pngcairo size 960,380 font ",9"
set output "$out/lock_transient.png"
set datafile separator ","
set multiplot layout 1,2 title "Lock at tt, 250 MHz ($run)"
set grid
set title "from a preset band and 500 ps, then a 100 ps step"
set xrange [0:120]
set xlabel "reference cycle"
set ylabel "phase error at the detector (ps)"
set key top right
plot "$data/loop_tt_edges.csv" skip 1 using 1:3 with points pt 7 ps 0.6 lc rgb "black" title "whole transistor loop", \
     "$data/loop_tt_model_start.csv" skip 2 using (\$1 >= 0 ? \$1 : NaN):2 with lines lw 1.5 lc rgb "#1f77b4" title "model, start", \
     "$data/loop_tt_model_step.csv" skip 2 using (\$1 >= 0 ? \$1 + $step_cycle : NaN):2 with lines lw 1.5 lc rgb "#d62728" title "model, step"
set title "model's cold start through the register port\\nphase within 25 ps at $cold_lock µs, lock flag at $cold_flag µs"
set xrange [*:*]
set yrange [0:0.45]
set xlabel "time after reset release (µs)"
set ylabel "vctrl (V)"
set y2label "band"
set y2range [-0.5:15.5]
set y2tics 0,2,15
set ytics nomirror
set key top left
plot "$scratch/cold_tt.csv" skip 2 using 1:2 with lines lw 1.5 lc rgb "#1f77b4" title "vctrl", \
     "$scratch/cold_tt.csv" skip 2 using 1:4 axes x1y2 with steps lw 1.5 lc rgb "#2ca02c" title "band", \
     "$scratch/cold_tt.csv" skip 2 using 1:(\$6 == 1 ? 0.02 : NaN) with lines lw 4 lc rgb "black" title "lock"
unset multiplot
EOF2

# Ring ISF and free-running phase noise
bash "$(dirname "$0")/noise-plot.sh" "$data" "$out"

# Locked output's phase noise by source at tt and at the worst corner
gnuplot <<EOF2
set terminal pngcairo size 960,380 font ",9"
set output "$out/loop_phase_noise.png"
set datafile separator ","
set multiplot layout 1,2 title "Locked output phase noise by source (model estimate from the noise tables; $run)"
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set xrange [1e4:1.25e8]
set format x "10^{%L}"
set grid
set key bottom left
do for [corner in "tt $worst"] {
  file = "$scratch/noise_".corner.".csv"
  set title corner.", lock point at 250 MHz"
  plot file skip 2 using 1:(10*log10(\$9/2)) with lines lw 2 lc rgb "black" title "total", \
       file skip 2 using 1:(10*log10((\$2+\$3)/2)) with lines lw 2 title "oscillator", \
       file skip 2 using 1:(10*log10(\$4/2)) with lines lw 2 title "pump", \
       file skip 2 using 1:(10*log10(\$6/2)) with lines lw 2 title "filter R1", \
       file skip 2 using 1:(10*log10(\$7/2)) with lines lw 2 title "detector", \
       file skip 2 using 1:(10*log10(\$8/2)) with lines lw 2 title "divider", \
       file skip 2 using 1:(10*log10(\$5/2)) with lines lw 2 title "bias"
}
unset multiplot
EOF2

say "wrote tuning_curves.png, wire_loads.png, lock_transient.png, loop_phase_noise.png, ring_isf.png and osc_phase_noise.png in $out"
