# Pulse-width window decks and their reading, sourced by the window bench (benches/window.sh) and by the
# model bench's characterisation (benches/characterise.sh)
#
# The sourcing script sets win_include (the deck header to include: kit models, kit cells and the leaf
# blocks) and runs the decks itself. win_deck writes a deck of reference cycles; win_read turns its
# waveform into one line a cycle; win_threshold finds the width at which wide flips.
#
# Deck: refbuf, pfd and pwin as analog/pll.sp wires them, each detector output loaded by a 4+4-fin
# inverter (the pump's largest switch gate, as in the pfd_pulse bench), en high from 0.3 ns. ref_in comes
# through 1 kohm, fb from a kit inverter driven by a source, both with 25 ps 0-100 % edges, as in the offset
# bench. Cycle k has its reference source edge at win_first_ns + k * win_period_ns and its fb source edge
# offset earlier (lead: fdiv leading, a DN pulse) or later (lag: an UP pulse). hold follows a list of 0/1
# a cycle. A cycle's pulse (up OR dn) must end, and the window's delay line settle, within the cycle:
# 1.25 ns holds a 400 ps offset and a window up to 450 ps.
win_period_ns=1.0
win_first_ns=1.0
win_edge_ns=0.025
# wide is read this long after the cycle's reference source edge (a window up to 450 ps after a lag
# pulse's start, and before the next lead pulse, 400 ps ahead of its reference edge, can start)
win_sample_ns=0.5
# a cycle is read from this long before its reference source edge to the next cycle's start
win_lead_max_ns=0.45
# 5 ps maximum step: at 10, 20 and 50 ps some runs stopped (timestep too small at xrefbuf.mid, the 1 kohm
# input) at tt and ss; at 5 ps a seven-cycle lag deck at ss ran to its end in 18 s (hand runs, 2026-12-23)
win_step_ps=${WINDOW_STEP_PS:-5}

# Write a deck: name, direction (lead or lag), offsets in ps (comma list), holds (comma list of 0/1)
win_deck() {
  local name=$1 direction=$2 offsets=$3 holds=$4
  local count stop
  count=$(awk -v s="$offsets" 'BEGIN { print split(s, a, ",") }')
  stop=$(awk -v f="$win_first_ns" -v p="$win_period_ns" -v n="$count" 'BEGIN { printf "%.6f", f + n * p }')
  {
    echo "* window ($name): refbuf, pfd and pwin, fb ${direction}ing ref by the offsets, one a cycle"
    echo ".include \"$win_include\""
    echo ".option chgtol=1e-17"
    echo "xrefbuf ref_in ref_clk vdd 0 refbuf"
    echo "xpfd ref_clk fb pfd_en_pfd up upb dn dnb vdd 0 pfd"
    echo "xpwin up dn ref_clk pfd_en hold pfd_en_pfd wide vdd 0 pwin"
    # the pump's switch gates
    for out in up upb dn dnb; do
      echo "n${out}_p ${out}_l $out vdd vdd pmos_rvt l=20n nfin=4"
      echo "n${out}_n ${out}_l $out 0 0 nmos_rvt l=20n nfin=4"
    done
    echo "rsource ref_src ref_in {1k*rscale}"
    echo "cw_ref_in ref_in 0 {cwire*cscale}"
    echo "xfb 0 vdd fb_src fb INVx1_ASAP7_75t_R"
    echo "cw_fb fb 0 {cwire*cscale}"
    echo "cw_wide_load wide 0 {2*cwire*cscale}"
    echo "vsup vdd 0 pwl(0 0 0.1n {vdd})"
    echo "ven pfd_en 0 pwl(0 0 0.3n 0 0.32n {vdd})"
    awk -v first="$win_first_ns" -v period="$win_period_ns" -v edge="$win_edge_ns" -v dir="$direction" \
      -v offsets="$offsets" -v holds="$holds" 'BEGIN {
      n = split(offsets, offset, ","); split(holds, hold, ",")
      sign = (dir == "lead") ? -1 : 1
      ref = "vref ref_src 0 pwl(0 0"; fb = "vfb fb_src 0 pwl(0 {vdd}"
      # hold low until 0.3 ns clears the cut; each cycle then sets it half a period before its edges
      h = "vhold hold 0 pwl(0 0 0.3n 0"; level = 0
      for (k = 0; k < n; k++) {
        t = first + k * period
        ref = ref sprintf(" %.6fn 0 %.6fn {vdd} %.6fn {vdd} %.6fn 0", t - edge / 2, t + edge / 2, t + period / 2 - edge / 2, t + period / 2 + edge / 2)
        f = t + sign * offset[k + 1] / 1000
        fb = fb sprintf(" %.6fn {vdd} %.6fn 0 %.6fn 0 %.6fn {vdd}", f - edge / 2, f + edge / 2, f + period / 2 - edge / 2, f + period / 2 + edge / 2)
        th = t - period / 2
        if (hold[k + 1] + 0 != level) {
          h = h sprintf(" %.6fn %s %.6fn %s", th, level ? "{vdd}" : "0", th + 0.02, hold[k + 1] ? "{vdd}" : "0")
          level = hold[k + 1] + 0
        }
      }
      print ref ")"; print fb ")"; print h ")" }'
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1p ${stop}n 0 ${win_step_ps}p uic"
    echo "let end_time = time[length(time)-1]"
    echo "echo \"end_time = \$&end_time\""
    echo "wrdata $name.txt v(up) v(dn) v(wide) v(ref_clk) v(fb)"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  win_stop_ns=$stop
}

# Read a deck's waveform: name, offsets (comma list), half supply. Writes name.cycles with one line a
# cycle: k offset_ps width_ps up_ps dn_ps wide, where width is up OR dn from its first rise to its last
# fall at vdd/2, up and dn each one's time high in the cycle, wide its level at the sampling time
win_read() {
  awk -v first="$win_first_ns" -v period="$win_period_ns" -v sample="$win_sample_ns" -v offsets="$2" \
    -v half="$3" -v lead="$win_lead_max_ns" 'BEGIN { n = split(offsets, offset, ","); start = first - lead - 0.01 }
    NR == 1 { next }
    { t = $1 * 1e9; k = int((t - start) / period)
      if (k < 0 || k >= n) { pt = t; pu = $2; pd = $3; next }
      a = ($2 > $3) ? $2 : $3; pa = (pu > pd) ? pu : pd
      if (pt != "" && int((pt - start) / period) == k) {
        if (pa < half && a >= half && !(k in rise)) rise[k] = pt + (half - pa) / (a - pa) * (t - pt)
        if (pa >= half && a < half) fall[k] = pt + (half - pa) / (a - pa) * (t - pt)
        if (pu >= half) up[k] += t - pt
        if (pd >= half) dn[k] += t - pt
        ts = first + k * period + sample
        if (pt < ts && t >= ts) wide[k] = ($4 >= half) ? 1 : 0
      }
      pt = t; pu = $2; pd = $3 }
    END { for (k = 0; k < n; k++) {
        w = (k in rise && k in fall && fall[k] > rise[k]) ? sprintf("%.2f", (fall[k] - rise[k]) * 1000) : "nan"
        printf "%d %s %s %.2f %.2f %s\n", k, offset[k + 1], w, up[k] * 1000, dn[k] * 1000, (k in wide) ? wide[k] : "nan" } }' \
    "$1.txt" > "$1.cycles"
}

# Threshold of a sweep: file of cycles (only the sweep's lines, offsets rising), prints "lo hi narrow wide":
# the offsets (ps) and pulse widths (ps) of the last narrow and the first wide cycle. Cycles after the
# first wide one are not read (a DN pulse cut at the window may take the next cycle's edges). Fails when a
# cycle up to the first wide one has no pulse or no reading, when the first cycle is wide, or when no
# cycle is wide.
win_threshold() {
  awk '$3 == "nan" || $6 == "nan" { print "cycle " $1 " has no pulse or no wide reading" > "/dev/stderr"; bad = 1; exit }
    $6 == 0 { lo = $2; narrow = $3; seen = 1; next }
    $6 == 1 { if (!seen) { print "wide at the narrowest pulse of the sweep" > "/dev/stderr"; bad = 1; exit }
      hi = $2; wide = $3; found = 1; exit }
    END { if (bad) exit 1
      if (!found) { print "wide never flips" > "/dev/stderr"; exit 1 }
      printf "%s %s %s %s\n", lo, hi, narrow, wide }' "$1"
}

# Fine sweep between two offsets of a coarse one: name, direction, lo and hi offsets in ps, the command
# that runs a deck (called with the deck and its end time in ns), half supply, and 1 when the deck runs lo
# and hi too (else the coarse readings of lo and hi come as two lines "k offset width up dn wide" in
# win_bracket). Steps of a quarter of hi - lo; prints "lo hi narrow wide" as win_threshold.
win_fine() {
  local name=$1 direction=$2 lo=$3 hi=$4 runner=$5 half=$6 ends=$7 offsets
  offsets=$(awk -v lo="$lo" -v hi="$hi" 'BEGIN { for (k = 1; k <= 3; k++) printf "%s%g", (k > 1 ? "," : ""), lo + k * (hi - lo) / 4 }')
  [ "$ends" = 1 ] && offsets="$lo,$offsets,$hi"
  win_deck "$name" "$direction" "$offsets" "1,1,1,1,1"
  "$runner" "$name.sp" "$win_stop_ns"
  win_read "$name" "$offsets" "$half"
  if [ "$ends" = 1 ]; then
    win_threshold "$name.cycles"
  else
    { echo "$win_bracket" | head -n 1; cat "$name.cycles"; echo "$win_bracket" | tail -n 1; } | win_threshold /dev/stdin
  fi
}

# Coarse sweep offsets; the fine sweeps step a quarter of 40 ps across the pair where wide flips
win_coarse=110,150,190,230,270

# Both thresholds: the command that runs a deck, half supply, and 0 to leave out the reset pulse. The lag
# deck runs an offset-0 cycle (the reset pulse: the shorter of up and dn; unless left out) and the coarse
# sweep, then a fine lag sweep across the pair where wide flips. The lead threshold lies within a few ps of
# the lag one (the tap loads up and dn alike: 3.3 to 3.6 ps apart at tt, ss and ff, window bench,
# 2026-12-23), so a lead deck runs the same pair and the fine steps between; should the lead threshold lie
# outside the pair, a lead coarse sweep and its fine sweep follow. Sets win_reset_ps, win_lead_ps and
# win_lag_ps (nan where not found or left out), win_found (1 when both windows are found). Its decks and
# readings are named lag, lag_fine, lead_fine (and lead), after win_prefix if set.
win_measure() {
  local runner=$1 half=$2 reset=${3:-1} p=${win_prefix:-} lo hi narrow wide count offsets first
  win_found=0 win_lead_ps=nan win_lag_ps=nan win_reset_ps=nan
  count=$(awk -v s="$win_coarse" 'BEGIN { print split(s, a, ",") }')
  offsets=$win_coarse first=1
  [ "$reset" = 1 ] && offsets="0,$win_coarse" first=2
  win_deck "${p}lag" lag "$offsets" "1,1,1,1,1,1,1,1,1"
  "$runner" "${p}lag.sp" "$win_stop_ns"
  win_read "${p}lag" "$offsets" "$half"
  if [ "$reset" = 1 ]; then
    win_reset_ps=$(awk 'NR == 1 && $4 > 0 && $5 > 0 { printf "%.2f", ($4 < $5 ? $4 : $5) }' "${p}lag.cycles")
    [ -n "$win_reset_ps" ] || win_reset_ps=nan
  fi
  sed -n "$first,$((first + count - 1))p" "${p}lag.cycles" > "${p}lag.sweep"
  win_threshold "${p}lag.sweep" > "${p}lag.coarse" ||
    { echo "lag: no threshold in the coarse sweep, offsets $win_coarse ps" >&2; return 0; }
  read -r lo hi narrow wide < "${p}lag.coarse"
  win_bracket=$(awk -v lo="$lo" -v hi="$hi" '$2 == lo || $2 == hi' "${p}lag.sweep")
  win_fine "${p}lag_fine" lag "$lo" "$hi" "$runner" "$half" 0 > "${p}lag.fine" ||
    { echo "lag: no single threshold in the fine sweep between offsets $lo and $hi ps" >&2; return 0; }
  read -r lo hi narrow wide < "${p}lag.fine"
  win_lag_ps=$(awk -v a="$narrow" -v b="$wide" 'BEGIN { printf "%.2f", (a + b) / 2 }')
  echo "lag: narrow at $lo ps offset ($narrow ps pulse), wide at $hi ps ($wide ps pulse)" >&2
  read -r lo hi narrow wide < "${p}lag.coarse"
  if ! win_fine "${p}lead_fine" lead "$lo" "$hi" "$runner" "$half" 1 > "${p}lead.fine"; then
    echo "lead: threshold outside the lag pair $lo to $hi ps; coarse lead sweep" >&2
    win_deck "${p}lead" lead "$win_coarse" "1,1,1,1,1,1,1,1"
    "$runner" "${p}lead.sp" "$win_stop_ns"
    win_read "${p}lead" "$win_coarse" "$half"
    win_threshold "${p}lead.cycles" > "${p}lead.coarse" ||
      { echo "lead: no threshold in the coarse sweep" >&2; return 0; }
    read -r lo hi narrow wide < "${p}lead.coarse"
    win_bracket=$(awk -v lo="$lo" -v hi="$hi" '$2 == lo || $2 == hi' "${p}lead.cycles")
    win_fine "${p}lead_fine" lead "$lo" "$hi" "$runner" "$half" 0 > "${p}lead.fine" ||
      { echo "lead: no single threshold in the fine sweep between offsets $lo and $hi ps" >&2; return 0; }
  fi
  read -r lo hi narrow wide < "${p}lead.fine"
  win_lead_ps=$(awk -v a="$narrow" -v b="$wide" 'BEGIN { printf "%.2f", (a + b) / 2 }')
  echo "lead: narrow at $lo ps offset ($narrow ps pulse), wide at $hi ps ($wide ps pulse)" >&2
  win_found=1
}
