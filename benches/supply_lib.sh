# Supply helpers of the benches: the ring's rail transfer from vdd, the ring's pushing and a vdd step
#
# benches/pll.sh (model mode) and benches/supply.sh source this from the project's root, then call
# supply_setup FOLDER (the bench's own folder) and supply_loads CDFF before the decks. The helpers:
#   supply_transfer CYCLE_CSV BAND VCTRL OUT_CSV   vdd-to-vring transfer by .ac, vreg loading the ring held
#                                                  at each bias point of CYCLE_CSV (nskmeas cycle-points);
#                                                  writes OUT_CSV (freq_hz,re,im), prints |H| figures
#   supply_spans NAME SCHEDULE                     ring on a forced rail through spans of
#                                                  'band vctrl_v length_ns rail_v settle_ns'; writes
#                                                  NAME.points, 'band vctrl_v rail_v freq_ghz' a span
#   supply_push NAME POINTS OUT                    pushing at each 'band vctrl_v' line of POINTS from two
#                                                  settled spans at vring0 -/+ 10 mV; writes OUT lines
#                                                  'band vctrl_v f_low_ghz f_high_ghz push_ghz_per_v'
#   supply_running BAND VCTRL STATE                the running deck's blocks: vreg, the ring on vring, phbuf
#                                                  and its loads on vdd, started from STATE's .ic lines
#   supply_settle NAME BAND VCTRL STATE            runs them free with vdd steady until vreg settles;
#                                                  writes NAME.state, every node of ring, phbuf and vreg
#   supply_step NAME BAND VCTRL STATE              a 10 mV vdd step on the running ring and vreg; prints
#                                                  vdd_step_peak_mv and vdd_step_settled_mv
#                                                  (after supply_setup, before supply_loads)
# Each deck's run is checked: an ngspice error, an aborted run or a run that ends early stops the bench.

supply_root=$PWD
source "$supply_root/benches/ring_spans.sh"
supply_rail_ratio=0.85
supply_push_step_v=0.010
# A rail or vctrl step settles within a period (a 20 mV step: the first period after it 0.3 ps long, the
# next within 0.005 ps; hand run at tt, band 7); a band change within 0.22 ns, 0.45 ns where bit 3 turns on
supply_step_settle_ns=0.3
# The measured part holds a whole period or more down to 3.1 GHz, below the lock points' 3.4 GHz; an edge's
# time is good to about 0.005 ps, so one period gives the pushing's 4 % frequency step within 0.1 %
supply_measure_ns=0.65
supply_max_step_ps=2.5
# Free run before the step and tone runs: from the operating point with the ring held at a running state, vreg
# moved vring by 1.3 mV over 8 ns at ss as its pass current found the running ring's (hand runs)
supply_settle_ns=12
# vdd step: time from the start at which it comes, its size and rise, and the run's end
supply_vdd_step_at_ns=2.5
supply_vdd_step_v=0.010
supply_vdd_step_rise_ps=20
supply_vdd_step_stop_ns=10

supply_say() { printf '%s\n' "# supply: $*" >&2; }
supply_fail() { printf '%s\n' "supply: $*" >&2; exit 1; }

# Set the folder and the corner's values; write the decks' common lines
supply_setup() {  # folder
  supply_dir=$1
  supply_meas=$supply_root/build/meas/nskmeas
  [ -x "$supply_meas" ] || supply_fail "$supply_meas is missing; run make meas first"
  [ -n "${SIGNOFF_VDD:-}" ] && [ -n "${SIGNOFF_HEADER:-}" ] && [ -n "${SIGNOFF_NETLIST:-}" ] ||
    supply_fail "SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set"
  supply_vdd=$SIGNOFF_VDD
  supply_half=$(awk -v v="$supply_vdd" 'BEGIN { print v / 2 }')
  supply_rail=$(awk -v v="$supply_vdd" -v r="$supply_rail_ratio" 'BEGIN { printf "%.6f", v * r }')
  mkdir -p "$supply_dir"
  {
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo "* the shunt keeps nodes behind off devices from floating"
    echo ".option method=trap rshunt=1e10"
  } > "$supply_dir/supply_common.inc"
}

# Write phbuf on vdd with a sampler clock pin's charge on each phase, the load of every deck; the load stands
# for a kit flip-flop's clock pin, a gate's measured charge, so the passives' spread (cscale) is not on it
supply_loads() {  # the load on each phase over vdd, F (benches/phase_load.sh)
  awk -v c="$1" 'BEGIN { exit !(c == c + 0 && c > 0 && c < 1e-13) }' ||
    supply_fail "phase load '$1' is not a capacitance"
  {
    echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf"
    for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $1"; done
  } > "$supply_dir/supply_phbuf.inc"
}

# Run one deck and check that it finished; with a wave file, that the wave reaches its end in s
supply_spice() {  # deck, [wave, stop]
  local deck=$1 log=${1%.sp}.log
  if ! (cd "$supply_dir" && ngspice -b "$deck" > "$log" 2>&1); then
    echo "supply: ngspice failed on $deck; see $supply_dir/$log" >&2; tail -n 20 "$supply_dir/$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|no such vector|unknown parameter|no such device|not found|singular matrix.*abort|no convergence' "$supply_dir/$log"; then
    echo "supply: $deck stopped early; see $supply_dir/$log" >&2
    grep -iE 'error|aborted|too small|no such|unknown|not found|convergence' "$supply_dir/$log" | head -n 5 >&2; exit 1
  fi
  [ $# -lt 3 ] && return 0
  awk -v stop="$3" 'NR > 1 { last = $1 } END { exit !(NR > 2 && last >= stop * 0.999) }' "$supply_dir/$2" ||
    supply_fail "$2 ends before $3 s"
}

# Pick a printed value: name, file
supply_value() {
  awk -v name="$1" '$1 == name && $2 == "=" && $3 == $3 + 0 { print $3; found = 1 } END { exit !found }' "$supply_dir/$2" ||
    supply_fail "no $1 in $supply_dir/$2"
}

# Band sources of a fixed code
supply_bands() {  # band code
  for bit in 0 1 2 3; do echo "vb$bit b$bit 0 {$(($1 >> bit & 1))*vdd}"; done
}

# Check a band and a vctrl: band, vctrl
supply_check_point() {
  case "$1" in [0-9] | 1[0-5]) ;; *) supply_fail "band '$1' is not 0 to 15" ;; esac
  awk -v v="$2" -v vdd="$supply_vdd" 'BEGIN { exit !(v == v + 0 && v > 0 && v < vdd) }' ||
    supply_fail "vctrl '$2' is not a voltage inside the supply"
}

# 1a: the vdd-to-vring transfer, vreg loading the ring held at each bias point
# The ring's nodes are held by DC sources at each bias point of one cycle, as the oscillator noise bench
# holds them, so the ring loads vring with its conductance at that point; phbuf sits on vdd with its loads.
# The divider is left out: its latches have no DC operating point, and the held nodes keep its tap's load
# off vring. The transfer is the mean over the points of the complex v(vring) for 1 V on vdd.
supply_transfer() {  # cycle csv, band, vctrl, output csv
  local cycle=$1 band=$2 vctrl=$3 out=$4 points k
  supply_check_point "$band" "$vctrl"
  [ -s "$supply_dir/$cycle" ] || supply_fail "no bias points in $supply_dir/$cycle"
  # Check the points: a header, then phase, time and ten node voltages a row
  awk -F, -v vdd="$supply_vdd" '
    NR == 1 { if (NF != 12 || $3 != "v(n0)" || $12 != "v(n9)") exit 1; next }
    { if (NF != 12) exit 1; for (k = 3; k <= 12; k++) if (!($k == $k + 0 && $k > -0.1 && $k < vdd + 0.1)) exit 1; rows++ }
    END { exit !(rows >= 4) }' "$supply_dir/$cycle" ||
    supply_fail "$cycle is not a list of four or more bias points with ten node voltages each"
  # Held above the rail, a node drives current back into vring through the pull-ups and takes vreg out of
  # regulation: the bias points of a ring run on vdd held vring at 0.628 V with the pass device off, and |H|
  # read near 0.001 at tt (hand run)
  awk -F, -v rail="$supply_rail" 'NR > 1 { for (k = 3; k <= 12; k++) if ($k > rail * 1.03) exit 1 }' "$supply_dir/$cycle" ||
    supply_fail "$cycle holds a node more than 3 % above the ring's rail of $supply_rail V: not a ring on vring"
  points=$(awk 'END { print NR - 1 }' "$supply_dir/$cycle")
  {
    echo "* supply: vdd-to-vring transfer, the ring held at the $points bias points of $cycle"
    echo ".include \"$supply_dir/supply_common.inc\""
    echo "* the held ring needs gmin stepping at each point, and a 1 Gohm shunt settles the floating nodes"
    echo "* of the off load units (the oscillator noise bench's settings)"
    echo ".option noopiter rshunt=1e9"
    echo "xvreg 0 vring vdd 0 vreg"
    echo "xring vctrl b0 b1 b2 b3 0 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vring 0 ring"
    echo ".include \"$supply_dir/supply_phbuf.inc\""
    echo "* bench inputs: the supply with its AC stimulus, the controls, and the ring's nodes held"
    echo "vsup vdd 0 dc {vdd} ac 1"
    echo "vctrl vctrl 0 $vctrl"
    supply_bands "$band"
    for k in 0 1 2 3 4 5 6 7 8 9; do echo "vhold$k n$k 0 0"; done
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    awk -F, 'NR > 1 {
        point = NR - 2
        for (k = 0; k < 10; k++) printf "alter vhold%d dc=%s\n", k, $(3 + k)
        print "ac dec 20 10k 10g"
        printf "wrdata supply_ac%d.txt v(vring)\n", point
        print "destroy all"
      }' "$supply_dir/$cycle"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$supply_dir/supply_ac.sp"
  supply_say "vdd-to-vring transfer at $points bias points (band $band, vctrl $vctrl V)"
  supply_spice supply_ac.sp
  # Average the complex transfer over the points; every point must give the same 121 frequencies
  for ((k = 0; k < points; k++)); do
    [ -s "$supply_dir/supply_ac$k.txt" ] || supply_fail "supply_ac$k.txt is missing"
  done
  (cd "$supply_dir" && awk -v points="$points" -v corner="${SIGNOFF_CORNER:-?}" -v cycle="$cycle" \
    -v band="$band" -v vctrl="$vctrl" '
    FNR == 1 { file++; if ($1 != "frequency") bad = 1; rows = 0; next }
    {
      if (NF != 3 || $1 != $1 + 0 || $2 != $2 + 0 || $3 != $3 + 0) bad = 1
      rows++
      if (file == 1) freq[rows] = $1
      else if (freq[rows] != $1) bad = 1
      re[rows] += $2; im[rows] += $3
      count[file] = rows
    }
    END {
      if (bad || file != points) exit 1
      for (f = 1; f <= file; f++) if (count[f] != count[1]) exit 1
      if (count[1] < 100 || freq[1] > 10e3 * 1.001 || freq[count[1]] < 10e9 * 0.999) exit 1
      printf "# vdd-to-vring transfer H = v(vring)/v(vdd) at %s: vreg loaded by the ring held at the %d bias points of %s (band %s, vctrl %s V), mean over the points (written by benches/supply_lib.sh)\n", corner, points, cycle, band, vctrl
      print "freq_hz,re,im"
      for (r = 1; r <= count[1]; r++) printf "%.6e,%.6e,%.6e\n", freq[r], re[r] / points, im[r] / points
    }' $(for ((k = 0; k < points; k++)); do echo "supply_ac$k.txt"; done) > "$out") ||
    supply_fail "the transfer's AC runs are garbled, short or disagree in frequency (supply_ac*.txt)"
  # Print |H| at the loop's frequencies, interpolated in log magnitude against log frequency
  awk -F, 'NR > 2 { f[++n] = $1; m[n] = sqrt($2 * $2 + $3 * $3) }
    END {
      split("1 5 10 30 100", at, " ")
      for (i = 1; i <= 5; i++) {
        x = at[i] * 1e6
        for (r = 1; r < n && f[r + 1] < x; r++);
        if (!(m[r] > 0 && m[r + 1] > 0)) exit 1
        p = log(x / f[r]) / log(f[r + 1] / f[r])
        printf "supply_h_%smhz = %.5f\n", at[i], exp(log(m[r]) + p * (log(m[r + 1]) - log(m[r])))
      }
    }' "$supply_dir/$out" || supply_fail "no |H| at 1 to 100 MHz in $out"
  echo "supply_h_points = $points"
}

# The ring on a forced rail through spans, phbuf and the divider on vdd; the mean frequency of n0 over each
# span's settled part. Schedule lines: 'band vctrl_v length_ns rail_v settle_ns'. SUPPLY_STATE_AT, when set
# to a span's number, also writes the node voltages of the ring, phbuf and divider tap at the end of that
# span as .ic lines (NAME.state) and its bias points (NAME.cycle, 12 points of its last whole cycle).
supply_spans() {  # name, schedule
  local name=$1 schedule=$2 stop nodes k
  [ -s "$supply_dir/$schedule" ] || supply_fail "no schedule $schedule"
  awk -v vdd="$supply_vdd" 'NF != 5 || $1 !~ /^([0-9]|1[0-5])$/ || !($2 > 0 && $2 < vdd) || !($3 > 0) ||
      !($4 > 0 && $4 <= vdd) || !($5 >= 0 && $5 < $3) { exit 1 }' "$supply_dir/$schedule" ||
    supply_fail "$schedule has a line that is not 'band vctrl_v length_ns rail_v settle_ns'"
  (cd "$supply_dir" && ring_spans "$name" "$schedule" 0.7 "$supply_vdd")
  stop=$(cat "$supply_dir/$name.stop")
  # The rail steps with the spans as vctrl does, in 10 ps at each span's start
  awk -v first=0.7 'BEGIN { t = first } { rail[NR] = $4; start[NR] = t; t += $3 }
    END {
      line = "vrail vring 0 pwl(0 0 0.1n " rail[1]
      for (k = 2; k <= NR; k++) if (rail[k] != rail[k - 1])
        line = line sprintf(" %.4fn %s %.4fn %s", start[k], rail[k - 1], start[k] + 0.01, rail[k])
      print line ")"
    }' "$supply_dir/$schedule" > "$supply_dir/$name.rail"
  nodes="v(n0)"
  [ -z "${SUPPLY_STATE_AT:-}" ] || nodes=$(supply_ring_nodes)
  {
    echo "* supply: ring frequency on a forced rail ($name)"
    echo ".include \"$supply_dir/supply_common.inc\""
    echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vring 0 ring"
    echo ".include \"$supply_dir/supply_phbuf.inc\""
    echo "xdiv divclk 0 fdiv vdd 0 div16"
    echo "* bench inputs: the supply, the start pulse and the controls; vrail forces the ring's rail in this"
    echo "* measurement only, in place of vreg, so that the rail is known at each span"
    echo "vsup vdd 0 pwl(0 0 0.1n {vdd})"
    echo "vstart ring_start 0 pwl(0 0 0.1n {vdd} 0.3n {vdd} 0.32n 0)"
    cat "$supply_dir/$name.pwl" "$supply_dir/$name.rail"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "* the run starts from 0 V: the latched ring has no reliable operating point"
    echo "tran 0.5p $stop 0 ${supply_max_step_ps}p uic"
    echo "wrdata $name.txt $nodes"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$supply_dir/$name.sp"
  supply_say "ring run $name: $(wc -l < "$supply_dir/$schedule") spans to $stop s"
  supply_spice "$name.sp" "$name.txt" "$stop"
  # Measure each span from its settling time to its end
  paste -d ' ' "$supply_dir/$name.spans" "$supply_dir/$schedule" |
    awk '{ printf "%.6e %s\n", $1 + $7 * 1e-9, $2 }' > "$supply_dir/$name.windows"
  "$supply_meas" spans --wave "$supply_dir/$name.txt" --col 'v(n0)' --level "$supply_half" \
    --spans "$supply_dir/$name.windows" --periods all > "$supply_dir/$name.freq" ||
    supply_fail "no frequency for a span of $name"
  [ "$(awk 'NR > 1' "$supply_dir/$name.freq" | wc -l)" -eq "$(wc -l < "$supply_dir/$schedule")" ] ||
    supply_fail "$name.freq is short"
  paste -d ' ' "$supply_dir/$schedule" <(awk -F, 'NR > 1 { print $2 }' "$supply_dir/$name.freq") |
    awk '{ print $1, $2, $4, $6 }' > "$supply_dir/$name.points"
  awk '!($4 > 0.5 && $4 < 20) { exit 1 }' "$supply_dir/$name.points" ||
    supply_fail "a span of $name runs outside 0.5 to 20 GHz: $(tr '\n' ';' < "$supply_dir/$name.points")"
  [ -n "${SUPPLY_STATE_AT:-}" ] || return 0
  # Keep the node voltages at the end of the chosen span, and the bias points of its last whole cycle
  local at from
  at=$(awk -v n="$SUPPLY_STATE_AT" 'NR == n + 1 { print $2 - 5e-12 }' "$supply_dir/$name.spans")
  from=$(awk -v n="$SUPPLY_STATE_AT" 'NR == n + 1 { print $2 - 0.6e-9 }' "$supply_dir/$name.spans")
  [ -n "$at" ] || supply_fail "no span $SUPPLY_STATE_AT in $name"
  "$supply_meas" snapshot --wave "$supply_dir/$name.txt" --at "$at" > "$supply_dir/$name.state" ||
    supply_fail "no node voltages at $at s in $name.txt"
  "$supply_meas" cycle-points --wave "$supply_dir/$name.txt" --level "$supply_half" --from "$from" --points 12 \
    --cols 'v(n0),v(n1),v(n2),v(n3),v(n4),v(n5),v(n6),v(n7),v(n8),v(n9)' --out "$supply_dir/$name.cycle" \
    > "$supply_dir/$name.cycle.out" || supply_fail "no bias points in the span $SUPPLY_STATE_AT of $name"
}

# Nodes of a ring state: the ring with its footers and band lines, and every phase buffer's nodes
supply_ring_nodes() {
  local nodes="v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)" k
  for k in 0 1 2 3 4 5 6 7 8 9; do
    nodes="$nodes v(ph$k) v(xring.foot$k) v(xphbuf.xphase$k.mid) v(xphbuf.xtap$k.mid)"
  done
  for k in 1 2 3 4 5 6 7 8 9; do nodes="$nodes v(xphbuf.dummy$k)"; done
  for k in 0 1 2 3; do nodes="$nodes v(xring.bandb$k) v(xring.bandt$k)"; done
  echo "$nodes v(divclk)"
}

# vreg's nodes, from its subcircuit in the netlist: every device node that is not a port
supply_vreg_nodes() {
  local nodes
  nodes=$(awk '/^\.subckt vreg /{ inside = 1; for (i = 3; i <= NF; i++) port[$i] = 1; next }
    inside && /^\.ends/ { inside = 0 }
    inside && /^[NnRrCcXx]/ {
      type = toupper(substr($1, 1, 1)); last = type == "N" ? 5 : type == "X" ? NF - 1 : 3
      for (i = 2; i <= last; i++) if (!($i in port) && !seen[$i]++) printf " v(xvreg.%s)", tolower($i)
    }' "$SIGNOFF_NETLIST")
  [ -n "$nodes" ] || supply_fail "no vreg subcircuit in $SIGNOFF_NETLIST"
  echo "v(vring)$nodes"
}

# Span settling from the band before (none for the first span) and the span's own band
supply_settle_at() {  # band before, band
  if [ -z "$1" ]; then echo 0.45
  elif [ "$1" = "$2" ]; then echo "$supply_step_settle_ns"
  elif [ $(($1 & 8)) -eq 0 ] && [ $(($2 & 8)) -ne 0 ]; then echo 0.45
  else echo 0.3; fi
}

# 1b: the ring's pushing at each point, d f / d vring from two settled spans at vring0 -/+ 10 mV, one deck
# for every point, the spans back to back. SUPPLY_PUSH_CENTRE=1 puts a span at vring0 first at each point.
supply_push() {  # name, points file, output file
  local name=$1 points=$2 out=$3 before="" band vctrl rail settle low high
  [ -s "$supply_dir/$points" ] || supply_fail "no points in $points"
  low=$(awk -v r="$supply_rail" -v s="$supply_push_step_v" 'BEGIN { printf "%.6f", r - s }')
  high=$(awk -v r="$supply_rail" -v s="$supply_push_step_v" 'BEGIN { printf "%.6f", r + s }')
  : > "$supply_dir/$name.schedule"
  while read -r band vctrl; do
    supply_check_point "$band" "$vctrl"
    for rail in $([ "${SUPPLY_PUSH_CENTRE:-0}" = 1 ] && echo "$supply_rail") "$low" "$high"; do
      settle=$(supply_settle_at "$before" "$band")
      echo "$band $vctrl $(awk -v s="$settle" -v m="$supply_measure_ns" 'BEGIN { printf "%.3f", s + m }') $rail $settle"
      before=$band
    done >> "$supply_dir/$name.schedule"
  done < "$supply_dir/$points"
  supply_spans "$name" "$name.schedule"
  # Pair each point's spans: the frequencies at the low and the high rail
  awk -v low="$low" -v high="$high" -v step="$supply_push_step_v" '
    $3 == low { f_low = $4; key = $1 " " $2; next }
    $3 == high {
      if ($1 " " $2 != key) exit 1
      push = ($4 - f_low) / (2 * step)
      if (!(push > 0)) exit 1
      printf "%s %s %.6f %.6f %.4f\n", $1, $2, f_low, $4, push
      key = ""
    }' "$supply_dir/$name.points" > "$supply_dir/$out" ||
    supply_fail "a point of $name has no pair of spans or no positive pushing: $(tr '\n' ';' < "$supply_dir/$name.points")"
  [ "$(wc -l < "$supply_dir/$out")" -eq "$(wc -l < "$supply_dir/$points")" ] ||
    supply_fail "$out is short"
}

# The running deck's blocks: vreg, the ring on vring, phbuf and the divider on vdd, the controls, and a
# state. The run starts from an operating point with the nodes of STATE held (.ic, no uic): with a ring
# state alone, vreg starts at its operating point with the ring held at that instant; with supply_settle's
# state, settled. A start from 0 V with uic dipped vring by 12 mV as the ring started, and vreg took over
# 25 ns to recover (hand runs at tt)
supply_running() {  # band, vctrl, state file
  supply_check_point "$1" "$2"
  [ -s "$supply_dir/$3" ] || supply_fail "no ring state in $3"
  echo "xvreg ring_start vring vdd 0 vreg"
  echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vring 0 ring"
  echo ".include \"$supply_dir/supply_phbuf.inc\""
  echo "xdiv divclk 0 fdiv vdd 0 div16"
  echo "* bench inputs: the controls; ring_start stays low, the ring runs from its state"
  echo "vstart ring_start 0 0"
  echo "vctrl vctrl 0 $2"
  supply_bands "$1"
  echo ".include \"$supply_dir/$3\""
}

# Run ring, vreg, phbuf and its loads free with vdd steady from a ring state until vreg has settled, and keep
# every node of ring, phbuf and vreg at the end (NAME.state): the step and tone runs start from it. Prints the
# rail's drift over the run's last two nanoseconds, which must be under 20 uV.
supply_settle() {  # name, band, vctrl, ring state file
  local name=$1 stop=$supply_settle_ns
  {
    echo "* supply: ring, vreg and phbuf free-running with vdd steady, until vreg settles ($name)"
    echo ".include \"$supply_dir/supply_common.inc\""
    supply_running "$2" "$3" "$4"
    echo "* bench input: the supply"
    echo "vsup vdd 0 {vdd}"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p ${stop}n 0 ${supply_max_step_ps}p"
    echo "wrdata $name.txt $(supply_ring_nodes) $(supply_vreg_nodes)"
    echo "meas tran early avg v(vring) from=$((stop - 2))n to=$((stop - 1))n"
    echo "meas tran late avg v(vring) from=$((stop - 1))n to=${stop}n"
    echo "let settle_drift_uv = 1e6 * (late - early)"
    echo "let settle_rail_v = late"
    echo "print settle_drift_uv settle_rail_v"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$supply_dir/$name.sp"
  supply_say "free run of ring and vreg to ${stop} ns, vdd steady"
  supply_spice "$name.sp" "$name.txt" "${stop}e-9"
  local drift
  drift=$(supply_value settle_drift_uv "$name.log")
  echo "settle_drift_uv = $drift"
  echo "settle_rail_v = $(supply_value settle_rail_v "$name.log")"
  awk -v d="$drift" 'BEGIN { exit !(d < 20 && d > -20) }' ||
    supply_fail "vring still drifts by $drift uV a nanosecond at the end of $name"
  "$supply_meas" snapshot --wave "$supply_dir/$name.txt" --at "$(awk -v s="$stop" 'BEGIN { print (s - 0.005) * 1e-9 }')" \
    > "$supply_dir/$name.state" || supply_fail "no node voltages at the end of $name"
}

# 1c: a 10 mV vdd step in 20 ps on vreg with the running ring: vring's peak deviation from its value before
# the step, and its change over the run's last nanosecond (the regulator's fast part, the reference held)
supply_step() {  # name, band, vctrl, state file
  local name=$1 at=$supply_vdd_step_at_ns stop=$supply_vdd_step_stop_ns
  local rise_end
  rise_end=$(awk -v a="$at" -v r="$supply_vdd_step_rise_ps" 'BEGIN { printf "%.4f", a + r / 1000 }')
  {
    echo "* supply: vdd step of $supply_vdd_step_v V on vreg with the running ring ($name)"
    echo ".include \"$supply_dir/supply_common.inc\""
    supply_running "$2" "$3" "$4"
    echo "* bench input: the supply and its step"
    echo "vsup vdd 0 pwl(0 {vdd} ${at}n {vdd} ${rise_end}n {vdd+$supply_vdd_step_v})"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p ${stop}n 0 ${supply_max_step_ps}p"
    echo "wrdata $name.txt v(n0) v(vring) v(vdd)"
    echo "meas tran before avg v(vring) from=$(awk -v a="$at" 'BEGIN { print a - 1 }')n to=${at}n"
    echo "meas tran after avg v(vring) from=$((stop - 1))n to=${stop}n"
    echo "meas tran highest max v(vring) from=${at}n to=${stop}n"
    echo "meas tran lowest min v(vring) from=${at}n to=${stop}n"
    echo "let step_peak_mv = 1e3 * max(highest - before, before - lowest)"
    echo "let step_settled_mv = 1e3 * (after - before)"
    echo "let step_rail_v = before"
    echo "print step_peak_mv step_settled_mv step_rail_v"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$supply_dir/$name.sp"
  supply_say "vdd step at ${at} ns on the running ring and vreg, to ${stop} ns"
  supply_spice "$name.sp" "$name.txt" "${stop}e-9"
  # The ring must run through the whole run: an edge every half nanosecond at least, to the end
  "$supply_meas" edges --wave "$supply_dir/$name.txt" --col 'v(n0)' --level "$supply_half" --edge rise \
    > "$supply_dir/$name.edges" || supply_fail "no edges of n0 in $name"
  awk -v stop="${stop}e-9" 'NR > 1 && $1 - last > 0.5e-9 { gap = 1 } { last = $1 }
    END { exit !(NR >= stop / 0.5e-9 && !gap && stop - last < 0.5e-9) }' "$supply_dir/$name.edges" ||
    supply_fail "the ring stops or runs under 2 GHz in $name"
  echo "vdd_step_peak_mv = $(supply_value step_peak_mv "$name.log")"
  echo "vdd_step_settled_mv = $(supply_value step_settled_mv "$name.log")"
  echo "vdd_step_rail_v = $(supply_value step_rail_v "$name.log")"
}
