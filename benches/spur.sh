#!/usr/bin/env bash
# Reference spur bench: transistor refbuf, pfd, cp, lpf and bias in lock around the ring's local gain
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
meas=$root/build/meas/nskmeas
ref_mhz=250
period_ns=4
ratio=16
target_ghz=4.0
# control window and band order as in benches/characterise.sh: band 0 is the fastest
window_v=0.20
# reference range code of 237.5 to 262.5 MHz, the row of TRIM_TABLE the logic reads at 250 MHz
ref_range=1
# vctrl steps of the band search around the window's middle and of the gain pair around lock
search_step_v=0.05
gain_step_v=${SPUR_GAIN_STEP_V:-0.02}
ring_step_ps=2.5
# 10 ps ran the loop in 61 s against 95 s at 5 ps, its fundamental 5 % apart; at 25 ps the twin's edges
# moved by up to 1 ps from cycle to cycle (hand runs, tt, 2026-12-22)
loop_step_ps=${SPUR_LOOP_STEP_PS:-10}
# the loop settles for settle_cycles, then the ripple is taken over ripple_cycles (whole reference cycles)
settle_cycles=${SPUR_SETTLE_CYCLES:-16}
ripple_cycles=${SPUR_RIPPLE_CYCLES:-8}

say() { printf '# spur: %s\n' "$*" >&2; }
fail() { printf 'spur: %s\n' "$*" >&2; exit 1; }
[ -x "$meas" ] || fail "$meas is missing; run make meas first"
cd "$dir"
started=$(date +%s)

# Run one deck; check that it ran to its end
spice() {  # deck, end time in ns
  local deck=$1 stop=$2 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    tail -n 20 "$log" >&2; fail "ngspice failed on $deck; see $dir/$log"
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|no such vector' "$log"; then
    grep -iE 'error|aborted|too small|no such' "$log" | head -n 5 >&2; fail "$deck stopped early; see $dir/$log"
  fi
  awk -v stop="$stop" '$1 == "end_time" && $2 == "=" { found = 1; ok = $3 >= stop * 0.999e-9 }
    END { exit !(found && ok) }' "$log" || fail "$deck did not reach $stop ns; see $dir/$log"
}
value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
  fail "no $1 in $2"; }
evaluate() { awk "BEGIN { printf \"%.6f\", $1 }"; }
minutes_since() { awk -v s="$(( $(date +%s) - $1 ))" 'BEGIN { printf "%.2f", s / 60 }'; }

half=$(evaluate "$vdd / 2")
middle=$(evaluate "$vdd / 2")
top=$(evaluate "$vdd - $window_v")

# Write the deck header; the shunt keeps nodes behind off devices from floating
cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option method=trap rshunt=1e10
EOF

# Measure the sampler clock pin's charge over a rising edge
cat > sampler.sp <<EOF
* spur: sampler flip-flop clock pin charge
.include "$dir/common.inc"
xsampler 0 vdd clk 0 qn DFFHQNx1_ASAP7_75t_R
vsup vdd 0 pwl(0 0 100p {vdd})
vclk clk 0 pulse(0 {vdd} 300p 25p 25p 200p 450p)
.control
* the kit flip-flop has no DC operating point here, so start from 0 V
tran 0.5p 1000p 0 0.5p uic
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
meas tran charge integ i(vclk) from=740p to=900p
let sampler_cin = -charge / $vdd
print sampler_cin
quit
.endc
.end
EOF
spice sampler.sp 1
sampler_cin=$(value sampler_cin sampler.log)
awk -v c="$sampler_cin" 'BEGIN { exit !(c > 0.05e-15 && c < 5e-15) }' || fail "sampler clock pin $sampler_cin F is out of range"
echo "sampler_cin_ff = $(evaluate "$sampler_cin * 1e15")"

# Run the ring: band code and vctrl step from span to span, each span's first whole n0 period after
# 0.1 ns of settling gives its frequency. Schedule lines are 'band vctrl_v length_ns'. The run starts
# from 0 V with the supply ramped in 0.1 ns and ring_start high until 0.3 ns: the latched ring has no
# reliable operating point. Each phase buffer drives a capacitor of a sampler clock pin's charge: ten
# kit flip-flops there took the gain pair's run from 5 s to 16 s (tt, 2026-12-22).
ring_run() {  # name, schedule
  local name=$1 schedule=$2 stop
  awk -v first=0.7 -v ramp=0.01 -v vdd="$vdd" -v name="$name" '
    { band[NR] = $1; vc[NR] = $2; len[NR] = $3 }
    END {
      t = first
      for (k = 1; k <= NR; k++) { start[k] = t; t += len[k] }
      printf "%.4f\n", t > (name ".stop")
      for (k = 1; k <= NR; k++) printf "%.6e %.6e\n", start[k] * 1e-9, (start[k] + len[k]) * 1e-9 > (name ".spans")
      line = "vctrl vctrl 0 pwl(0 " vc[1]
      for (k = 2; k <= NR; k++) line = line sprintf(" %.4fn %s %.4fn %s", start[k], vc[k - 1], start[k] + ramp, vc[k])
      print line ")" > (name ".pwl")
      for (bit = 0; bit < 4; bit++) {
        level = int(band[1] / 2 ^ bit) % 2
        line = "vb" bit " b" bit " 0 pwl(0 0 0.1n " level * vdd
        for (k = 2; k <= NR; k++) {
          before = int(band[k - 1] / 2 ^ bit) % 2; after = int(band[k] / 2 ^ bit) % 2
          if (before != after) line = line sprintf(" %.4fn %s %.4fn %s", start[k], before * vdd, start[k] + ramp, after * vdd)
        }
        print line ")" > (name ".pwl")
      }
    }' "$schedule"
  stop=$(cat "$name.stop")
  {
    echo "* spur: ring frequency against band and vctrl ($name)"
    echo ".include \"$dir/common.inc\""
    echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring"
    echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf"
    echo "xdiv divclk 0 fdiv vdd 0 div16"
    for k in 0 1 2 3 4 5 6 7 8 9; do echo "csampler$k ph$k 0 $sampler_cin"; done
    echo "vsup vdd 0 pwl(0 0 0.1n {vdd})"
    echo "vstart ring_start 0 pwl(0 0 0.1n {vdd} 0.3n {vdd} 0.32n 0)"
    cat "$name.pwl"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p ${stop}n 0 ${ring_step_ps}p uic"
    echo "let end_time = time[length(time)-1]"
    echo "echo \"end_time = \$&end_time\""
    echo "wrdata $name.txt v(n0)"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name.sp" "$stop"
  "$meas" spans --wave "$name.txt" --col 'v(n0)' --level "$half" --spans "$name.spans" --settle 0.1e-9 \
    > "$name.freq" || fail "no frequency for a span of $name"
  [ "$(awk 'NR > 1' "$name.freq" | wc -l)" -eq "$(wc -l < "$schedule")" ] || fail "$name.freq is short"
  paste -d ' ' "$schedule" <(awk -F, 'NR > 1 { print $2 }' "$name.freq") > "$name.points"
}
# Size a span: 0.1 ns to settle, then two periods with 20 % in hand, for an edge and a whole period
span() { evaluate "0.12 + 2.4 * $1"; }

# Find the band that reaches the target nearest the window's middle
# The period grows about linearly with the band code; bands 0 and 15 at the middle place the target.
printf '0 %s 0.8\n15 %s 1.1\n' "$middle" "$middle" > probe.schedule
ring_run probe probe.schedule
period0=$(awk 'NR == 1 { print 1 / $4 }' probe.points)
period15=$(awk 'NR == 2 { print 1 / $4 }' probe.points)
estimate=$(awk -v p0="$period0" -v p15="$period15" -v t="$target_ghz" 'BEGIN { printf "%.3f", 15 * (1 / t - p0) / (p15 - p0) }')
lower=$(awk -v b="$estimate" 'BEGIN { b = int(b); print (b < 0) ? 0 : (b > 14) ? 14 : b }')
say "middle $middle V: band 0 $(evaluate "1 / $period0") GHz, band 15 $(evaluate "1 / $period15") GHz; target near band $estimate"

# Measure the two bands around the estimate on each side of the middle, then a neighbour while they miss it
low=$(evaluate "$middle - $search_step_v")
high=$(evaluate "$middle + $search_step_v")
bands="$lower $((lower + 1))"
: > search.points
for round in 1 2 3; do
  : > "search$round.schedule"
  for band in $bands; do
    length=$(span "$(evaluate "$period0 + ($period15 - $period0) * $band / 15")")
    if [ $((band % 2)) -eq 0 ]; then points="$low $high"; else points="$high $low"; fi
    for vc in $points; do echo "$band $vc $length" >> "search$round.schedule"; done
  done
  ring_run "search$round" "search$round.schedule"
  cat "search$round.points" >> search.points
  # Pick the band: each band's lock voltage by the chord through its two points, nearest the middle wins
  "$meas" lock-point --points search.points --target-ghz "$target_ghz" --middle "$middle" > search.out 2> search.err ||
    { cat search.err >&2; fail "no band reaches $target_ghz GHz across the middle (search.points)"; }
  [ "$(value bracketed search.out)" = 1 ] && break
  bands=$(value next_band search.out)
  say "bands $(awk '{ print $1 }' search.points | sort -un | tr '\n' ' ')miss the middle; band $bands next"
done
[ "$(value bracketed search.out)" = 1 ] || fail "three search runs found no bands around the middle"
band=$(value band search.out)
chord_vctrl=$(value lock_vctrl_v search.out)
awk -v v="$chord_vctrl" -v lo="$window_v" -v hi="$top" 'BEGIN { exit !(v > lo && v < hi) }' ||
  fail "band $band reaches $target_ghz GHz at $chord_vctrl V, outside the window"
say "band $band reaches $target_ghz GHz at $chord_vctrl V by the search's chord"

# Measure the local gain at two voltages around lock in that band
gain_low=$(evaluate "$chord_vctrl - $gain_step_v")
gain_high=$(evaluate "$chord_vctrl + $gain_step_v")
length=$(span 0.25)
printf '%s %s %s\n%s %s %s\n' "$band" "$gain_low" "$length" "$band" "$gain_high" "$length" > gain.schedule
ring_run gain gain.schedule
"$meas" lock-point --points gain.points --target-ghz "$target_ghz" > gain.out 2> gain.err ||
  { cat gain.err >&2; fail "no lock point from the gain pair (gain.points)"; }
kvco=$(value kvco_ghz_per_v gain.out)
lock_vctrl=$(value lock_vctrl_v gain.out)
[ "$(value lock_inside gain.out)" = 1 ] ||
  fail "the gain pair $gain_low, $gain_high V does not hold the lock voltage $lock_vctrl V"
echo "band = $band"
echo "kvco_ghz_per_v = $kvco"
echo "lock_vctrl_v = $lock_vctrl"

# Look up the trim the logic picks for the band at 250 MHz
trim=$(awk -v row="$ref_range" -v band="$band" '
  /localparam logic \[1:0\] TRIM_TABLE/ { on = 1 }
  on { while (match($0, /2'"'"'b[01][01]/)) { code[n++] = substr($0, RSTART + 3, 2); $0 = substr($0, RSTART + RLENGTH) } }
  on && /};/ { on = 0 }
  END { if (n != 48) exit 1; c = code[16 * row + band]; print 2 * substr(c, 1, 1) + substr(c, 2, 1) }' "$root/rtl/nsk_pkg.sv") ||
  fail "cannot read TRIM_TABLE from rtl/nsk_pkg.sv"
echo "trim = $trim"
say "trim $trim for band $band at $ref_mhz MHz (TRIM_TABLE row $ref_range)"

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
  echo "xpfd ref_clk fdiv pfd_en up upb dn dnb vdd 0 pfd"
  echo "xcp up upb dn dnb vctrl ibias t0 t1 0 vmid vdd 0 cp"
  echo "xlpf vctrl 0 lpf"
  echo "xbias vdd ibias vmid vdd 0 bias"
  echo "xtwin vctrl b0 b1 b2 b3 fdiv vdd 0 ring_div_twin f_nominal_ghz=$target_ghz start_cycles=$start_cycles"
  echo "vsup vdd 0 {vdd}"
  echo "vt0 t0 0 {$((trim & 1))*vdd}"
  echo "vt1 t1 0 {$((trim >> 1))*vdd}"
  for k in 0 1 2 3; do echo "vb$k b$k 0 {$((band >> k & 1))*vdd}"; done
  echo "ven_pfd pfd_en 0 pwl(0 0 $(evaluate "$first - 1")n 0 $(evaluate "$first - 0.98")n {vdd})"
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
