#!/usr/bin/env bash
# Detector offset bench: static phase error of reference buffer, detector and pump at the lock point over
# a threshold mismatch run (design review R25)
#
# The ring on transistors gives the band that reaches 4.0 GHz nearest the window's middle and its lock
# vctrl (benches/lock_band.sh, as in the spur bench); the logic's TRIM_TABLE gives the trim for that band
# at 250 MHz. The deck is refbuf, pfd, the window's input gates (pwin in lock: see the deck), cp and bias
# at that trim, preset low and pfd_en high from 0.2 ns
# (low before it, so the detector starts reset), with vctrl held at the lock voltage by a source: the
# current in that source is the pump's. ref_in comes through
# 1 kohm with 25 ps 0-100 % edges, as in the loop runs; fb comes from a kit inverter driven by a source
# with the same edges, loaded by the detector's input and a wire, as div16 loads it.
#
# fb's rising edge comes at three offsets from ref_clk's in three reference cycles, span_ps apart. Each
# cycle gives the offset at the detector's inputs (ref_clk and fb crossing vdd/2) and the net charge
# into vctrl from a quarter period before the reference edge to three quarters after it; the offset where the
# chord through the two neighbouring points that bracket zero charge is zero is the static phase error
# (nskmeas offset). The matched run comes first; its zero and the delay from the sources to the
# detector's inputs centre the seeds' middle offset on the matched error. A seed whose charge does not
# change sign within the three (an error more than span_ps from the matched one) fails the bench.
#
# Mismatch: every seed draws delvtrand for every FinFET of refbuf, pfd, the window's input gates, cp and bias (nskmeas mismatch,
# sigma 12 mV on one fin over sqrt(nfin)); each seed's tran starts from its own operating point, all
# seeds one after another in one ngspice session. OFFSET_GROUPS (a comma list of pump, amplifiers,
# detector, bias; default all four) keeps the draws of those device groups alone: pump is the pump's
# mirror, sources, sinks, switches, replica, decode and switch drivers; amplifiers is its servo and
# follower with their bias leg; detector is pfd, refbuf and the window's input gates on up, dn and
# ref_clk; bias is the bias block.
set -euo pipefail

bench=offset
# OFFSET_SEEDS and OFFSET_FIRST_SEED choose other seeds by hand; the sign-off runs seeds 1 to 30
seeds=${OFFSET_SEEDS:-30}
first_seed=${OFFSET_FIRST_SEED:-1}
groups=${OFFSET_GROUPS:-pump,amplifiers,detector,bias}
sigma_mv=12
# Three reference cycles, one at each offset: the first rising edge at 1.5 ns, its cycle starting 0.3 ns
# after the detector's enable, which starts it reset (hand runs at tt, 2026-12-22: the first pair of
# cycles gave the static phase error of the second and of the pairs after it within 0.01 ps)
first_ns=1.5
enable_ns=0.2
cycles=3
# The charge bends where the up and down pulses swap (their currents differ under mismatch), so a chord
# across the bend misses the zero: tt seed 14 read 19.1 and 20.2 ps from chords through the matched error
# less and plus 30 and 40 ps, 17.8 ps from a sweep in 5 ps steps, and 18.2 ps from the two nearest zero
# of three points 30 ps apart (hand runs and signoff sim at tt, 2026-12-22)
span_ps=30
# 50 ps: the matched figure within 0.02 ps of a 5 ps maximum step at tt (two-cycle deck), at ff -1.04,
# -0.93 and -1.04 ps at 50, 25 and 10 ps but -0.64 ps at 100 ps; 15 ps and more stopped the run (timestep
# too small at xrefbuf.mid) while the detector started from an unset state (hand runs and signoff sim,
# 2026-12-22)
max_step_ps=${OFFSET_STEP_PS:-50}

# Sampler load, lock band, lock vctrl, local gain and trim at this corner
source "$PWD/benches/lock_band.sh"

pattern=3
offsets="-$span_ps,0,$span_ps"
stop_ns=$(evaluate "$first_ns + ($cycles - 0.25) * $period_ns + 0.1")
from_s=$(evaluate "$first_ns - 0.5")e-9
columns='v(ref_clk) v(fb) i(vhold)'

# Blocks at the lock point; the sources of ref_src and fb_src follow in each deck
{
  echo ".include \"$dir/common.inc\""
  echo ".option chgtol=1e-17 klu"
  echo "xrefbuf ref_in ref_clk vdd 0 refbuf"
  echo "xpfd ref_clk fb pfd_en up upb dn dnb vdd 0 pfd"
  # The window's input gates, pwin's own subcircuits: in lock (hold_en high, pulses far within the
  # window) pwin loads up, dn and ref_clk with these and keeps the detector enabled. The whole pwin has
  # no operating point here (its kit flip-flops), and each seed starts from one.
  echo "xwin_up up win_up_n vdd 0 pwin_inv"
  echo "xwin_dn dn win_dn_n vdd 0 pwin_inv"
  echo "xwin_ref ref_clk win_ref_n vdd 0 pwin_inv_min"
  echo "cw_win_up_n win_up_n 0 {cwire*cscale}"
  echo "cw_win_dn_n win_dn_n 0 {cwire*cscale}"
  echo "cw_win_ref_n win_ref_n 0 {cwire*cscale}"
  echo "xcp up upb dn dnb vctrl ibias t0 t1 0 vmid vdd 0 cp"
  echo "xbias vdd ibias vmid vdd 0 bias"
  echo "vhold vctrl 0 $lock_vctrl"
  echo "rsource ref_src ref_in {1k*rscale}"
  echo "cw_ref_in ref_in 0 {cwire*cscale}"
  echo "xfb 0 vdd fb_src fb INVx1_ASAP7_75t_R"
  echo "cw_fb fb 0 {cwire*cscale}"
  echo "vsup vdd 0 {vdd}"
  echo "ven_pfd pfd_en 0 pwl(0 0 ${enable_ns}n 0 $(evaluate "$enable_ns + 0.02")n {vdd})"
  echo "vt0 t0 0 {$((trim & 1))*vdd}"
  echo "vt1 t1 0 {$((trim >> 1))*vdd}"
} > blocks.inc

# Reference and fb sources: ref_src rises at first_ns + k periods; fb_src falls (fb rises) shift_ps
# later plus the offsets in turn
sources() {  # shift in ps, offsets in ps (comma list)
  awk -v first="$first_ns" -v period="$period_ns" -v n="$cycles" -v shift="$1" -v offsets="$2" 'BEGIN {
    edge = 0.025
    count = split(offsets, offset, ",")
    ref = "vref ref_src 0 pwl(0 0"; fb = "vfb fb_src 0 pwl(0 {vdd}"
    for (k = 0; k <= n; k++) {
      t = first + k * period
      ref = ref sprintf(" %.6fn 0 %.6fn {vdd} %.6fn {vdd} %.6fn 0", t - edge / 2, t + edge / 2, t + period / 2 - edge / 2, t + period / 2 + edge / 2)
      f = t + (shift + offset[k % count + 1]) / 1000
      fb = fb sprintf(" %.6fn {vdd} %.6fn 0 %.6fn 0 %.6fn {vdd}", f - edge / 2, f + edge / 2, f + period / 2 - edge / 2, f + period / 2 + edge / 2)
    }
    print ref ")"; print fb ")" }'
}

# Check a seed's waveform and measure its static phase error
measure() {  # name
  awk -v stop="$stop_ns" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999e-9) }' "$1.txt" ||
    fail "$1.txt ends before $stop_ns ns"
  "$meas" offset --wave "$1.txt" --ref 'v(ref_clk)' --fb 'v(fb)' --current 'i(vhold)' --level "$half" \
    --from "$from_s" --cycles "$cycles" --pattern "$pattern" > "$1.out" 2> "$1.err" ||
    { cat "$1.err" >&2; fail "no static phase error in $1 (see $dir/$1.out)"; }
}

# One deck: the matched run, or the seeds one after another. A seed's alter lines come from nskmeas
# mismatch, kept to the chosen groups, and stay in seedN.alter (make offset-loop reads them)
instances='xrefbuf:refbuf,xpfd:pfd,xwin_up:pwin_inv,xwin_dn:pwin_inv,xwin_ref:pwin_inv_min,xcp:cp,xbias:bias'
# Each alter line with its device's group in front
classify() {  # file of alter lines
  awk '{ device = $2
      if (device ~ /^@n\.xcp\.(xservo|xfollower|nbias_leg|np_bias_diode)[.[]/) group = "amplifiers"
      else if (device ~ /^@n\.xcp\./) group = "pump"
      else if (device ~ /^@n\.x(pfd|refbuf|win_up|win_dn|win_ref)\./) group = "detector"
      else if (device ~ /^@n\.xbias\./) group = "bias"
      else { print "no group for " device > "/dev/stderr"; exit 1 }
      print group, $0 }' "$1" || fail "$1 holds a device of no group"
}
alters() {  # seed
  "$meas" mismatch --netlist "$SIGNOFF_NETLIST" --seed "$1" --sigma-mv "$sigma_mv" --instances "$instances" \
    > "seed$1.draws" || fail "no mismatch draw for seed $1"
  classify "seed$1.draws" | awk -v groups=",$groups," 'index(groups, "," $1 ",") { $1 = ""; sub(/^ /, ""); print }' \
    > "seed$1.alter"
  rm -f "seed$1.draws"
  cat "seed$1.alter"
}
deck() {  # name, shift in ps, offsets in ps, runs: matched, or seed1 seed2 ..
  local name=$1 shift_ps=$2 offsets=$3 run
  shift 3
  {
    echo "* offset: refbuf, pfd, cp and bias at the lock point, band $band, trim $trim ($name)"
    echo ".include \"$dir/blocks.inc\""
    # the seeds' operating points start from the matched one's node voltages
    [ "$name" = matched ] || echo ".include \"$dir/matched.nodeset\""
    sources "$shift_ps" "$offsets"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    for run in "$@"; do
      if [ "$run" = matched ]; then
        echo "op"
        echo "wrnodev matched.ic"
      else
        alters "${run#seed}"
      fi
      echo "tran 1p ${stop_ns}n 0 ${max_step_ps}p"
      echo "let end_time = time[length(time)-1]"
      echo "echo \"end_time = \$&end_time\""
      echo "wrdata $run.txt $columns"
      echo "destroy all"
    done
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# Check that the groups are known and that every device has a group
for group in ${groups//,/ }; do
  case $group in pump | amplifiers | detector | bias) ;; *) fail "OFFSET_GROUPS: unknown group '$group'" ;; esac
done
"$meas" mismatch --netlist "$SIGNOFF_NETLIST" --seed 0 --sigma-mv "$sigma_mv" --instances "$instances" \
  --count-only 1 > finfets.out || fail "nskmeas mismatch can't read the netlist"
echo "mismatch_finfets = $(value finfets finfets.out)"
# A group that matches no device (a renamed instance) would leave its devices to another group
"$meas" mismatch --netlist "$SIGNOFF_NETLIST" --seed 0 --sigma-mv "$sigma_mv" --instances "$instances" \
  > groups.draws || fail "nskmeas mismatch can't read the netlist"
classify groups.draws | awk '{ print $1 }' | sort | uniq -c > groups.count
for group in pump amplifiers detector bias; do
  awk -v g="$group" '$2 == g { found = 1 } END { exit !found }' groups.count || fail "no device falls in group $group"
done
say "devices a group: $(awk '{ printf "%s %s, ", $2, $1 }' groups.count)"

# Matched run: the offsets at the sources around zero
deck matched 0 "$offsets" matched
spice matched.sp "$stop_ns"
sed -n 's/^\.ic /.nodeset /p' matched.ic > matched.nodeset
[ -s matched.nodeset ] || fail "the matched run wrote no node voltages"
measure matched
matched=$(value static_phase_error_ps matched.out)
gain=$(value charge_gain_c_per_s matched.out)
# Delay from the sources to the detector's inputs, fb's less ref's: the measured offsets' mean
source_shift=$(awk -v a="$(value offset0_ps matched.out)" -v b="$(value offset1_ps matched.out)" \
  -v c="$(value offset2_ps matched.out)" 'BEGIN { printf "%.3f", (a + b + c) / 3 }')
say "matched: $matched ps at zero charge, $gain C/s; fb reaches the detector $source_shift ps behind its source against ref"

# Seeds: the middle offset on the matched error at the detector's inputs
centre=$(evaluate "$matched - $source_shift")
last_seed=$((first_seed + seeds - 1))
deck seeds "$centre" "$offsets" $(seq -f 'seed%g' "$first_seed" "$last_seed")
spice seeds.sp "$stop_ns"
echo "seed,error_ps" > seeds.csv
for seed in $(seq "$first_seed" "$last_seed"); do
  measure "seed$seed"
  echo "$seed,$(value static_phase_error_ps "seed$seed.out")" >> seeds.csv
  rm -f "seed$seed.txt"
done
"$meas" offset-stats --table seeds.csv > stats.out || fail "nskmeas offset-stats failed on seeds.csv"
say "mismatch on the groups $groups"
echo "offset_seeds = $(value seeds stats.out)"
echo "offset_error_ps = $(value offset_error_ps stats.out)"
echo "offset_worst_seed = $(value worst_seed stats.out)"
echo "offset_matched_ps = $matched"
echo "offset_mean_ps = $(value offset_mean_ps stats.out)"
echo "offset_sigma_ps = $(value offset_sigma_ps stats.out)"
echo "charge_gain_c_per_s = $gain"
echo "bench_minutes = $(minutes_since "$started")"
