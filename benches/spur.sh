#!/usr/bin/env bash
# Reference spur bench: transistor refbuf, pfd, pwin, cp, lpf and bias in lock around the ring's local gain
set -euo pipefail

bench=spur
gain_step_v=${SPUR_GAIN_STEP_V:-0.02}
# 10 ps ran the loop in 61 s against 95 s at 5 ps, its fundamental 5 % apart; at 25 ps the twin's edges
# moved by up to 1 ps from cycle to cycle (hand runs, tt, 2026-12-22). With the pulse-width window in the
# deck, 10 ps stopped at ff (timestep too small at xrefbuf.mid, 19.3 ns) and 5 ps runs (-92.4 dBc, 2.35
# min; signoff sim at ff, 2026-12-23; note spur-window-time-step)
loop_step_ps=${SPUR_LOOP_STEP_PS:-5}
# the loop settles for settle_cycles, then the ripple is taken over ripple_cycles (whole reference cycles)
settle_cycles=${SPUR_SETTLE_CYCLES:-16}
ripple_cycles=${SPUR_RIPPLE_CYCLES:-8}
# SPUR_ALTER: a file of ngspice alter lines (threshold mismatch from the offset bench) for the settling
# run and the loop, used by make offset-loop; not by the sign-off
alter_file=${SPUR_ALTER:-}

# Sampler load, lock band, lock vctrl, local gain and trim at this corner
source "$PWD/benches/lock_band.sh"

alter_lines=
settle_alter_lines=
if [ -n "$alter_file" ]; then
  [ -s "$alter_file" ] || fail "SPUR_ALTER: $alter_file is missing or empty"
  ! grep -qv '^alter @' "$alter_file" || fail "SPUR_ALTER: $alter_file holds a line that is not an alter"
  # the offset bench carries pwin's input gates alone (xwin_up, xwin_dn, xwin_ref); here they sit in pwin
  alter_lines=$(sed 's/@n\.xwin_up\./@n.xpwin.xtap_up./; s/@n\.xwin_dn\./@n.xpwin.xtap_dn./; s/@n\.xwin_ref\./@n.xpwin.xref_n./' "$alter_file")
  # the settling deck has no pwin
  settle_alter_lines=$(grep -v '@n\.xpwin\.' <<< "$alter_lines" || true)
  say "mismatch from $alter_file: $(wc -l < "$alter_file") devices"
fi

# Settle bias, pump and filter at the lock voltage; time the reference buffer into the detector
# The operating point holds vctrl and the filter at the lock voltage and settles the rest around it;
# the short run after it times the reference buffer and writes the node voltages.
cat > settle.sp <<EOF
* spur: bias, pump and filter settled at the lock voltage; reference buffer delay into the detector
.include "$dir/common.inc"
.option chgtol=1e-17
xbias vdd ibias vmid vdd 0 bias
xcp 0 vdd 0 vdd vctrl ibias t0 t1 0 vmid vdd 0 cp
xlpf vctrl 0 lpf
xrefbuf ref_in ref_clk vdd 0 refbuf
xpfd ref_clk 0 0 up upb dn dnb vdd 0 pfd
rsource ref_src ref_in {1k*rscale}
cw_ref_in ref_in 0 {cwire*cscale}
vref ref_src 0 pwl(0 0 2n 0 2.025n {vdd})
vsup vdd 0 {vdd}
vt0 t0 0 {$((trim & 1))*vdd}
vt1 t1 0 {$((trim >> 1))*vdd}
.ic v(vctrl)=$lock_vctrl v(xlpf.zero)=$lock_vctrl
.control
$settle_alter_lines
tran 1p 6n 0 20p
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
meas tran refbuf_delay trig v(ref_src) val=$half rise=1 targ v(ref_clk) val=$half rise=1
meas tran vctrl_settled find v(vctrl) at=6n
wrnodev settle.ic
quit
.endc
.end
EOF
spice settle.sp 6
refbuf_delay=$(value refbuf_delay settle.log)
grep -q '^\.ic' settle.ic || fail "settle.sp wrote no node voltages"
say "vctrl after settling $(value vctrl_settled settle.log) V, reference buffer delay $(evaluate "$refbuf_delay * 1e12") ps"

# Close the loop: twin of ring and divider with the measured line, first edges aligned at the detector
first=3
cycles=$((settle_cycles + ripple_cycles))
stop=$(evaluate "$first + ($cycles + 1) * $period_ns")
fdiv_first=$(evaluate "$first + $refbuf_delay * 1e9")
start_cycles=$(awk -v t="$fdiv_first" -v f="$target_ghz" -v r="$ratio" 'BEGIN { c = 1 - f * t / r; printf "%.9f", c - int(c) }')
cat > twin.func <<EOF
.func twin_freq_ghz(code, v) = $target_ghz + (v - $lock_vctrl) * $kvco
EOF
{
  echo "* spur: transistor refbuf, pfd, cp, lpf and bias in lock with the twin of ring and divider"
  echo ".include \"$dir/common.inc\""
  echo ".include \"$dir/twin.func\""
  echo ".include \"$root/beh/ring_div_twin.sp\""
  echo ".option chgtol=1e-17"
  echo "xrefbuf ref_in ref_clk vdd 0 refbuf"
  echo "xpfd ref_clk fdiv pfd_en_pfd up upb dn dnb vdd 0 pfd"
  # the window as in analog/pll.sp, hold_en high as the logic sets it in lock (low until the detector's
  # enable, which clears the cut), so the pump sees what the product's pump sees
  echo "xpwin up dn ref_clk pfd_en hold_en pfd_en_pfd wide vdd 0 pwin"
  echo "cw_wide wide 0 {cwire*cscale}"
  echo "xcp up upb dn dnb vctrl ibias t0 t1 0 vmid vdd 0 cp"
  echo "xlpf vctrl 0 lpf"
  echo "xbias vdd ibias vmid vdd 0 bias"
  echo "xtwin vctrl b0 b1 b2 b3 fdiv vdd 0 ring_div_twin f_nominal_ghz=$target_ghz start_cycles=$start_cycles"
  echo "vsup vdd 0 {vdd}"
  echo "vt0 t0 0 {$((trim & 1))*vdd}"
  echo "vt1 t1 0 {$((trim >> 1))*vdd}"
  for k in 0 1 2 3; do echo "vb$k b$k 0 {$((band >> k & 1))*vdd}"; done
  echo "ven_pfd pfd_en 0 pwl(0 0 $(evaluate "$first - 1")n 0 $(evaluate "$first - 0.98")n {vdd})"
  echo "vhold_en hold_en 0 pwl(0 0 $(evaluate "$first - 1")n 0 $(evaluate "$first - 0.98")n {vdd})"
  # reference: 0 to vdd with 25 ps 10-90 % edges through the source resistance
  # The reference rises at 0.2 ns and falls half a period before its first active edge, with the twin's
  # falling edge: each twin edge then follows a corner of this source, whose breakpoint cuts the step
  # there. A twin edge far from a breakpoint stopped the run (timestep too small) at a 25 ps step.
  awk -v first="$first" -v period="$period_ns" -v n="$cycles" 'BEGIN {
    edge = 0.03125
    printf "vref ref_src 0 pwl(0 0 %.6fn 0 %.6fn {vdd}", 0.2 - edge / 2, 0.2 + edge / 2
    printf " %.6fn {vdd} %.6fn 0", first - period / 2 - edge / 2, first - period / 2 + edge / 2
    for (k = 0; k <= n + 1; k++) {
      t = first + k * period
      printf " %.6fn 0 %.6fn {vdd} %.6fn {vdd} %.6fn 0", t - edge / 2, t + edge / 2, t + period / 2 - edge / 2, t + period / 2 + edge / 2
    }
    print ")" }'
  echo "rsource ref_src ref_in {1k*rscale}"
  echo "cw_ref_in ref_in 0 {cwire*cscale}"
  grep '^\.ic' settle.ic | grep -v 'v(ref\|v(xrefbuf\|v(xpfd\|v(up\|v(dn'
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  [ -z "$alter_lines" ] || echo "$alter_lines"
  echo "tran 1p ${stop}n 0 ${loop_step_ps}p uic"
  echo "let end_time = time[length(time)-1]"
  echo "echo \"end_time = \$&end_time\""
  echo "wrdata loop.txt v(ref_clk) v(xtwin.sine) v(vctrl) i(vsup)"
  echo "quit"
  echo ".endc"
  echo ".end"
} > loop.sp
say "loop run to $stop ns: $settle_cycles cycles to settle, ripple over $ripple_cycles"
run_started=$(date +%s)
spice loop.sp "$stop"
say "loop run took $(minutes_since "$run_started") min"

# Check the lock over the ripple's cycles: every edge paired, the static error small
from_s=$(evaluate "$first + ($settle_cycles + 0.5) * $period_ns")e-9
to_s=$(evaluate "$first + ($cycles + 0.5) * $period_ns")e-9
"$meas" loop --wave loop.txt --ref 'v(ref_clk)' --fb 'v(xtwin.sine)' --fb-level 0 --supply 'i(vsup)' \
  --vdd "$vdd" --level "$half" --window-from "$from_s" --step-at "$to_s" --hold "$ripple_cycles" --tol-ps 25 \
  > lock.out 2> lock.err || { cat lock.err >&2; fail "nskmeas loop failed on loop.txt"; }
[ "$(value locked_before_step lock.out)" = 1 ] || { cat lock.out >&2; fail "the loop is not in lock over the ripple's cycles"; }
echo "window_phase_error_ps = $(value static_phase_error_signed_ps lock.out)"

# Take the ripple's fundamental over the whole cycles, and over each half to see that it has settled
ripple() {  # first cycle after the settling, cycles, output
  "$meas" ripple --wave loop.txt --col 'v(vctrl)' --freq-hz "${ref_mhz}e6" \
    --from "$(evaluate "$first + ($1 + 0.5) * $period_ns")e-9" --cycles "$2" --kvco-ghz-per-v "$kvco" > "$3" 2> "${3%.out}.err" ||
    { cat "${3%.out}.err" >&2; fail "nskmeas ripple failed on loop.txt"; }
}
ripple "$settle_cycles" "$ripple_cycles" ripple.out
ripple "$settle_cycles" $((ripple_cycles / 2)) ripple_first.out
ripple $((settle_cycles + ripple_cycles / 2)) $((ripple_cycles / 2)) ripple_second.out
first_half=$(value ripple_mv ripple_first.out)
second_half=$(value ripple_mv ripple_second.out)
echo "ripple_first_half_mv = $first_half"
echo "ripple_second_half_mv = $second_half"
# Check the settling: the halves agree within 5 % or 0.05 mV, whichever is larger. 0.05 mV is a spur of
# -63 dBc at 3.5 GHz/V, 31 dB under the row, so a change within it cannot move the verdict.
awk -v a="$first_half" -v b="$second_half" 'BEGIN { d = a - b; if (d < 0) d = -d; m = (a > b ? a : b) * 0.05
  exit !(d <= (m > 0.05 ? m : 0.05)) }' ||
  fail "the ripple has not settled: $first_half mV in the first half of its cycles, $second_half mV in the second"
cat ripple.out
echo "bench_minutes = $(minutes_since "$started")"
