#!/usr/bin/env bash
# Loop runs on transistors and their comparison with the model
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
dir=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
meas=$root/build/meas/nskmeas
model=${NSKMODEL:-$root/build/model/nskmodel}
tables=$dir/tables

# The whole transistor deck runs at tt; ss and ff take the split unless LOOP_MODE=full (make loop-full)
mode=${LOOP_MODE:-$([ "$corner" = tt ] && echo full || echo split)}
ref_mhz=250
period_ns=4
initial_error_ps=500
offset_ps=150
step_ps=100
tolerance_ps=25
hold=16
end_hold=4
# The window starts where every 16-cycle mean of the model's error is within tail_ps of its end value: 4 ps
# since the pulse-width window made the whole deck slower (cycle 45 at tt against 53 at 2 ps; note
# loop-window-tail). What the tail adds has the sign of the loop's own error, so the figure reads high.
tail_ps=4
short_cycles=10
deck_step_ps=2.5
twin_step_ps=5

say() { printf '# loop: %s\n' "$*" >&2; }
fail() { printf 'loop: %s\n' "$*" >&2; exit 1; }
for tool in "$meas" "$model"; do [ -x "$tool" ] || fail "$tool is missing; run make test first"; done
[ -d "$tables" ] || fail "no tables in $tables; benches/pll.sh writes them first"
[ -f "$dir/char.env" ] || fail "no char.env in $dir; benches/pll.sh writes it first"
[ "$mode" = full ] || [ "$mode" = split ] || fail "LOOP_MODE must be full or split, not $mode"
cd "$dir"
started=$(date +%s)

# Read the characterisation
# shellcheck disable=SC1091
. ./char.env
for name in vdd vmid phase_cin lock_band lock_vctrl reset_trim refbuf_delay_ps; do
  [ -n "${!name:-}" ] || fail "char.env has no $name"
done
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
band_bits=("$((lock_band & 1))" "$((lock_band >> 1 & 1))" "$((lock_band >> 2 & 1))" "$((lock_band >> 3 & 1))")
trim_bits=("$((reset_trim & 1))" "$((reset_trim >> 1 & 1))")
say "$corner, $mode: band $lock_band, trim $reset_trim, vctrl $lock_vctrl V"
echo "mode_full = $([ "$mode" = full ] && echo 1 || echo 0)"

# Run one deck; check that it ran to its end
spice() {  # deck, end time in ns
  local deck=$1 stop=$2 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    tail -n 20 "$log" >&2; fail "ngspice failed on $deck; see $dir/$log"
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$log"; then
    grep -iE 'error|aborted|too small' "$log" | head -n 5 >&2; fail "$deck stopped early; see $dir/$log"
  fi
  awk -v stop="$stop" '$1 == "end_time" && $2 == "=" { found = 1; ok = $3 >= stop * 0.999e-9 }
    END { exit !(found && ok) }' "$log" || fail "$deck did not reach $stop ns; see $dir/$log"
}
value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
  fail "no $1 in $2"; }
# Print a run's figure under the row's name; a figure the run could not measure stays unprinted
figure() {  # row name, run name, file
  local found
  if found=$(awk -v name="$2_$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$3"); then
    echo "$1 = $found"
  else
    say "$1 not measured by the $2 run"
  fi
}
minutes_since() { awk -v s="$(( $(date +%s) - $1 ))" 'BEGIN { printf "%.1f", s / 60 }'; }
ns() { awk "BEGIN { printf \"%.6f\", $1 }"; }

# Size the runs from the model's response to the starting error and to the step
"$model" step --tables "$tables" --ref-mhz "$ref_mhz" --band "$lock_band" --trim "$reset_trim" \
  --vctrl "$lock_vctrl" --step-ps "-$initial_error_ps" --cycles 400 --out model_start.csv > model_start.log 2>&1 ||
  { cat model_start.log >&2; fail "nskmodel step failed (start)"; }
"$model" step --tables "$tables" --ref-mhz "$ref_mhz" --band "$lock_band" --trim "$reset_trim" \
  --vctrl "$lock_vctrl" --step-ps "$step_ps" --cycles 200 --out model_step_long.csv > model_step_long.log 2>&1 ||
  { cat model_step_long.log >&2; fail "nskmodel step failed (step)"; }
# tail: first cycle from which every window of hold cycles has its mean within tail_ps of the end value
# The static phase error is that mean, so the criterion bounds what the zero's tail adds to the figure; the
# window's first edge sits further out (at tt 3.3 ps for a 1.8 ps mean).
tail_cycles=$(awk -F, -v tail="$tail_ps" -v hold="$hold" '/^#/ || $1 == "cycle" { next }
  $1 >= 0 { n = $1 + 0; e[n] = $2 + 0; if (n > last) last = n }
  END {
    for (n = last - hold + 1; n >= 0; n--) {
      mean = 0; for (k = n; k < n + hold; k++) mean += e[k] - e[last]; mean /= hold
      if (mean > tail || -mean > tail) break
    }
    print n + 1
  }' model_start.csv)
# settling of the step: first cycle after which the error stays within half the tolerance
settle_cycles=$(awk -F, -v band="$tolerance_ps" '/^#/ || $1 == "cycle" { next }
  $1 < 0 { base += $2; count++; next }
  { n = $1 + 0; e[n] = $2 + 0; if (n > last) last = n }
  END { if (count) base /= count; for (n = last; n >= 0 && (e[n] - base) ^ 2 < (band / 2) ^ 2; n--) ; print n + 1 }' model_step_long.csv)
awk -v t="$tail_cycles" -v s="$settle_cycles" 'BEGIN { exit !(t > 0 && t < 390 && s > 0 && s < 190) }' ||
  fail "the model does not settle: tail $tail_cycles, step $settle_cycles cycles"
window_cycle=$tail_cycles
step_cycle=$((window_cycle + hold))
# The run ends at the first settled edge: the end hold's edges lie inside the settled response
after_cycles=$((settle_cycles + 1))
[ "$after_cycles" -gt "$end_hold" ] || fail "the step settles in $settle_cycles cycles, under the end hold"
residual=$(awk -F, -v from="$window_cycle" -v to="$step_cycle" '/^#/ || $1 == "cycle" { next }
  $1 >= 0 { n = $1 + 0; e[n] = $2 + 0; if (n > last) last = n }
  END { for (n = from; n < to; n++) s += e[n] - e[last]; printf "%.3f", s / (to - from) }' model_start.csv)
say "model: window mean within $tail_ps ps of its end value from cycle $tail_cycles, step settled in $settle_cycles cycles"
echo "model_tail_cycles = $tail_cycles"
echo "model_window_residual_ps = $residual"
echo "model_step_settle_cycles = $settle_cycles"

# Write the deck header: corner, leaves, loop
# A 10 Gohm shunt on every node lets bias_en's edge pass (timestep too small without it), under
# 0.1 nA a node; chgtol 1e-17 keeps the detector's stack nodes in the step control.
cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/analog/pll.sp"
.option method=trap rshunt=1e10 chgtol=1e-17
EOF

# Settle bias, pump and filter at a start voltage and keep their node voltages
settle() {  # start vctrl, name
  cat > "$2.sp" <<EOF
* loop: bias and pump settled with vctrl at $1 V
.include "$dir/common.inc"
xbias en ibias vmid vdd 0 bias
xcp 0 vdd 0 vdd vctrl ibias t0 t1 0 vmid vdd 0 cp
xlpf vctrl 0 lpf
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.02n {vdd})
vt0 t0 0 {${trim_bits[0]}*vdd}
vt1 t1 0 {${trim_bits[1]}*vdd}
.ic v(vctrl)=$1 v(xlpf.zero)=$1
.control
tran 1p 300n 0 20p
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
meas tran vctrl_settled find v(vctrl) at=300n
wrnodev $2.ic
quit
.endc
.end
EOF
  spice "$2.sp" 300
  grep -q '^\.ic' "$2.ic" || fail "$2.sp wrote no node voltages"
  settled=$(value vctrl_settled "$2.log")
  say "$2: vctrl after settling $settled V"
}

# Reference source: 0 to vdd, 20 ps 10-90 % edges through 1 kohm, later by step_ps from a time on
reference() {  # first edge ns, stop ns, step time ns (empty: none)
  awk -v first="$1" -v period="$period_ns" -v stop="$2" -v step="${3:-1e9}" -v delay="$step_ps" '
    BEGIN {
      printf "vref ref_src 0 pwl(0 0"
      edge = 0.025
      for (n = 0; ; n++) {
        t = first + n * period + (first + n * period >= step ? delay / 1000 : 0)
        if (t - edge / 2 > stop) break
        printf " %.6fn 0 %.6fn {vdd} %.6fn {vdd} %.6fn 0", t - edge / 2, t + edge / 2,
          t + period / 2 - edge / 2, t + period / 2 + edge / 2
      }
      print ")"
    }'
  echo "rsource ref_src ref_in 1k"
}

# Whole transistor deck: the pll with every leaf, phases loaded by the phase load (benches/phase_load.sh)
whole_deck() {  # name, start ic, stop ns, first reference edge ns (empty: none), step ns, columns
  local name=$1 ic=$2 stop=$3 first=$4 step=$5 columns=$6
  {
    echo "* loop: whole transistor deck ($name)"
    echo ".include \"$dir/common.inc\""
    # hold_en low: the logic's step comparison runs with the window's cut off (the model's fixed-logic
    # runs keep hold_en low too); wide is loaded by a wire to the logic
    echo "xpll ref_in en preset pfd_en hold_en div_rst ring_start t0 t1 b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 fdiv wide vctrl vdd 0 pll"
    echo "vhold_en hold_en 0 0"
    echo "cw_wide wide 0 {cwire*cscale}"
    for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $phase_cin"; done
    echo "vsup vdd 0 {vdd}"
    echo "ven en 0 {vdd}"
    echo "vpreset preset 0 0"
    echo "vt0 t0 0 {${trim_bits[0]}*vdd}"
    echo "vt1 t1 0 {${trim_bits[1]}*vdd}"
    for k in 0 1 2 3; do echo "vb$k b$k 0 {${band_bits[$k]}*vdd}"; done
    # ring held in its start snapshot to 0.3 ns, divider in reset to 1 ns
    echo "vstart ring_start 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)"
    echo "vrst div_rst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)"
    if [ -n "$first" ]; then
      local enable
      enable=$(ns "$first - 1.0")
      echo "ven_pfd pfd_en 0 pwl(0 0 ${enable}n 0 $(ns "$enable + 0.02")n {vdd})"
      reference "$first" "$stop" "$step"
    else
      echo "ven_pfd pfd_en 0 0"
      echo "vref ref_in 0 0"
    fi
    # The deck has no reliable operating point (latches, ring, detector): it starts from the settled
    # bias, pump and filter and 0 V elsewhere. The supply's own start value must come along, or each
    # capacitor to vdd (the pump's 1 pF servo hold) starts charged to its node voltage less 0 V and
    # jumps by vdd at the first step.
    sed -n 's/^\.ic v(\(xbias\.\|xcp\.\|xlpf\.\|vmid)\|ibias)\)/.ic v(xpll.\1/p
      /^\.ic v(\(vdd\|en\|t0\|t1\|vctrl\))/p' "$ic"
    # trtol 30: the mean step over the tt deck's first 20 ns is 2.25 ps (1.98 ps at trtol 20, 1.3 ps on
    # the ring's edges at the default 7); those 20 ns run 1.28 times faster than at trtol 20, and the
    # edges move by under 0.5 ps, a drift the loop takes out. trtol 40 stops at the ring's release
    # (timestep too small).
    echo ".option trtol=30"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1p ${stop}n 0 ${deck_step_ps}p uic"
    echo "let end_time = time[length(time)-1]"
    echo "echo \"end_time = \$&end_time\""
    echo "wrdata $name.txt $columns"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# First divided edge of the whole deck, detector held, late enough for its reference edge
# The detector is enabled 1 ns before the reference edge, and after the divider's release at 1 ns.
# The first run stops at 4 ns, which holds the first divided edge; a second one to 7.5 ns takes the next.
first_divided_edge() {  # start ic, lead of the reference edge in ps; prints the time in ns
  local stop edge=
  for stop in 4 7.5; do
    whole_deck first "$1" "$stop" "" "" "v(fdiv)"
    spice first.sp "$stop"
    edge=$("$meas" edges --wave first.txt --col 'v(fdiv)' --level "$half" --edge rise |
      awk -v lead="$2" -v buffer="$refbuf_delay_ps" '$1 * 1e9 - (lead + buffer) / 1000 > 2.1' | head -n 1)
    [ -z "$edge" ] || break
  done
  [ -n "$edge" ] || fail "no fdiv edge late enough in the first 7.5 ns"
  ns "$edge * 1e9"
}

# Judge lock, static error, power and the step's agreement with the model
judge() {  # wave, run name, reference column, fb column, fb level, first reference edge ns
  local wave=$1 run=$2 ref=$3 fb=$4 fb_level=$5 first=$6
  "$meas" loop --wave "$wave" --ref "$ref" --fb "$fb" --fb-level "$fb_level" \
    --supply 'i(vsup)' --vdd "$vdd" --level "$half" --tol-ps "$tolerance_ps" --hold "$hold" \
    --end-hold "$end_hold" --window-from "$(ns "$first + ($window_cycle - 0.5) * $period_ns")e-9" \
    --step-at "$(ns "$first + ($step_cycle - 0.5) * $period_ns")e-9" --edges-out "${run}_edges.csv" > "$run.out"
  # The model runs the same start, window and step, so the zero's tail in the window and after the step
  # is in both responses
  "$model" step --tables "$tables" --ref-mhz "$ref_mhz" --band "$lock_band" --trim "$reset_trim" \
    --vctrl "$lock_vctrl" --start-ps "-$initial_error_ps" --start-cycles "$step_cycle" --before-cycles "$hold" \
    --step-ps "$step_ps" --cycles "$after_cycles" --out model_step.csv > model_step.log 2>&1 ||
    { cat model_step.log >&2; fail "nskmodel step failed"; }
  : > "${run}_step.out"
  "$meas" step-compare --measured "${run}_edges.csv" --model model_step.csv --step-ps "$step_ps" \
    --least-edges "$((after_cycles - 1))" > "${run}_step.out" ||
    say "no step comparison for the $run run (an unpaired edge or too few edges after the step)"
  # lock time from the first reference edge at the detector
  awk -v first="$first" -v buffer="$refbuf_delay_ps" '$1 == "lock_time_ns" { $3 = sprintf("%.3f", $3 - first - buffer / 1000) } 1' \
    "$run.out" "${run}_step.out" | sed "s/^/${run}_/"
}

# Twin's frequency: a monotone cubic (Fritsch and Carlson) through each band's points, straight beyond
twin_function() {  # osc.csv
  awk -F, '
    /^#/ || NF == 0 { next }
    !header { header = 1; next }
    { band = $1 + 0; n = count[band]++; x[band, n] = $2 + 0; y[band, n] = $3 + 0 }
    function piece(b, i,    h, d, c2, c3) {
      h = x[b, i + 1] - x[b, i]
      d = (y[b, i + 1] - y[b, i]) / h
      c2 = (3 * d - 2 * m[i] - m[i + 1]) / h
      c3 = (m[i] + m[i + 1] - 2 * d) / (h * h)
      return sprintf("(%.10g+(v-%.6g)*(%.10g+(v-%.6g)*(%.10g+(v-%.6g)*%.10g)))",
        y[b, i], x[b, i], m[i], x[b, i], c2, x[b, i], c3)
    }
    function curve(b,    n, i, text, a, c, r, t) {
      n = count[b]
      for (i = 0; i + 1 < n; i++) {
        if (!(x[b, i + 1] > x[b, i])) { print "band " b ": vctrl not increasing" > "/dev/stderr"; exit 1 }
        delta[i] = (y[b, i + 1] - y[b, i]) / (x[b, i + 1] - x[b, i])
      }
      m[0] = delta[0]; m[n - 1] = delta[n - 2]
      for (i = 1; i + 1 < n; i++) m[i] = (delta[i - 1] * delta[i] <= 0) ? 0 : 0.5 * (delta[i - 1] + delta[i])
      for (i = 0; i + 1 < n; i++) {
        if (delta[i] == 0) { m[i] = 0; m[i + 1] = 0; continue }
        a = m[i] / delta[i]; c = m[i + 1] / delta[i]
        if (a < 0) m[i] = 0
        if (c < 0) m[i + 1] = 0
        r = sqrt(a * a + c * c)
        if (r > 3) { t = 3 / r; m[i] = t * a * delta[i]; m[i + 1] = t * c * delta[i] }
      }
      text = sprintf("(v<%.6g)?(%.10g+(v-%.6g)*%.10g):", x[b, 0], y[b, 0], x[b, 0], m[0])
      for (i = 0; i + 1 < n; i++) text = text sprintf("(v<%.6g)?%s:", x[b, i + 1], piece(b, i))
      return "(" text sprintf("(%.10g+(v-%.6g)*%.10g)", y[b, n - 1], x[b, n - 1], m[n - 1]) ")"
    }
    END {
      if (!header) { print "empty table" > "/dev/stderr"; exit 1 }
      for (b = 0; b < 16; b++)
        if (count[b] < 2) { print "band " b " has fewer than 2 points" > "/dev/stderr"; exit 1 }
      line = ".func twin_freq_ghz(code, v) = "
      for (b = 0; b < 15; b++) line = line sprintf("(code<%.1f)?%s:", b + 0.5, curve(b))
      print line curve(15)
    }' "$1"
}

if [ "$mode" = full ]; then
  # Whole transistor deck from the preset band, vctrl at the model's lock voltage, 500 ps late
  settle "$lock_vctrl" settle
  fdiv_first=$(first_divided_edge settle.ic "$initial_error_ps")
  first=$(ns "$fdiv_first - $initial_error_ps / 1000 - $refbuf_delay_ps / 1000")
  stop=$(ns "$first + ($step_cycle - 1 + $after_cycles) * $period_ns + 1")
  step_at=$(ns "$first + ($step_cycle - 0.5) * $period_ns")
  say "whole deck to $stop ns, window from cycle $window_cycle, step at $step_at ns"
  whole_deck whole settle.ic "$stop" "$first" "$step_at" "v(xpll.ref_clk) v(fdiv) i(vsup) v(vctrl)"
  run_started=$(date +%s)
  spice whole.sp "$stop"
  echo "whole_simulated_ns = $stop"
  echo "whole_wall_minutes = $(minutes_since "$run_started")"
  judge whole.txt whole 'v(xpll.ref_clk)' 'v(fdiv)' "$half" "$first" | tee judged.out
  for name in locked static_phase_error_ps falling_edge_offset_ps power_mw lock_time_ns step_error_pct; do
    figure "$name" whole judged.out
  done
else
  # Settling run: transistor refbuf, pfd, cp, lpf and bias, the twin for ring and divider
  twin_function "$tables/osc.csv" > twin.func || fail "cannot fit the twin to $tables/osc.csv"
  settle "$lock_vctrl" settle
  first=3
  fdiv_first=$(ns "$first + $refbuf_delay_ps / 1000 + $initial_error_ps / 1000")
  start_cycles=$(awk -v t="$fdiv_first" 'BEGIN { c = 1 - 4.0 * t / 16; printf "%.9f", c - int(c) }')
  stop=$(ns "$first + ($step_cycle - 1 + $after_cycles) * $period_ns + 1")
  step_at=$(ns "$first + ($step_cycle - 0.5) * $period_ns")
  cat > settling.sp <<EOF
* loop: settling run, transistor refbuf, pfd, cp, lpf and bias with the ring and divider twin
.include "$dir/common.inc"
.include "$dir/twin.func"
.include "$root/beh/ring_div_twin.sp"
xrefbuf ref_in ref_clk vdd 0 refbuf
xpfd ref_clk fdiv pfd_en_pfd up upb dn dnb vdd 0 pfd
* the window as in analog/pll.sp, hold_en low as in the whole deck (the step comparison's fixed logic)
xpwin up dn ref_clk pfd_en 0 pfd_en_pfd wide vdd 0 pwin
cw_wide wide 0 {cwire*cscale}
xcp up upb dn dnb vctrl ibias t0 t1 0 vmid vdd 0 cp
xlpf vctrl 0 lpf
xbias en ibias vmid vdd 0 bias
xtwin vctrl b0 b1 b2 b3 fdiv vdd 0 ring_div_twin f_nominal_ghz=4.0 start_cycles=$start_cycles
vsup vdd 0 {vdd}
ven en 0 {vdd}
vt0 t0 0 {${trim_bits[0]}*vdd}
vt1 t1 0 {${trim_bits[1]}*vdd}
$(for k in 0 1 2 3; do echo "vb$k b$k 0 {${band_bits[$k]}*vdd}"; done)
ven_pfd pfd_en 0 pwl(0 0 $(ns "$first - 1")n 0 $(ns "$first - 0.98")n {vdd})
$(reference "$first" "$stop" "$step_at")
$(grep '^\.ic' settle.ic)
.control
set wr_singlescale
set wr_vecnames
tran 1p ${stop}n 0 ${twin_step_ps}p uic
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
wrdata settling.txt v(ref_clk) v(xtwin.sine) i(vsup) v(vctrl)
quit
.endc
.end
EOF
  say "settling run to $stop ns, window from cycle $window_cycle, step at $step_at ns"
  run_started=$(date +%s)
  spice settling.sp "$stop"
  echo "settling_simulated_ns = $stop"
  echo "settling_wall_minutes = $(minutes_since "$run_started")"
  judge settling.txt settling 'v(ref_clk)' 'v(xtwin.sine)' 0 "$first" | grep -v '^settling_power_mw' | tee judged.out
  vlock=$(awk -v from="$(ns "$first + ($window_cycle - 0.5) * $period_ns")" -v to="$step_at" \
    'NR == 1 { for (k = 1; k <= NF; k++) if ($k == "v(vctrl)") c = k; next }
     c && $1 * 1e9 >= from && $1 * 1e9 < to { if (n++) s += ($1 - t) * ($c + v) / 2; else t0 = $1; t = $1; v = $c }
     END { if (n > 1 && t > t0) printf "%.5f", s / (t - t0) }' settling.txt)
  [ -n "$vlock" ] || fail "no vctrl in the settling run's window"
  echo "settling_lock_vctrl_v = $vlock"

  # Ten reference cycles on transistors, started at the settling run's lock voltage, fdiv 150 ps late
  settle "$vlock" settle_short
  fdiv_first=$(first_divided_edge settle_short.ic "$offset_ps")
  first=$(ns "$fdiv_first - $offset_ps / 1000 - $refbuf_delay_ps / 1000")
  stop=$(ns "$first + $short_cycles * $period_ns + 1")
  whole_deck short settle_short.ic "$stop" "$first" "" "v(xpll.ref_clk) v(fdiv) v(xpll.divclk)"
  run_started=$(date +%s)
  spice short.sp "$stop"
  echo "short_simulated_ns = $stop"
  echo "short_wall_minutes = $(minutes_since "$run_started")"
  "$meas" correction --wave short.txt --ref 'v(xpll.ref_clk)' --fb 'v(fdiv)' --level "$half" \
    --from "$(ns "$first - 0.5")e-9" --cycles "$short_cycles" --clk 'v(xpll.divclk)' --ratio 16 \
    > short.out 2> short.err
  sed 's/^/short_/' short.out
  cat short.err >&2
  settling_locked=$(value settling_locked judged.out)
  count_ok=$(value count_ok short.out)
  correction_ok=$(value correction_ok short.out)
  echo "locked = $(awk -v a="$settling_locked" -v b="$count_ok" -v c="$correction_ok" 'BEGIN { print (a == 1 && b == 1 && c == 1) ? 1 : 0 }')"
  say "static_phase_error_ps, falling_edge_offset_ps, lock_time_ns and step_error_pct are the settling run's (twin of ring and divider)"
  for name in static_phase_error_ps falling_edge_offset_ps lock_time_ns step_error_pct; do
    figure "$name" settling judged.out
  done
fi
echo "loop_runs_wall_minutes = $(minutes_since "$started")"
