#!/usr/bin/env bash
# Synthetic noise tables for the model's tests, in the format the noise benches write
set -euo pipefail

folder=${1:-$(dirname "$0")/noise_synthetic}
mkdir -p "$folder"
script=model/tests/make_noise_tables.sh

# Write the oscillator's table: 1/f^2 thermal part at -88 dBc/Hz at 1 MHz, 1/f^3 flicker corner at 500 kHz
awk -v script="$script" 'BEGIN {
  printf "# synthetic, not simulated: made-up oscillator phase noise of plausible shape for the model tests, "
  printf "no corner, f0_hz=4.0e9 (written by %s)\n", script
  print "freq_hz,thermal_rad2_per_hz,flicker_rad2_per_hz"
  for (k = 0; k <= 60; k++) {
    f = 10 ^ (3 + k / 10)
    printf "%.6e,%.6e,%.6e\n", f, 3.2e-9 * (1e6 / f) ^ 2, 1.28e-8 * (5e5 / f) ^ 3
  }
}' > "$folder/noise_osc.csv"

# Write the loop's table: pump and bias currents with flicker corners at 10 and 5 MHz, taken at trim 2 and
# 100 uA (the synthetic tables' pump), R1 of 3.6 kOhm at 300 K, detector and divider timing with 1 MHz and
# 2 MHz flicker corners
awk -v script="$script" 'BEGIN {
  printf "# synthetic, not simulated: made-up loop noise of plausible shape for the model tests, "
  printf "no corner, pump_trim=2 pump_icp_ua=100 (written by %s)\n", script
  print "freq_hz,pump_a2_per_hz,bias_a2_per_hz,filter_v2_per_hz,detector_s2_per_hz,divider_s2_per_hz"
  r1_v2 = 4 * 1.380649e-23 * 300 * 3600
  for (k = 0; k <= 60; k++) {
    f = 10 ^ (3 + k / 10)
    printf "%.6e,%.6e,%.6e,%.6e,%.6e,%.6e\n", f, 1.3e-24 * (1 + 1e7 / f), 6e-25 * (1 + 5e6 / f), r1_v2, \
      2e-34 * (1 + 1e6 / f), 1.5e-34 * (1 + 2e6 / f)
  }
}' > "$folder/noise_loop.csv"
