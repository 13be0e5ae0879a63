#!/usr/bin/env bash
# Plots of the ring's impulse sensitivity and free-running phase noise by part
# usage: bash scripts/noise-plot.sh RECORD_DIR OUT_DIR LOOP_CSV; RECORD_DIR holds isf_CORNER.csv and
# noise_osc_CORNER.csv for tt, ss and ff (make noise-record copies them from model runs), LOOP_CSV is the
# output of nskmodel noise on the recorded ss tables.
set -euo pipefail
record=${1:?usage: noise-plot.sh RECORD_DIR OUT_DIR}
out=${2:?usage: noise-plot.sh RECORD_DIR OUT_DIR LOOP_CSV}
loop=${3:?usage: noise-plot.sh RECORD_DIR OUT_DIR LOOP_CSV}
[ -s "$loop" ] || { echo "noise-plot: $loop is missing" >&2; exit 1; }
loop_header=freq_hz,osc_thermal_rad2_per_hz,osc_flicker_rad2_per_hz,pump_rad2_per_hz,bias_rad2_per_hz,filter_rad2_per_hz,detector_rad2_per_hz,divider_rad2_per_hz,total_rad2_per_hz,total_dbc_per_hz
[ "$(sed -n 2p "$loop")" = "$loop_header" ] || { echo "noise-plot: $loop's header is not $loop_header" >&2; exit 1; }

# Install gnuplot where it is missing
if ! command -v gnuplot > /dev/null; then
  echo "noise-plot: installing gnuplot-nox"
  DEBIAN_FRONTEND=noninteractive apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox > /dev/null
fi
for corner in tt ss ff; do
  for file in "isf_$corner.csv" "noise_osc_$corner.csv"; do
    [ -s "$record/$file" ] || { echo "noise-plot: $record/$file is missing" >&2; exit 1; }
  done
done
mkdir -p "$out"

# Draw the ISF in rad/fC
gnuplot <<EOF2
set terminal pngcairo size 640,400 font ",10"
set output "$out/ring_isf.png"
set datafile separator ","
set title "Ring node impulse sensitivity at the lock point (charge kicks into n0)"
set xlabel "phase after n0's rising edge (cycles)"
set ylabel "ISF (rad/fC)"
set grid
set key top right
plot for [corner in "tt ss ff"] "$record/isf_".corner.".csv" skip 2 using 1:(\$3*1e-15) with linespoints pt 7 ps 0.6 title corner
EOF2

# Draw the phase noise of each part as single-sideband dBc/Hz, half the phase PSD
gnuplot <<EOF2
set terminal pngcairo size 640,400 font ",10"
set output "$out/osc_phase_noise.png"
set datafile separator ","
set title "Free-running oscillator phase noise at the lock point, by part"
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set xrange [1e3:1e9]
set format x "10^{%L}"
set grid
set key bottom left
set style line 1 lc rgb "#1f77b4" lw 2
set style line 2 lc rgb "#d62728" lw 2
set style line 3 lc rgb "#2ca02c" lw 2
plot for [k=1:3] "$record/noise_osc_".word("tt ss ff",k).".csv" skip 2 using 1:(10*log10((\$2+\$3)/2)) with lines ls k title word("tt ss ff",k)." total", \
     for [k=1:3] "$record/noise_osc_".word("tt ss ff",k).".csv" skip 2 using 1:(10*log10(\$2/2)) with lines ls k dt 2 title word("tt ss ff",k)." thermal", \
     for [k=1:3] "$record/noise_osc_".word("tt ss ff",k).".csv" skip 2 using 1:(10*log10(\$3/2)) with lines ls k dt 3 title word("tt ss ff",k)." flicker"
EOF2
# Draw the closed loop's output phase noise at ss by source
gnuplot <<EOF2
set terminal pngcairo size 640,400 font ",10"
set output "$out/loop_phase_noise.png"
set datafile separator ","
set title "Locked output phase noise at ss by source (model, from the noise tables)"
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set xrange [1e4:1.25e8]
set format x "10^{%L}"
set grid
set key bottom left
plot "$loop" skip 2 using 1:(10*log10(\$9/2)) with lines lw 2 lc rgb "black" title "total", \\
     "$loop" skip 2 using 1:(10*log10((\$2+\$3)/2)) with lines lw 2 title "oscillator", \\
     "$loop" skip 2 using 1:(10*log10(\$4/2)) with lines lw 2 title "pump", \\
     "$loop" skip 2 using 1:(10*log10(\$6/2)) with lines lw 2 title "filter R1", \\
     "$loop" skip 2 using 1:(10*log10(\$7/2)) with lines lw 2 title "detector", \\
     "$loop" skip 2 using 1:(10*log10(\$8/2)) with lines lw 2 title "divider", \\
     "$loop" skip 2 using 1:(10*log10(\$5/2)) with lines lw 2 title "bias"
EOF2
echo "noise-plot: wrote $out/ring_isf.png, $out/osc_phase_noise.png and $out/loop_phase_noise.png"
