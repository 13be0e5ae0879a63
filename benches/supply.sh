#!/usr/bin/env bash
# Supply bench: the free-running ring on vreg with a tone on vdd, against the model's open-loop transfer
#
# The bench finds its own 4.0 GHz point with the ring's rail forced at 0.85 of vdd (as the phases bench
# searches: band 0 and 15 at vmid, a linear estimate in the period, the estimate and its neighbour at vmid
# and the estimate 50 mV above it). At that point it measures the ring's pushing from spans at the rail
# -/+ 10 mV, and the vdd-to-vring transfer by .ac with the ring held at the bias points of a cycle. Ring,
# vreg, phbuf and its loads then run free on transistors with vdd steady until vreg settles; from there a
# 10 mV vdd step checks the transfer's fast part, and a run with vdd = {vdd} + 5 mV sin(2 pi 200 MHz t)
# gives the rising edges of n0 over six tone periods, fitted with a line and a sinusoid at the tone
# (nskmeas tone): the sinusoid's peak over 5 mV is the measured ps/mV. The model's open_ps_per_mv (nskmodel supply-tone) takes the pushing, the transfer at the tone and
# the run's own mean frequency; agreement_pct = |measured - model| / model x 100.
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
model=$root/build/model/nskmodel
source "$root/benches/supply_lib.sh"
target_ghz=4.0
vmid_ratio=0.48
window_v=0.20
tolerance=0.005
tone_hz=200e6
tone_v=0.005
tone_periods=6
# The run starts from vreg settled; the fit starts after the tone's own start has died in vreg: from 3 ns the
# fit left 0.06 ps rms at ss and read 2 % under its value from 8 ns, where it leaves 0.007 ps (hand fits)
tone_from_ns=8

say() { printf '%s\n' "# supply: $*" >&2; }
fail() { printf '%s\n' "supply: $*" >&2; exit 1; }
[ -x "$model" ] || fail "$model is missing; run make model first"
started=$(date +%s)
cd "$dir"
mkdir -p tables
vmid=$(awk -v v="$vdd" -v r="$vmid_ratio" 'BEGIN { printf "%.5f", v * r }')
bottom=$window_v
top=$(awk -v v="$vdd" -v w="$window_v" 'BEGIN { printf "%.5f", v - w }')

# Measure the load on each phase and set up the decks
supply_setup "$dir"
source "$root/benches/phase_load.sh"
phase_load "$dir" "$vdd"
supply_loads "$phase_cin"
say "rail forced at $supply_rail V for the search and the pushing"

# Schedule line of a span on the forced rail: settling, then two periods of a frequency guess and a tenth;
# the guess is the lowest the span may meet, since the mean over the span's periods needs two edges in it
span_line() {  # band, vctrl, settle in ns, GHz
  awk -v b="$1" -v v="$2" -v s="$3" -v f="$4" -v r="$supply_rail" 'BEGIN { printf "%s %s %.4f %s %s\n", b, v, s + 2.2 / f, r, s }'
}

# Find the band nearest 4.0 GHz at vmid: the ends of the bank, then a linear estimate in the period
# Band 0 at vmid on the rail reads 6.5 GHz at tt and 4.7 GHz at ss, band 15 2.7 GHz at tt
{ span_line 0 "$vmid" 0.45 4.0; span_line 15 "$vmid" 0.45 1.5; } > search_ends.schedule
supply_spans search_ends search_ends.schedule
estimate=$(awk -v f="$target_ghz" '
  NR == 1 { t0 = 1 / $4 } NR == 2 { t15 = 1 / $4 }
  END { c = 15 * (1 / f - t0) / (t15 - t0); c = int(c + 0.5); print (c < 1 ? 1 : c > 14 ? 14 : c) }' search_ends.points)
neighbour=$(awk -v f="$target_ghz" -v c="$estimate" '
  NR == 1 { t0 = 1 / $4 } NR == 2 { t15 = 1 / $4 }
  END { model = 15 * (1 / f - t0) / (t15 - t0); print (model > c ? c + 1 : c - 1) }' search_ends.points)
say "band 0 and 15 at vmid $vmid V: $(awk '{ printf "%s GHz ", $4 }' search_ends.points); estimate band $estimate"

# Measure the estimate at vmid and 50 mV above, and its neighbour on the target's side at vmid
high_v=$(awk -v v="$vmid" 'BEGIN { printf "%.5f", v + 0.05 }')
{
  span_line "$estimate" "$vmid" 0.45 3.4
  span_line "$estimate" "$high_v" "$supply_step_settle_ns" 3.4
  span_line "$neighbour" "$vmid" 0.45 3.4
} > search_fit.schedule
supply_spans search_fit search_fit.schedule
band=$(awk -v f="$target_ghz" -v v="$vmid" '$2 == v { d = log($4 / f); d = d < 0 ? -d : d; if (best == "" || d < best) { best = d; code = $1 } }
  END { print code }' search_fit.points)
kvco=$(awk -v b="$estimate" '$1 == b { n++; sv += $2; sg += $4; svv += $2 * $2; svg += $2 * $4 }
  END { if (n != 2) exit 1; printf "%.4f", (n * svg - sv * sg) / (n * svv - sv * sv) }' search_fit.points) ||
  fail "no local gain from search_fit.points"
vctrl=$(awk -v f="$target_ghz" -v b="$band" -v v="$vmid" -v k="$kvco" -v lo="$bottom" -v hi="$top" '
  $1 == b && $2 == v { g = $4 }
  END { if (!(k > 0)) exit 1; x = v + (f - g) / k; if (x < lo || x > hi) exit 1; printf "%.5f\n", x }' search_fit.points) ||
  fail "band $band does not reach $target_ghz GHz inside $bottom to $top V (local gain $kvco GHz/V): $(tr '\n' ';' < search_fit.points)"
say "bands at vmid: $(awk -v v="$vmid" '$2 == v { printf "%s:%s GHz ", $1, $4 }' search_fit.points); band $band to $vctrl V ($kvco GHz/V)"

# Measure the pushing at the point, with a span at the rail first that checks the frequency and keeps the
# ring's state and bias points; a secant step more when it lands more than half a percent off
attempt=0
while :; do
  echo "$band $vctrl" > push_point.txt
  SUPPLY_PUSH_CENTRE=1 SUPPLY_STATE_AT=0 supply_push push push_point.txt push.out
  freq=$(awk 'NR == 1 { printf "%.5f", $4 }' push.points)
  awk -v f="$freq" -v t="$target_ghz" -v tol="$tolerance" 'BEGIN { e = f / t - 1; exit !(e < tol && e > -tol) }' && break
  attempt=$((attempt + 1))
  [ "$attempt" -le 2 ] || fail "the ring runs at $freq GHz after $attempt steps (band $band, vctrl $vctrl V)"
  vctrl=$(awk -v v="$vctrl" -v f="$freq" -v t="$target_ghz" -v k="$kvco" -v lo="$bottom" -v hi="$top" '
    BEGIN { x = v + (t - f) / k; if (x < lo || x > hi) exit 1; printf "%.5f", x }') ||
    fail "band $band leaves the window on the secant step from $freq GHz"
  say "ring at $freq GHz on the forced rail; vctrl to $vctrl V"
done
push=$(awk '{ print $5 }' push.out)
echo "band = $band"
echo "vctrl_v = $vctrl"
echo "rail_freq_ghz = $freq"
echo "push_ghz_per_v = $push"
say "band $band, vctrl $vctrl V: $freq GHz at $supply_rail V, pushing $push GHz/V"

# Measure the vdd-to-vring transfer at the point's bias points
supply_transfer push.cycle "$band" "$vctrl" tables/supply.csv

# Let vreg settle with the running ring, then step vdd
supply_settle settle "$band" "$vctrl" push.state
supply_step step "$band" "$vctrl" settle.state

# Run ring, vreg, phbuf and its loads free with the tone on vdd
stop_ns=$(awk -v from="$tone_from_ns" -v n="$tone_periods" -v f="$tone_hz" 'BEGIN { printf "%.4f", from + n / f * 1e9 + 0.3 }')
{
  echo "* supply: ring, vreg and phbuf free-running with a tone on vdd"
  echo ".include \"$dir/supply_common.inc\""
  supply_running "$band" "$vctrl" settle.state
  echo "* bench input: the supply with its tone"
  echo "vsup vdd 0 sin({vdd} $tone_v $tone_hz)"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "tran 0.5p ${stop_ns}n 0 ${supply_max_step_ps}p"
  echo "wrdata tone.txt v(n0) v(vring) v(vdd)"
  echo "quit"
  echo ".endc"
  echo ".end"
} > tone.sp
say "tone run: $tone_v V at $tone_hz Hz on vdd, to $stop_ns ns"
supply_spice tone.sp tone.txt "${stop_ns}e-9"

# Measure the edges' peak deviation at the tone, and the rail's tone beside the supply's
from_s="${tone_from_ns}e-9"
"$supply_meas" tone --wave tone.txt --col 'v(n0)' --level "$supply_half" --freq-hz "$tone_hz" --from "$from_s" \
  --periods "$tone_periods" > tone.out || fail "no tone fit from tone.txt"
"$supply_meas" ripple --wave tone.txt --col 'v(vring)' --freq-hz "$tone_hz" --from "$from_s" \
  --cycles "$tone_periods" > tone_vring.out || fail "no rail tone from tone.txt"
"$supply_meas" ripple --wave tone.txt --col 'v(vdd)' --freq-hz "$tone_hz" --from "$from_s" \
  --cycles "$tone_periods" > tone_vdd.out || fail "no supply tone from tone.txt"
peak_ps=$(supply_value tone_peak_ps tone.out)
run_ghz=$(supply_value tone_freq_ghz tone.out)
rms_ps=$(supply_value tone_fit_rms_ps tone.out)
vring_mv=$(supply_value ripple_mv tone_vring.out)
vdd_mv=$(supply_value ripple_mv tone_vdd.out)
# A fit that leaves a quarter of the tone's peak is not a tone on a settled ring
awk -v p="$peak_ps" -v r="$rms_ps" 'BEGIN { exit !(p > 0 && r < p / 4) }' ||
  fail "the tone fit leaves $rms_ps ps rms against a $peak_ps ps peak: the ring's frequency drifts"
awk -v a="$vdd_mv" -v t="$tone_v" 'BEGIN { exit !(a > 0.98 * t * 1e3 && a < 1.02 * t * 1e3) }' ||
  fail "the supply's tone reads $vdd_mv mV, not $(awk -v t="$tone_v" 'BEGIN { print t * 1e3 }') mV"
measured=$(awk -v p="$peak_ps" -v a="$tone_v" 'BEGIN { printf "%.6f", p / (a * 1e3) }')
echo "tone_freq_ghz = $run_ghz"
echo "tone_peak_ps = $peak_ps"
echo "tone_fit_rms_ps = $rms_ps"
echo "tone_vring_mv = $vring_mv"
echo "running_h = $(awk -v r="$vring_mv" -v d="$vdd_mv" 'BEGIN { printf "%.5f", r / d }')"

# Ask the model for the open-loop transfer at the tone, at the run's own frequency
"$model" supply-tone --tables tables --push-ghz-per-v "$push" --freq-hz "$tone_hz" --f0-ghz "$run_ghz" \
  > supply_tone.out 2> supply_tone.log || { cat supply_tone.log >&2; fail "nskmodel supply-tone failed"; }
model_ps=$(supply_value open_ps_per_mv supply_tone.out)
awk -v m="$model_ps" 'BEGIN { exit !(m > 0) }' || fail "the model's transfer is $model_ps ps/mV"
echo "ac_h = $(awk -v m="$model_ps" -v k="$push" -v f="$tone_hz" -v f0="$run_ghz" \
  'BEGIN { printf "%.5f", m * 1e-12 * 6.283185307179586 * f * f0 * 1e9 / (k * 1e9 * 1e-3) }')"
echo "measured_ps_per_mv = $measured"
echo "model_ps_per_mv = $model_ps"
echo "agreement_pct = $(awk -v x="$measured" -v m="$model_ps" 'BEGIN { d = x - m; if (d < 0) d = -d; printf "%.2f", d / m * 100 }')"
echo "supply_minutes = $(awk -v s="$(( $(date +%s) - started ))" 'BEGIN { printf "%.2f", s / 60 }')"
