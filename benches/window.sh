#!/usr/bin/env bash
# Window bench: the pulse-width window's threshold with fdiv leading and lagging, against the widest pulse
# in lock, and its cut on a lone DN pulse (design review R23, R24)
#
# refbuf, pfd and pwin with the pump's switch gates on the detector's outputs, hold high; the decks and
# the sweeps are benches/window_deck.sh's (win_measure), shared with the model bench's characterisation.
# A coarse sweep puts fb 110 to 270 ps behind ref (lag) in 40 ps steps, one reference cycle each; fine
# sweeps then step 10 ps across the pair of coarse offsets where wide flips, with fb behind ref and with fb
# ahead of it (lead). A window is the mean pulse width (up OR dn at vdd/2) of the last narrow and the first
# wide cycle, placed within 5 ps. The offset-0 cycle that opens the lag deck gives the reset pulse (the
# shorter of up and dn); one in the cut deck, after a wide pulse, must read narrow (the lock's pulse clocks
# the window flip-flop).
#
# Prints reset_pulse_ps, window_lead_ps, window_lag_ps, widest_lock_ps (reset pulse + 20 ps static phase
# error limit + 100 ps reference step), lock_margin_ps (least window less widest_lock), slip_cycles
# (widest window less the reset pulse, over the 4 ps a cycle of a 0.1 % slip at 250 MHz), cut_ok.
# A sweep in which wide does not flip from 0 to 1, or a lock pulse after wide ones that does not read
# narrow, prints slip_cycles = 1000 and lock_margin_ps = -1000: a threshold outside the sweep never passes.
#
# Cut: a deck of 600 ps lead cycles at hold high and at hold low. cut_ok is 1 when the one at
# hold high has its DN pulse ended well before the same pulse at hold low and no UP pulse (the detector held
# reset, pump off, the reference edge lost), the last narrow lead cycle has its DN pulse to the reference
# edge and its UP pulse, and the hold-low cycle has its UP pulse.
set -euo pipefail

bench=window
source "$PWD/benches/bench_lib.sh"

cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option method=trap rshunt=1e10
EOF
win_include=$dir/common.inc
source "$root/benches/window_deck.sh"

# limits of lock: the specification's static phase error limit and the reference step in lock
phase_error_limit_ps=20
reference_step_ps=100
slip_ps_per_cycle=4

# Cut deck: 600 ps lead at hold high (cut) and at hold low (uncut, wide), then an offset-0 cycle that must
# read narrow after the wide one (the lock's pulse clocks the window flip-flop). The cut acts one window
# and its latency after the DN pulse starts, about 500 ps at ss (the 450 ps lead of a first try was cut
# after its reference edge there), hence 600 ps, 1.25 ns cycles and a first edge at 1.5 ns.
cut_offsets="600,600,0"
(
  win_period_ns=1.25 win_lead_max_ns=0.6 win_first_ns=1.5
  win_deck cut "lead" "$cut_offsets" "1,0,1"
  spice cut.sp "$win_stop_ns"
  win_read cut "$cut_offsets" "$half"
)

# Thresholds and the reset pulse (benches/window_deck.sh)
win_measure spice "$half"
[ "$win_reset_ps" != nan ] || fail "no reset pulse in the lag deck's offset-0 cycle (see $dir/lag.cycles)"
reset_pulse=$win_reset_ps
lead_found=$([ "$win_lead_ps" != nan ] && echo 1 || echo 0)
lag_found=$([ "$win_lag_ps" != nan ] && echo 1 || echo 0)
lead_window=$win_lead_ps
lag_window=$win_lag_ps
# The lock pulse after a wide one: the cut deck's third cycle must read narrow
narrow_after=$(awk 'NR == 3 { print ($6 == 0 && $3 != "nan") ? 1 : 0 }' cut.cycles)
[ "$narrow_after" = 1 ] || say "the reset pulse after a wide pulse did not read narrow (see $dir/cut.cycles)"
widest=$(evaluate "$reset_pulse + $phase_error_limit_ps + $reference_step_ps")
echo "window_lead_found = $lead_found"
echo "window_lag_found = $lag_found"
echo "narrow_after_wide = $narrow_after"
echo "reset_pulse_ps = $reset_pulse"
echo "widest_lock_ps = $widest"
if [ "$lead_found" = 1 ] && [ "$lag_found" = 1 ] && [ "$narrow_after" = 1 ]; then
  echo "window_lead_ps = $lead_window"
  echo "window_lag_ps = $lag_window"
  awk -v a="$lead_window" -v b="$lag_window" -v w="$widest" -v r="$reset_pulse" -v s="$slip_ps_per_cycle" 'BEGIN {
    lo = (a < b) ? a : b; hi = (a > b) ? a : b
    printf "lock_margin_ps = %.2f\nslip_cycles = %.2f\n", lo - w, (hi - r) / s }'
else
  echo "lock_margin_ps = -1000"
  echo "slip_cycles = 1000"
fi

# A run that found no lead threshold has no lead sweep to read: the narrow check then fails
[ -f lead_fine.cycles ] || : > lead_fine.cycles
# Cut check (k offset width up dn wide): at hold high (the cut deck's first cycle) the 600 ps DN pulse
# ends at least 20 ps before the same pulse at hold low (its second cycle) and no UP pulse follows; at hold
# low the UP pulse is there; the last narrow cycle of the fine lead sweep keeps its DN pulse to the
# reference edge and its UP pulse
awk 'NR == FNR { if (FNR == 1) { cut_dn = $5; cut_up = $4 } if (FNR == 2) { free_dn = $5; free_up = $4 } next }
  $6 == 0 && !wide { narrow = ($5 >= $2 && $4 > 5) }
  $6 == 1 { wide = 1 }
  END { cut = (cut_up < 1 && cut_dn < free_dn - 20); held = (free_up > 5)
    printf "cut_ok = %d\n", (cut && narrow && held) ? 1 : 0
    printf "# window: cut %d (dn %.1f ps against %.1f ps at hold low), narrow uncut %d, hold low uncut %d\n", cut, cut_dn, free_dn, narrow, held > "/dev/stderr" }' cut.cycles lead_fine.cycles
echo "bench_minutes = $(minutes_since "$started")"
