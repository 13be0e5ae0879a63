#!/usr/bin/env bash
# Plots of the ring's impulse sensitivity and free-running phase noise by part
# usage: bash scripts/noise-plot.sh RECORD_DIR OUT_DIR; RECORD_DIR holds isf_CORNER.csv and
# noise_osc_CORNER.csv for tt, ss and ff (make plots-record copies them from a sign-off run); scripts/plots.sh
# calls it.
set -euo pipefail
record=${1:?usage: noise-plot.sh RECORD_DIR OUT_DIR}
out=${2:?usage: noise-plot.sh RECORD_DIR OUT_DIR}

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
echo "noise-plot: wrote $out/ring_isf.png and $out/osc_phase_noise.png"
