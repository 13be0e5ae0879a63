# The phases bench's rotator session (row rot_spacing), sourced by benches/phases.sh after its seeds
#
# The rotator's use (architecture, "The phase rotator"): the rotator on ph0..ph9 as phbuf's load and the
# samplers on pr0..pr9, judged over the phases bench's 30 seeds at codes 0 and 16 and the mid-mix codes 8, 40,
# 72, 104 and 136, which together select every mux input of every cell. Every seed draws the same mismatch
# here as in the phases bench's own seeds and in the full transient below (the generator is seeded by the seed
# number and the device's path), the rotator's and the samplers' FinFETs included. The words and selects are
# the logic's own (build/tb/rot_seq, the verilated rtl/nsk_rot.sv).
#
# rot_sens_session, in CI: per-device sensitivities measured at the corner, combined with each seed's
# offsets (meas/rot_spacing.hpp). One cell deck: two phase buffers fed by smooth periodic sources that
# repeat ring nodes n0 and n1 of the phases bench's no-mismatch run (a Fourier series of 16 harmonics of one
# period, so the deck has no source corner to cut its steps), each buffer loaded by its ten mux inputs as on
# the rotator (the cell's five of one side, and five more, one selected, into a dummy mux node with its
# inverter), cell 0 of the rotator reading one buffer on all five inputs of side A and the other on side B,
# and a kit flip-flop's clock pin on its output. Its word and selects step inside the run through codes 0
# (two cycles, read on the second), 8, 16 and 40 (one cycle each; the lines change 175 ps after n0's
# crossing, 75 to 100 ps after the output's rising edge, and the next edge read 0.004 ps or less from the one
# after it in a hand run at tt). One ngspice session runs it with no mismatch, with each side's ring node
# edge 1 ps later, and once for each moved FinFET (one sigma: 12 mV over the root of its fins): both phase
# buffers, every device of the cell's muxes' inputs 0 (selected) and 1 (idle), its inverters, drivers and
# output, legs 0 and 8 (legs 0-7 and 8-15 share a state at every code read), and the clock pin's inverter of
# the sampler (nm0, nm12). The sampler's other 22 devices are left out: each moved the output's edge by
# under 0.005 ps a sigma at every code in a hand run of every device of the deck at tt (2026-12-24). Code 40
# is read as a check of the deck's symmetry (input 1 selected, input 0 idle; every other device as at code 8),
# printed as rot_sens_symmetry_ps. Each seed's ring node edges come from the phases bench's own seed run
# (seeds_n.csv), so the ring's and phbuf's input mismatch enter as that run measured them.
#
# rot_full_session, by hand (PHASES_ROT=full, make rot-spacing): the same seeds in full transient, ring,
# phbuf, div16, the rotator and the ten samplers, one run a seed from the no-mismatch run's state at code 0,
# the code stepped inside the run through 0, 16, 8, 40, 72, 104 and 136; code 0 read on its first and second
# cycles (the figure on the second), every other code held four cycles and read on a whole cycle from one and
# a half periods after its change. make rot-spacing records its figures against the sensitivities' on the same
# seeds.

rot_codes='0 16 8 40 72 104 136'
rot_sens_codes='0 8 16 40'
pr_cols='v(pr0),v(pr1),v(pr2),v(pr3),v(pr4),v(pr5),v(pr6),v(pr7),v(pr8),v(pr9)'
spacing_header="seed,period_ps$(for k in 0 1 2 3 4 5 6 7 8 9; do printf ',spacing%s_ps' $k; done)"

# The logic's state at each code of a list (rot_seq rows: step, edge, code, word, sa, sb)
rot_states() {  # file, codes...
  local file=$1 code row
  shift
  : > "$file"
  for code in "$@"; do
    row=$("$rot_seq" --code "$code" --steps h | tail -n 1) || fail "rot_seq gave no state for code $code"
    awk -F, -v code="$code" '{ exit !(NF == 6 && $3 == code && length($4) == 16 && length($5) == 5 && length($6) == 5) }' \
      <<< "$row" || fail "rot_seq's state for code $code is not a row of code, word and selects: $row"
    echo "$row" >> "$file"
  done
}

rot_sens_session() {
  local period_ps last cross t_first stop dev reads half_v
  rot_seq=$root/build/tb/rot_seq
  [ -x "$rot_seq" ] || fail "$rot_seq is missing; run make rot-seq first"
  period_ps=$(value period_ps nominal.n)
  last=$(value last_edge_s nominal.n)
  # one period of n0 and n1 from a quarter period before the last n0 edge measured: n0 crosses vdd/2 a
  # quarter period into the series
  t_first=$(awk -v t="$last" -v p="$period_ps" 'BEGIN { printf "%.6e", t - 1.25 * p * 1e-12 }')
  "$meas" periodic-source --wave nominal.txt --cols 'v(n0),v(n1)' --names na,nb --from "$t_first" \
    --period "${period_ps}e-12" --harmonics 16 --delays '{tda},{tdb}' > rot_sens_sources.inc ||
    fail "no periodic sources from nominal.txt"
  cross=$(awk -v p="$period_ps" 'BEGIN { printf "%.6e", 0.25 * p * 1e-12 }')
  rot_states rot_sens_states.csv $rot_sens_codes
  rot_states rot_states.csv $rot_codes
  # line sources: code 0 until 175 ps after n0's crossing in the second cycle, then one cycle a code
  awk -F, -v cross="$cross" -v p="$period_ps" '
    { n++; word[n] = $4; sa[n] = $5; sb[n] = $6 }
    function level(name, k,    bit) {
      if (name ~ /^w_/) { bit = substr(word[k], 16 - idx, 1) } else if (name ~ /^sa_/) { bit = substr(sa[k], 5 - idx, 1) } else { bit = substr(sb[k], 5 - idx, 1) }
      if (name ~ /_n/) bit = 1 - bit
      return bit
    }
    END {
      split("w_p w_n sa_p sa_n sb_p sb_n", kinds, " ")
      for (q = 1; q <= 6; q++) {
        top = kinds[q] ~ /^w/ ? 15 : 4
        for (idx = 0; idx <= top; idx++) {
          name = kinds[q] idx
          line = sprintf("v%s %s 0 pwl(0 {%d*vdd}", name, name, level(kinds[q], 1))
          for (k = 2; k <= n; k++) {
            t = cross + 0.7 * p * 1e-12 + (k - 1) * p * 1e-12
            if (level(kinds[q], k) != level(kinds[q], k - 1))
              line = line sprintf(" %.6e {%d*vdd} %.6e {%d*vdd}", t, level(kinds[q], k - 1), t + 25e-12, level(kinds[q], k))
          }
          print line ")"
        }
      }
    }' rot_sens_states.csv > rot_sens_lines.inc || fail "no line sources for the cell deck"
  stop=$(awk -v p="$period_ps" 'BEGIN { printf "%.6e", 4.85 * p * 1e-12 }')
  reads='0:2,mid:3,16:4,check:5'
  half_v=$half
  # the FinFETs moved, each by one sigma (nskmeas mismatch --sigma-only), by the deck's own paths
  "$meas" mismatch --netlist "$SIGNOFF_NETLIST" --seed 0 --sigma-mv "$sigma_mv" --sigma-only 1 \
    --instances "xbufa:phbuf_phase,xbufb:phbuf_phase,xcell:rot_cell,xsample:DFFHQNx1_ASAP7_75t_R" > rot_sens_all.alter ||
    fail "nskmeas mismatch can't read the cell deck's devices"
  grep -E '^alter @n\.(xbuf[ab]\.|xcell\.(xm[ab][01]\.|xleg[08]\.|n)|xsample\.(nm0|nm12)\[)' rot_sens_all.alter > rot_sens_moved.alter
  [ "$(wc -l < rot_sens_moved.alter)" -eq 44 ] ||
    fail "the cell deck moves $(wc -l < rot_sens_moved.alter) FinFETs, not the 44 of its plan (see rot_sens_moved.alter)"
  {
    echo "* phases: one rotator cell on two phase buffers at codes 0, 8, 16 and 40, each FinFET's threshold moved in turn"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".option method=trap rshunt=1e10"
    echo ".param tda=0 tdb=0"
    echo "vdd vdd 0 {vdd}"
    cat rot_sens_sources.inc
    echo "xbufa na pha vdd 0 phbuf_phase"
    echo "xbufb nb phb vdd 0 phbuf_phase"
    for side in a b; do
      echo "* the five other mux inputs on ph$side, one selected, as the rotator puts ten on every phase"
      echo "xload${side}0 ph$side dmux$side vdd 0 vdd 0 rot_tsinv"
      for m in 1 2 3 4; do echo "xload${side}$m ph$side dmux$side 0 vdd vdd 0 rot_tsinv"; done
      echo "cw_dmux$side dmux$side 0 {cwire*cscale}"
      echo "nload${side}_n dinv$side dmux$side 0 0 nmos_slvt l=20n nfin=6"
      echo "nload${side}_p dinv$side dmux$side vdd vdd pmos_slvt l=20n nfin=8"
      echo "cw_dinv$side dinv$side 0 {cwire*cscale}"
    done
    cat rot_sens_lines.inc
    printf 'xcell pha pha pha pha pha phb phb phb phb phb'
    for kind in sa_p sa_n sb_p sb_n; do for m in 0 1 2 3 4; do printf ' %s%s' "$kind" "$m"; done; done
    for kind in w_p w_n; do for k in $(seq 0 15); do printf ' %s%s' "$kind" "$k"; done; done
    printf ' pr vdd 0 rot_cell\n'
    echo "xsample 0 vdd pr q q DFFHQNx1_ASAP7_75t_R"
    echo "cw_q q 0 {cwire*cscale}"
    echo ".control"
    echo "set numdgt=12"
    run() {  # the run's head line
      echo "tran 0.5p $stop 0 ${max_step_ps}p"
      for k in 1 2 3 4 5; do echo "meas tran e$k when v(pr)=$half_v rise=$k"; done
      echo "echo \"sens $1\""
      echo "print e1 e2 e3 e4 e5"
    }
    run "nominal - 0"
    for side in a b; do
      echo "alterparam td$side=1e-12"
      echo "reset"
      run "shift_$side - 1e-12"
      echo "alterparam td$side=0"
      echo "reset"
    done
    while read -r _ target; do
      dev=${target%%\[*}
      echo "alter $target"
      run "moved ${dev#@n.} ${target##*=}"
      echo "alter ${target%%=*}=0"
    done < rot_sens_moved.alter
    echo "quit"
    echo ".endc"
    echo ".end"
  } > rot_sens.sp
  if ! ngspice -b rot_sens.sp > rot_sens.log 2>&1; then
    echo "phases: ngspice failed on rot_sens.sp; see $dir/rot_sens.log" >&2; tail -n 20 rot_sens.log >&2; exit 1
  fi
  # a measure that failed keeps its old value, so any failure stops the session
  if grep -qiE '^(error|fatal)|meas.* failed|simulation\(s\) aborted|timestep too small|no such vector|unknown parameter|not found' rot_sens.log; then
    echo "phases: rot_sens.sp stopped or a measure failed; see $dir/rot_sens.log" >&2
    grep -iE 'error|failed!|aborted|too small|no such|unknown|not found' rot_sens.log | head -n 5 >&2; exit 1
  fi
  "$meas" rot-sens --log rot_sens.log --edges 5 --reads "$reads" --netlist "$SIGNOFF_NETLIST" --seeds-n seeds_n.csv \
    --states rot_states.csv --sigma-mv "$sigma_mv" --max-move-ps 2 --out-prefix rot > rot_sens.figures ||
    fail "nskmeas rot-sens failed on rot_sens.log"
  cat rot_sens.figures
  rot_judge rot "rot_spacing"
  # make rot-spacing compares the two methods itself, on the seeds it runs, and writes the record
  if [ "${PHASES_ROT:-}" != full ]; then rot_check rot; fi
  say "rotator session (sensitivities) done after $(($(date +%s) - started)) s"
}

# Judge the tables PREFIX{code}_pr.csv: each code's statistics and the worst over the codes as NAME_error_ps
rot_judge() {  # prefix, name
  local code worst
  for code in $rot_codes; do
    "$meas" spacing-stats --table "$1${code}_pr.csv" > "$1${code}_stats.txt" || fail "no spacing statistics at code $code ($1)"
    echo "$2_error_code${code}_ps = $(value spacing_error_ps "$1${code}_stats.txt")"
    echo "$2_sigma_rms_code${code}_ps = $(value sigma_rms_ps "$1${code}_stats.txt")"
  done
  worst=$(for code in $rot_codes; do value spacing_error_ps "$1${code}_stats.txt"; done | sort -g | tail -n 1)
  echo "$2_error_ps = $worst"
}

# The sensitivities' spacings against the full transient's that make rot-spacing recorded for the same
# seeds at this corner (doc/rot-spacing-check.csv): the largest difference on one spacing over every seed
# and code that both hold. The record is of the design as it was when make rot-spacing ran; after a change
# to the ring, phbuf, the rotator or the samplers, run make rot-spacing and make rot-spacing-record again.
rot_check() {  # prefix of the tables PREFIX{code}_pr.csv
  local record=$root/doc/rot-spacing-check.csv code result seeds=0 worst=0
  [ -f "$record" ] || fail "$record is missing: make rot-spacing and make rot-spacing-record write it"
  for code in $rot_codes; do
    result=$(awk -F, -v corner="$SIGNOFF_CORNER" -v code="$code" '
      /^#/ || $1 == "corner" { next }
      NR == FNR { if ($1 == corner && $2 == code) { for (k = 4; k <= NF; k++) full[$3, k - 2] = $k; have[$3] = NF - 2 } next }
      FNR == 1 { next }
      $1 in have { if (have[$1] != NF) { bad = 1; exit } n++; for (k = 3; k <= NF; k++) { d = $k - full[$1, k]; if (d < 0) d = -d; if (d > worst) worst = d } }
      END { if (bad) exit 2; printf "%d %.6f\n", n, worst }' "$record" "$1${code}_pr.csv") ||
      fail "doc/rot-spacing-check.csv and $1${code}_pr.csv differ in width"
    read -r n value_ps <<< "$result"
    [ "$n" -ge 2 ] || fail "doc/rot-spacing-check.csv holds $n of this run's seeds at $SIGNOFF_CORNER, code $code, not two or more"
    seeds=$n
    worst=$(awk -v a="$worst" -v b="$value_ps" 'BEGIN { print (b > a ? b : a) }')
  done
  echo "rot_spacing_check_seeds = $seeds"
  echo "rot_spacing_check_ps = $worst"
}

rot_full_session() {
  local stop t0 code i first per seed from
  source "$root/benches/phase_load.sh"
  rot_seq=$root/build/tb/rot_seq
  [ -x "$rot_seq" ] || fail "$rot_seq is missing; run make rot-seq first"
  pr_nodes='v(pr0) v(pr1) v(pr2) v(pr3) v(pr4) v(pr5) v(pr6) v(pr7) v(pr8) v(pr9)'
  {
    ring_head
    rot_instance vrot
    for k in 0 1 2 3 4 5 6 7 8 9; do
      echo "xsample$k 0 vload pr$k q$k q$k DFFHQNx1_ASAP7_75t_R"
      echo "cw_q$k q$k 0 {cwire*cscale}"
    done
    echo "cw_fdiv fdiv 0 {cwire*cscale}"
  } > rot_common.inc
  rot_states rot_states.csv $rot_codes
  rot_instances='xring:ring,xphbuf:phbuf,xdiv:div16,xrot:rot'
  for k in 0 1 2 3 4 5 6 7 8 9; do rot_instances="$rot_instances,xsample$k:DFFHQNx1_ASAP7_75t_R"; done
  "$meas" mismatch --netlist "$SIGNOFF_NETLIST" --seed 0 --sigma-mv "$sigma_mv" --instances "$rot_instances" \
    --count-only 1 > rot_finfets.out || fail "nskmeas mismatch can't read the netlist with the rotator"
  echo "rot_mismatch_finfets = $(value finfets rot_finfets.out)"

  # Lines at one code as constant sources, or stepped through the session's codes from t0, four periods apart
  lines() {  # first code's row only (0) or every row (1), t0 in s, period in s
    awk -F, -v all="$1" -v t0="$2" -v p="$3" '
      { n++; word[n] = $4; sa[n] = $5; sb[n] = $6 }
      function level(kind, k, i) { return kind == "w" ? substr(word[k], 16 - i, 1) : kind == "sa" ? substr(sa[k], 5 - i, 1) : substr(sb[k], 5 - i, 1) }
      END {
        split("w sa sb", kinds, " ")
        for (q = 1; q <= 3; q++) for (i = 0; i <= (kinds[q] == "w" ? 15 : 4); i++) {
          line = sprintf("v%s%d %s%d 0 pwl(0 {%d*vdd}", kinds[q], i, kinds[q], i, level(kinds[q], 1, i))
          if (all) for (k = 2; k <= n; k++) if (level(kinds[q], k, i) != level(kinds[q], k - 1, i)) {
            t = t0 + 4 * (k - 2) * p
            line = line sprintf(" %.6e {%d*vdd} %.6e {%d*vdd}", t, level(kinds[q], k - 1, i), t + 25e-12, level(kinds[q], k, i))
          }
          print line ")"
        }
      }' rot_states.csv
  }

  # No-mismatch run at code 0 from 0 V, to half a period before an n0 edge, placed by the ring's own
  # no-mismatch run (phbuf's input, the ring's load, is the same); every node's voltage there starts the seeds
  first=$(value first_edge_s nominal.n)
  per=$(value period_ps nominal.n)
  stop=$(awk -v r="$release_ns" -v s="$settle_ns" -v c="$cycles" -v p="$period_ns" -v f="$first" -v t="$per" '
    BEGIN { want = (r + s + (c + 2.5) * p) * 1e-9; t *= 1e-12; k = int((want - f) / t) + 1; printf "%.6e", f + (k - 0.5) * t }')
  from=$(awk -v r="$release_ns" -v s="$settle_ns" -v p="$period_ns" 'BEGIN { printf "%.4e", (r + s + p) * 1e-9 }')
  {
    echo "* phases: ring, buffers, the rotator at code 0 and the samplers on its outputs, no mismatch, from 0 V"
    echo ".include \"$dir/rot_common.inc\""
    echo ".include \"$dir/start.inc\""
    echo "vrot vrot 0 pwl(0 0 0.1n {vdd})"
    echo "vctrl vctrl 0 $vctrl"
    band_sources "$band"
    lines 0 0 0
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p $stop 0 ${max_step_ps}p uic"
    echo "wrdata rot_nominal.txt $ring_nodes $phase_nodes $pr_nodes"
    echo "wrnodev rot_state.ic"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > rot_nominal.sp
  spice rot_nominal.sp rot_nominal.txt "$stop"
  "$meas" spacing --wave rot_nominal.txt --cols "$pr_cols" --level "$half" --from "$from" --cycles "$cycles" \
    > rot_nominal.pr || fail "no spacing at pr0..pr9 in rot_nominal"
  "$meas" spacing --wave rot_nominal.txt --cols "$ring_cols" --level "$half" --from "$from" --cycles "$cycles" \
    > rot_nominal.n || fail "no spacing at n0..n9 in rot_nominal"
  grep '^\.ic v(' rot_state.ic | grep -v '#' > rot_state.inc || true
  [ "$(wc -l < rot_state.inc)" -gt 100 ] || fail "rot_state.ic holds no node voltages"
  awk -v a="$(value first_edge_s rot_nominal.n)" -v b="$first" -v t="$per" '
    BEGIN { t *= 1e-12; d = (a - b) / t; d = (d - int(d + 0.5)) * t; if (d < 0) d = -d; exit !(d < 5e-12) }' ||
    fail "the ring's edges with the rotator fall away from the no-mismatch run's, so the seeds' start is off"
  echo "rot_nominal_spacing_error_ps = $(value spacing_error_ps rot_nominal.pr)"
  # pr0's lag behind n0 within the period
  rot_lag_s=$(awk -v pr="$(value first_edge_s rot_nominal.pr)" -v n="$(value first_edge_s rot_nominal.n)" \
    -v p="$(value period_ps rot_nominal.n)" 'BEGIN { t = p * 1e-12; d = pr - n; while (d < 0) d += t; while (d >= t) d -= t; printf "%.4e", d }')
  echo "rot_lag_ps = $(awk -v d="$rot_lag_s" 'BEGIN { printf "%.2f", d * 1e12 }')"

  # Seeds: code 0's first cycle from a quarter period before the edge that the first n0 edge makes, after
  # the lag, and its second one period on; code 0 held until two periods after that; each later code held
  # four periods and read on a whole cycle from one and a half periods after its change: a change that moves
  # the outputs 50 ps later (72 to 104) can push an output's first edge after it past one period from the
  # change, where a read from one period after it took that edge (note rot-spacing-read-after-jump)
  local p_s first_read t1
  p_s=$(awk -v p="$period_ns" 'BEGIN { printf "%.6e", p * 1e-9 }')
  first_read=$(awk -v l="$snapshot_lead" -v p="$p_s" -v d="$rot_lag_s" 'BEGIN { printf "%.6e", (l + 0.75) * p + d }')
  t1=$(awk -v f="$first_read" -v p="$p_s" 'BEGIN { printf "%.6e", f + 3 * p }')
  stop=$(awk -v t="$t1" -v p="$p_s" -v n="$(echo $rot_codes | wc -w)" 'BEGIN { printf "%.6e", t + (4 * (n - 2) + 3.6) * p }')
  {
    echo "* phases: the rotator's use through codes $rot_codes with the mismatch of seeds $first_seed to $last_seed, from the running state"
    echo ".include \"$dir/rot_common.inc\""
    echo ".include \"$dir/rot_state.inc\""
    echo "vring vring 0 {vdd}"
    echo "vload vload 0 {vdd}"
    echo "vrot vrot 0 {vdd}"
    echo "vstart ring_start 0 0"
    echo "vdivrst div_rst 0 pwl(0 {vdd} 0.02n {vdd} 0.03n 0)"
    echo "vctrl vctrl 0 $vctrl"
    band_sources "$band"
    lines 1 "$t1" "$p_s"
    seeds_control "$rot_instances" full_seed "$phase_nodes $pr_nodes" "$stop"
  } > rot_full.sp
  spice rot_full.sp "full_seed$last_seed.txt" "$stop"
  for code in $rot_codes 0c1; do echo "$spacing_header" > "full${code}_pr.csv"; done
  echo "$spacing_header" > full_ph.csv
  for seed in $(seq "$first_seed" "$last_seed"); do
    awk -v stop="$stop" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' "full_seed$seed.txt" ||
      fail "full_seed$seed.txt ends before $stop s"
    i=0
    for code in $rot_codes; do
      if [ "$code" = 0 ]; then
        from=$(awk -v f="$first_read" -v p="$p_s" 'BEGIN { printf "%.6e", f + p }')
        spacing_row "full_seed$seed.txt" "$pr_cols" "$first_read" "$seed" >> full0c1_pr.csv
      else
        from=$(awk -v t="$t1" -v p="$p_s" -v i="$i" 'BEGIN { printf "%.6e", t + 4 * (i - 1) * p + 1.5 * p }')
      fi
      spacing_row "full_seed$seed.txt" "$pr_cols" "$from" "$seed" >> "full${code}_pr.csv"
      i=$((i + 1))
    done
    spacing_row "full_seed$seed.txt" "$phase_cols" "${seed_from_ns}e-9" "$seed" >> full_ph.csv
    rm -f "full_seed$seed.txt"
  done
  rot_judge full "rot_full_spacing"
  "$meas" spacing-stats --table full0c1_pr.csv > full0c1_stats.txt || fail "no spacing statistics on code 0's first cycle"
  echo "rot_full_spacing_error_code0_cycle1_ps = $(value spacing_error_ps full0c1_stats.txt)"
  say "rotator session (full transient) done after $(($(date +%s) - started)) s"
}

# One cycle's spacings of a run as a table row: wave, columns, from in s, seed
spacing_row() {
  local row
  "$meas" spacing --wave "$1" --cols "$2" --level "$half" --from "$3" --cycles 1 > spacing_row.out ||
    fail "no spacing in $1 from $3 s"
  row="$4,$(value period_ps spacing_row.out)"
  for k in 0 1 2 3 4 5 6 7 8 9; do row="$row,$(value spacing${k}_ps spacing_row.out)"; done
  echo "$row"
}
