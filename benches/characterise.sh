# Block characterisation for the loop model
# benches/pll.sh sources this from the project's root; it writes $SIGNOFF_DIR/tables and char.env.

char_root=$PWD
char_dir=$SIGNOFF_DIR
char_vdd=$SIGNOFF_VDD
char_meas=$char_root/build/meas/nskmeas
char_model=$char_root/build/model/nskmodel
source "$char_root/benches/ring_spans.sh"
char_window_v=0.20
char_target_low_ghz=3.4
char_target_high_ghz=4.6
char_max_step_ps=2.5
char_settle_ns=0.1
char_started=$(date +%s)

char_say() { printf '%s\n' "# characterise: $*" >&2; }
char_fail() { printf '%s\n' "characterise: $*" >&2; exit 1; }
[ -x "$char_meas" ] || char_fail "$char_meas is missing; run make test first"
mkdir -p "$char_dir/tables"
cd "$char_dir"

# Run one deck and check that it finished
char_spice() {
  local deck=$1 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "characterise: ngspice failed on $deck; see $char_dir/$log" >&2; tail -n 20 "$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|no such vector' "$log"; then
    echo "characterise: $deck stopped early; see $char_dir/$log" >&2
    grep -iE 'error|aborted|too small|no such' "$log" | head -n 5 >&2; exit 1
  fi
}

# Check that a wave file reaches its end time in s
char_ended() {
  awk -v stop="$2" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' "$1" ||
    char_fail "$1 ends before $2 s"
}

# Pick a printed value: name, log
char_value() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
    char_fail "no $1 in $2"
}

# Check a value's range: name, value, low, high
char_range() {
  awk -v v="$2" -v lo="$3" -v hi="$4" 'BEGIN { exit !(v == v + 0 && v > lo && v < hi) }' ||
    char_fail "$1 = $2 lies outside $3 to $4"
}

char_half=$(awk -v v="$char_vdd" 'BEGIN { print v / 2 }')
char_top=$(awk -v v="$char_vdd" -v w="$char_window_v" 'BEGIN { printf "%.6f", v - w }')

# The shunt keeps nodes behind off devices from floating
cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option method=trap rshunt=1e10
EOF

# Measure vmid, the preset resistance and the filter with preset high
cat > preset.sp <<EOF
* characterise: vctrl under preset, preset resistance and filter values
.include "$char_dir/common.inc"
xbias vdd ibias vmid vdd 0 bias
xcp 0 vdd 0 vdd vctrl ibias 0 vdd vdd vmid vdd 0 cp
xlpf vctrl 0 lpf
vsup vdd 0 {vdd}
iprobe 0 vctrl dc 0
.control
op
let vmid_v = v(vctrl)
let vmid_source_v = v(vmid)
let r1_ohm = @r.xlpf.r1[resistance]
let c1_f = @c.xlpf.c1[capacitance]
let c2_f = @c.xlpf.c2[capacitance]
print vmid_v vmid_source_v r1_ohm c1_f c2_f
set vmid_value = "\$&vmid_v"
alter iprobe dc=2e-6
op
let preset_ohm = (v(vctrl) - \$vmid_value) / 2e-6
print preset_ohm
quit
.endc
.end
EOF
char_spice preset.sp
vmid=$(char_value vmid_v preset.log)
char_preset_ohm=$(char_value preset_ohm preset.log)
char_r1=$(char_value r1_ohm preset.log)
char_c1=$(char_value c1_f preset.log)
char_c2=$(char_value c2_f preset.log)
char_range vmid_v "$vmid" "$char_window_v" "$char_top"
char_range preset_ohm "$char_preset_ohm" 0 1e5
char_say "vctrl under preset $vmid V, preset path $char_preset_ohm ohm"
echo "vmid_v = $vmid"
echo "preset_ohm = $char_preset_ohm"

# Measure bias settling from bias_en, with the filter charging through preset
cat > settle.sp <<EOF
* characterise: bias settling from bias_en
.include "$char_dir/common.inc"
* the enable edge stops a trapezoidal run at ff (timestep too small at the enable inverter), so this
* slow run takes backward Euler with a charge tolerance that sees the stacked logic nodes
.option method=gear maxord=1 chgtol=1e-17
xbias en ibias vmid vdd 0 bias
xcp 0 vdd 0 vdd vctrl ibias 0 vdd vdd vmid vdd 0 cp
xlpf vctrl 0 lpf
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.02n {vdd})
.control
set wr_singlescale
set wr_vecnames
tran 10p 600n 0 100p
wrdata settle.txt v(vmid) v(vctrl)
quit
.endc
.end
EOF
char_spice settle.sp
char_ended settle.txt 600e-9
char_settle_vmid=$("$char_meas" settle --wave settle.txt --col 'v(vmid)' --from 1e-9 --tol 0.01 | awk '$1 == "settle_ns" { print $3 }')
char_settle_vctrl=$("$char_meas" settle --wave settle.txt --col 'v(vctrl)' --from 1e-9 --tol 0.01 | awk '$1 == "settle_ns" { print $3 }')
[ -n "$char_settle_vmid" ] && [ -n "$char_settle_vctrl" ] || char_fail "no settling time from settle.txt"
char_bias_settle=$(printf '%s\n%s\n' "$char_settle_vmid" "$char_settle_vctrl" | sort -g | tail -n 1)
char_say "vmid settled in $char_settle_vmid ns, vctrl under preset in $char_settle_vctrl ns"
echo "bias_settle_ns = $char_bias_settle"

# The load on each phase: the heavier of a sampler's clock pin and the rotator's mux inputs
source "$char_root/benches/phase_load.sh"
phase_load "$char_dir" "$char_vdd"

# Measure the pump's currents against vctrl for each trim, up and dn driven alone
char_step=$(awk -v lo="$char_window_v" -v hi="$char_top" 'BEGIN { printf "%.6f", (hi - lo) / 8 }')
char_stop=$(awk -v hi="$char_top" -v s="$char_step" 'BEGIN { printf "%.6f", hi + s / 4 }')
{
  cat <<EOF
* characterise: pump current against vctrl for each trim
.include "$char_dir/common.inc"
xbias vdd ibias vmid vdd 0 bias
xcp up upb dn dnb vctrl ibias t0 t1 0 vmid vdd 0 cp
vsup vdd 0 {vdd}
vc vctrl 0 $vmid
vup up 0 0
vupb upb 0 $char_vdd
vdn dn 0 0
vdnb dnb 0 $char_vdd
vt0 t0 0 0
vt1 t1 0 0
.control
set wr_singlescale
set wr_vecnames
EOF
  for trim in 0 1 2 3; do
    echo "alter vt0 dc=$(awk -v t="$trim" -v v="$char_vdd" 'BEGIN { print t % 2 * v }')"
    echo "alter vt1 dc=$(awk -v t="$trim" -v v="$char_vdd" 'BEGIN { print int(t / 2) * v }')"
    echo "alter vup dc=$char_vdd"
    echo "alter vupb dc=0"
    echo "alter vdn dc=0"
    echo "alter vdnb dc=$char_vdd"
    echo "dc vc $char_window_v $char_stop $char_step"
    echo "let iup_ua = i(vc) * 1e6"
    echo "wrdata pump_up$trim.txt iup_ua"
    echo "alter vup dc=0"
    echo "alter vupb dc=$char_vdd"
    echo "alter vdn dc=$char_vdd"
    echo "alter vdnb dc=0"
    echo "dc vc $char_window_v $char_stop $char_step"
    echo "let idn_ua = -i(vc) * 1e6"
    echo "wrdata pump_dn$trim.txt idn_ua"
  done
  echo "quit"
  echo ".endc"
  echo ".end"
} > pump.sp
char_spice pump.sp
{
  echo "# pump currents at $SIGNOFF_CORNER, DC, preset low, up or dn driven alone (written by benches/characterise.sh)"
  echo "trim,vctrl_v,iup_ua,idn_ua"
  for trim in 0 1 2 3; do
    paste "pump_up$trim.txt" "pump_dn$trim.txt" |
      awk -v trim="$trim" 'NR > 1 { printf "%d,%.6f,%.6f,%.6f\n", trim, $1, $2, $4 }'
  done
} > tables/pump.csv
awk -F, -v points=9 '
  /^#/ || $1 == "trim" { next }
  { count[$1]++; if (!($3 > 0 && $4 > 0)) bad = bad " " $1 "@" $2 }
  END { for (t = 0; t < 4; t++) if (count[t] != points) bad = bad " trim" t ":" count[t] "points"; if (bad != "") { print bad; exit 1 } }' tables/pump.csv > pump.check ||
  char_fail "pump table has missing points or a current of the wrong sign:$(cat pump.check)"
char_say "pump currents at vmid: $(awk -F, -v v="$vmid" '$1 ~ /^[0-3]$/ && ($2 - v < 0.02 && v - $2 < 0.02) { printf "trim %s up %.1f dn %.1f uA; ", $1, $3, $4 }' tables/pump.csv)"

# Measure the detector's reset pulse and delays, and the reference buffer and divider delays
# The detector sees three cases: edges together (reset pulse), ref 1 ns early, fb 0.3 ns early. The
# run starts from 0 V with the supply ramped in 0.1 ns, the detector and divider held in reset: the
# latches have no reliable operating point.
cat > timing.sp <<EOF
* characterise: detector reset pulse and active-edge delays, reference buffer and divider delays
.include "$char_dir/common.inc"
.option chgtol=1e-17
xrefbuf ref_in ref_clk vdd 0 refbuf
xpfd ref_clk fb pfd_en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias 0 vdd 0 vmid vdd 0 cp
xlpf vctrl 0 lpf
xbias vdd ibias vmid vdd 0 bias
xdiv divclk div_rst fdiv vdd 0 div16
xfb_load 0 fdiv 0 load_up load_upb load_dn load_dnb vdd 0 pfd
vsup vdd 0 pwl(0 0 0.1n {vdd})
ven pfd_en 0 pwl(0 0 0.3n 0 0.32n {vdd})
rref ref_src ref_in 1k
vref ref_src 0 pwl(0 0 0.5n 0 0.525n {vdd} 1.5n {vdd} 1.525n 0 2n 0 2.025n {vdd} 3n {vdd} 3.025n 0 4n 0 4.025n {vdd} 5n {vdd} 5.025n 0)
rfb fb_src fb 1k
vfb fb_src 0 pwl(0 0 0.5n 0 0.525n {vdd} 1.5n {vdd} 1.525n 0 3n 0 3.025n {vdd} 3.5n {vdd} 3.525n 0 3.7n 0 3.725n {vdd} 4.5n {vdd} 4.525n 0)
vdivclk divclk 0 pulse(0 {vdd} 0.1n 15p 15p 110p 250p)
vdiv_rst div_rst 0 pwl(0 0 0.1n {vdd} 0.3n {vdd} 0.32n 0)
.control
* the last edge measured is fdiv's first fall, about 4.15 ns
tran 1p 4.7n 0 ${char_max_step_ps}p uic
meas tran refbuf_delay trig v(ref_src) val=$char_half rise=1 targ v(ref_clk) val=$char_half rise=1
meas tran up_rise when v(up)=$char_half rise=1 td=0.4n
meas tran dn_rise when v(dn)=$char_half rise=1 td=0.4n
meas tran up_fall when v(up)=$char_half fall=1 td=0.4n
meas tran dn_fall when v(dn)=$char_half fall=1 td=0.4n
meas tran up_delay trig v(ref_clk) val=$char_half rise=1 td=1.8n targ v(up) val=$char_half rise=1 td=1.8n
meas tran dn_delay trig v(fb) val=$char_half rise=1 td=3.6n targ v(dn) val=$char_half rise=1 td=3.6n
* the first fdiv rise follows the eighth divclk rise after div_rst falls, the first fall the sixteenth
meas tran div_rise trig v(divclk) val=$char_half rise=8 td=0.3n targ v(fdiv) val=$char_half rise=1 td=0.3n
meas tran div_fall trig v(divclk) val=$char_half rise=16 td=0.3n targ v(fdiv) val=$char_half fall=1 td=0.3n
let overlap = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2 - (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
let pfd_reset_ps = overlap * 1e12
let pfd_up_delay_ps = up_delay * 1e12
let pfd_dn_delay_ps = dn_delay * 1e12
let refbuf_delay_ps = refbuf_delay * 1e12
let div_delay_ps = div_rise * 1e12
let div_fall_delay_ps = div_fall * 1e12
print pfd_reset_ps pfd_up_delay_ps pfd_dn_delay_ps refbuf_delay_ps div_delay_ps div_fall_delay_ps
quit
.endc
.end
EOF
char_spice timing.sp
pfd_reset_ps=$(char_value pfd_reset_ps timing.log)
pfd_up_delay_ps=$(char_value pfd_up_delay_ps timing.log)
pfd_dn_delay_ps=$(char_value pfd_dn_delay_ps timing.log)
refbuf_delay_ps=$(char_value refbuf_delay_ps timing.log)
div_delay_ps=$(char_value div_delay_ps timing.log)
char_div_fall_ps=$(char_value div_fall_delay_ps timing.log)
char_range pfd_reset_ps "$pfd_reset_ps" 5 500
char_range pfd_up_delay_ps "$pfd_up_delay_ps" 0 500
char_range pfd_dn_delay_ps "$pfd_dn_delay_ps" 0 500
char_range refbuf_delay_ps "$refbuf_delay_ps" 0 200
# An edge counted wrong moves the delay by a 250 ps divclk period
char_range div_delay_ps "$div_delay_ps" 0 250
char_range div_fall_delay_ps "$char_div_fall_ps" 0 250
for char_name in pfd_reset_ps pfd_up_delay_ps pfd_dn_delay_ps refbuf_delay_ps div_delay_ps; do
  echo "$char_name = ${!char_name}"
done

# Measure the pulse-width window: the pulse width at which the window's flip-flop reads wide, fdiv lagging
# and leading, the model's pfd_window_ps their mean. The decks and sweeps are the window bench's
# (benches/window_deck.sh): refbuf, pfd and pwin, hold high, the pump's switch gates as loads.
char_window_started=$(date +%s)
win_include=$char_dir/common.inc
win_prefix=window_
source "$char_root/benches/window_deck.sh"
# Run a window deck; check that it reached its end
char_window_spice() {  # deck, end time in ns
  char_spice "$1"
  awk -v stop="$2" '$1 == "end_time" && $2 == "=" { found = 1; ok = $3 >= stop * 0.999e-9 }
    END { exit !(found && ok) }' "${1%.sp}.log" || char_fail "$1 did not reach $2 ns; see $char_dir/${1%.sp}.log"
}
# the reset pulse comes from the timing deck above, so the lag deck leaves out its offset-0 cycle
win_measure char_window_spice "$char_half" 0
[ "$win_found" = 1 ] || char_fail "no pulse-width window threshold (see $char_dir/window_lag.cycles)"
pfd_window_ps=$(awk -v a="$win_lead_ps" -v b="$win_lag_ps" 'BEGIN { printf "%.2f", (a + b) / 2 }')
char_range pfd_window_ps "$pfd_window_ps" 20 1000
echo "pfd_window_ps = $pfd_window_ps"
char_say "window $win_lead_ps ps leading, $win_lag_ps ps lagging, in $(( $(date +%s) - char_window_started )) s"

# Write the blocks table (the ring runs below ask the model which bands to measure finely)
{
  echo "# block values at $SIGNOFF_CORNER (written by benches/characterise.sh)"
  echo "name,value"
  echo "vdd_v,$char_vdd"
  echo "vmid_v,$vmid"
  echo "r1_ohm,$char_r1"
  echo "c1_f,$char_c1"
  echo "c2_f,$char_c2"
  echo "preset_ohm,$char_preset_ohm"
  echo "pfd_reset_ps,$pfd_reset_ps"
  echo "pfd_up_delay_ps,$pfd_up_delay_ps"
  echo "pfd_dn_delay_ps,$pfd_dn_delay_ps"
  echo "pfd_window_ps,$pfd_window_ps"
  echo "refbuf_delay_ps,$refbuf_delay_ps"
  echo "div_delay_ps,$div_delay_ps"
  echo "bias_settle_ns,$char_bias_settle"
  echo "phase_cin_f,$phase_cin"
  echo "ref_mhz_nominal,250"
} > tables/blocks.csv

# Ring, phase buffers with the phase load (phase_load.sh) and the divider in one transient: band code and vctrl step
# from span to span, and each span gives the first whole period after settling of the ring node that
# rises first. The ten nodes rise a tenth of a period apart, so a span waits at most that long for an
# edge instead of up to a whole period at n0; every node of the ring has the same period.
# Schedule lines are 'band vctrl_v length_ns'. The run starts from 0 V (uic) with the supply ramped
# in 0.1 ns and ring_start high until 0.3 ns: the latched ring has no reliable operating point.
char_ring_deck() {  # name, schedule
  local name=$1 schedule=$2 stop node
  ring_spans "$name" "$schedule" 0.7 "$char_vdd"
  stop=$(cat "$name.stop")
  {
    echo "* characterise: ring frequency against band and vctrl ($name)"
    echo ".include \"$char_dir/common.inc\""
    echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring"
    echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf"
    echo "xdiv divclk 0 fdiv vdd 0 div16"
    for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $phase_cin"; done
    echo "vsup vdd 0 pwl(0 0 0.1n {vdd})"
    echo "vstart ring_start 0 pwl(0 0 0.1n {vdd} 0.3n {vdd} 0.32n 0)"
    cat "$name.pwl"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p $stop 0 ${char_max_step_ps}p uic"
    echo "wrdata $name.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  char_say "ring run $name: $(wc -l < "$schedule") spans to $stop s"
  char_spice "$name.sp"
  char_ended "$name.txt" "$stop"
  # Each span's measuring window opens after the band's settling where the band changes (and in the
  # first span), after the vctrl settling elsewhere; nskmeas adds the vctrl settling to every window
  paste -d ' ' "$schedule" "$name.spans" | {
    local before="" band vc length start end
    while read -r band vc length start end; do
      printf '%.6e %s\n' "$(awk -v s="$start" -v a="$(char_settle_at "$before" "$band")" -v b="$char_settle_ns" \
        'BEGIN { print s + (a - b) * 1e-9 }')" "$end"
      before=$band
    done
  } > "$name.windows"
  # Pick each span's node: the first to rise through the middle after the window's settling
  awk -v level="$char_half" -v band=0.02 -v settle="${char_settle_ns}e-9" '
    NR == FNR { start[++n] = $1; stop[n] = $2; next }
    FNR == 1 { next }
    {
      t = $1
      if (s == 0) s = 1
      while (s <= n && t > stop[s]) s++
      for (k = 0; k < 10; k++) {
        v = $(k + 2)
        if (v < level - band / 2) low[k] = 1
        else if (low[k] && v >= level && FNR > 2) {
          low[k] = 0
          rise = pt + (t - pt) * (level - last[k]) / (v - last[k])
          for (j = (s > 1 ? s - 1 : 1); j <= s && j <= n; j++)
            if (rise >= start[j] + settle && rise <= stop[j] && !((j, k) in first)) first[j, k] = rise
        }
        last[k] = v
      }
      pt = t
    }
    END {
      for (j = 1; j <= n; j++) {
        best = -1
        for (k = 0; k < 10; k++) if ((j, k) in first && (best < 0 || first[j, k] < first[j, best])) best = k
        if (best < 0) { print "span " j - 1 " has no rising edge after settling" > "/dev/stderr"; exit 1 }
        print j - 1, best
      }
    }' "$name.windows" "$name.txt" > "$name.nodes" || char_fail "no node to measure in a span of $name"
  # Measure each node's spans and put the frequencies back in the spans' order
  : > "$name.freq.parts"
  for node in $(awk '{ print $2 }' "$name.nodes" | sort -nu); do
    awk -v node="$node" 'NR == FNR { if ($2 == node) take[$1] = 1; next } (FNR - 1) in take' \
      "$name.nodes" "$name.windows" > "$name.windows$node"
    "$char_meas" spans --wave "$name.txt" --col "v(n$node)" --level "$char_half" --spans "$name.windows$node" \
      --settle "${char_settle_ns}e-9" > "$name.freq$node" || char_fail "no frequency for a span of $name at n$node"
    awk -F, -v node="$node" 'NR == FNR { if ($2 == node) span[count++] = $1; next }
      FNR > 1 { print span[$1], $2 }' <(tr ' ' , < "$name.nodes") "$name.freq$node" >> "$name.freq.parts"
  done
  { echo "span,freq_ghz"; sort -n "$name.freq.parts" | tr ' ' ,; } > "$name.freq"
  [ "$(awk 'NR > 1' "$name.freq" | wc -l)" -eq "$(wc -l < "$schedule")" ] || char_fail "$name.freq is short"
  awk -F, 'NR > 1 && $1 != NR - 2 { exit 1 }' "$name.freq" || char_fail "$name.freq misses a span"
  paste -d ' ' "$schedule" <(awk -F, 'NR > 1 { print $2 }' "$name.freq") > "$name.points"
}

# Span length from a period in ns, a margin and the settling time: settling, then up to 0.15 of a period
# for the first edge of any node and the whole period measured
char_span() {  # period in ns, margin, settling in ns
  awk -v period="$1" -v margin="$2" -v settle="$3" \
    'BEGIN { printf "%.4f", settle + 0.02 + 1.15 * (1 + margin) * period }'
}
# Settling of a span in ns from the band before it (none for the first span) and its own band: a step of
# vctrl within a band settles within 1e-4 in 0.1 ns; after a band change the period takes up to 0.2 ns,
# and 0.45 ns where bit 3 turns on (note char-band-change-settling)
char_settle_at() {  # band before, band
  if [ "$1" = "$2" ]; then echo "$char_settle_ns"
  elif [ -n "$1" ] && [ $(($1 & 8)) -eq 0 ] && [ $(($2 & 8)) -ne 0 ]; then echo 0.45
  else echo 0.22; fi
}

# Write the oscillator table from the ring runs' points
char_write_osc() {
  {
    echo "# ring frequency at $SIGNOFF_CORNER with phase buffers, sampler loads and divider (written by benches/characterise.sh)"
    echo "band,vctrl_v,freq_ghz"
    cat "$@" | sort -k1,1n -k2,2g | awk '{ printf "%d,%.6f,%.6f\n", $1, $2, $4 }'
  } > tables/osc.csv
  awk -F, '
    /^#/ || $1 == "band" { next }
    $1 == band && !($2 > last) { print "band " $1 " not increasing at " $2; exit 1 }
    { band = $1; last = $2; count[$1]++ }
    END { for (b = 0; b < 16; b++) if (count[b] < 3) { print "band " b " has " count[b] + 0 " points"; exit 1 } }' tables/osc.csv > osc.check ||
    char_fail "$(cat osc.check)"
}

# Find the period at the slowest point of the fastest and the slowest band (spans for at most 0.66 and
# 0.31 ns; ss reads 0.53 and 0.23 ns)
printf '15 %s 1.0\n0 %s 0.6\n' "$char_window_v" "$char_window_v" > ring_probe.schedule
char_ring_deck ring_probe ring_probe.schedule
char_period15=$(awk 'NR == 1 { print 1 / $4 }' ring_probe.points)
char_period0=$(awk 'NR == 2 { print 1 / $4 }' ring_probe.points)
char_say "periods at $char_window_v V: band 0 $char_period0 ns, band 15 $char_period15 ns"

# Measure every band at the window ends and vmid, going up and down vctrl in turn so that a band
# changes at a constant vctrl. The period grows about linearly with the code (unit loads), within
# 1 % at tt, and the spans keep 5 % in hand.
: > ring_bands.schedule
for band in $(seq 0 15); do
  char_estimate=$(awk -v b="$band" -v p0="$char_period0" -v p15="$char_period15" 'BEGIN { print p0 + (p15 - p0) * b / 15 }')
  if [ $((band % 2)) -eq 0 ]; then char_points="$char_window_v $vmid $char_top"; else char_points="$char_top $vmid $char_window_v"; fi
  for vc in $char_points; do
    echo "$band $vc $(char_span "$char_estimate" 0.05 "$(char_settle_at "${char_before:-}" "$band")")" >> ring_bands.schedule
    char_before=$band
  done
done
unset char_before
char_ring_deck ring_bands ring_bands.schedule
char_write_osc ring_bands.points

# Measure six more points on each band that the model's lock points use, four steps on each side of vmid,
# again up and down vctrl in turn. The logic chooses the band at vmid, where these three points already
# hold the measured frequency, so the model on them picks the bands: the model bench's eight references
# (212.5, 250 and 287.5 MHz and the mid-band ones) and the loop runs' 250 MHz. The lock points lie
# within a quarter of the window of vmid, and the linear loop reads the tuning slope there: with the
# two points next to the window's ends left out, the crossovers move by up to 1.7 % (the model on the
# tables of the clean-clone CI run of 1cb2a24, 2026-12-23), so all six stay.
if [ "${mode:-model}" = loop ]; then
  "$char_model" cold --tables tables --ref-mhz 250 > model_cold_coarse.out 2> model_cold_coarse.log &&
    char_fine=$(awk '$1 == "band" && $2 == "=" { print $3 }' model_cold_coarse.out)
else
  "$char_model" bench --tables tables --jitter no > model_coarse.out 2> model_coarse.log &&
    char_fine=$(awk '$1 == "ref" { for (i = 1; i < NF; i++) if ($i == "band") print $(i + 1) + 0 }' model_coarse.log | sort -nu | tr '\n' ' ')
fi
if [ -z "${char_fine:-}" ]; then
  # The model failed on the three points a band: measure every band whose window reaches into 3.4 to
  # 4.6 GHz, the targets of 212.5 to 287.5 MHz
  char_say "the model chose no band on three points a band; every band reaching the targets is measured"
  char_fine=$(sort -k1,1n -k2,2g ring_bands.points | awk -v lo="$char_target_low_ghz" -v hi="$char_target_high_ghz" '
    { f[$1] = f[$1] " " $4 }
    END { for (b = 0; b < 16; b++) { split(f[b], p, " "); if (p[3] >= lo && p[1] <= hi) printf "%d ", b } }')
fi
[ -n "$char_fine" ] || char_fail "no band reaches into $char_target_low_ghz to $char_target_high_ghz GHz"
char_say "bands for the loop: $char_fine"
: > ring_fine.schedule
char_order=sort
for band in $char_fine; do
  char_period=$(awk -v b="$band" -v v="$char_window_v" '$1 == b && $2 == v { print 1 / $4 }' ring_bands.points)
  while read -r vc; do
    echo "$band $vc $(char_span "$char_period" 0.02 "$(char_settle_at "${char_before:-}" "$band")")"
    char_before=$band
  done < <(awk -v lo="$char_window_v" -v mid="$vmid" -v hi="$char_top" 'BEGIN {
    for (k = 1; k <= 3; k++) printf "%.6f\n", lo + (mid - lo) * k / 4
    for (k = 1; k <= 3; k++) printf "%.6f\n", mid + (hi - mid) * k / 4 }' | $char_order -g) >> ring_fine.schedule
  if [ "$char_order" = sort ]; then char_order="sort -r"; else char_order=sort; fi
done
unset char_before
char_ring_deck ring_fine ring_fine.schedule
char_write_osc ring_bands.points ring_fine.points
echo "fine_bands = $(echo $char_fine | wc -w)"
char_say "tables written in $char_dir/tables"

# Ask the model for the band of the 250 MHz cold start and its lock voltage with the reset trim
reset_trim=2
[ -x "$char_model" ] || char_fail "$char_model is missing; run make test first"
"$char_model" cold --tables tables --ref-mhz 250 > model_cold.out || char_fail "nskmodel cold failed at 250 MHz"
lock_band=$(char_value band model_cold.out)
"$char_model" loopgain --tables tables --ref-mhz 250 --band "$lock_band" --trim "$reset_trim" > model_loopgain.out ||
  char_fail "nskmodel loopgain failed for band $lock_band"
lock_vctrl=$(char_value lock_vctrl_v model_loopgain.out)
char_range lock_vctrl "$lock_vctrl" 0 "$char_vdd"

# Check that the model on the whole table still locks in the bands measured finely
char_used=$lock_band
if [ "${mode:-model}" != loop ]; then
  "$char_model" bench --tables tables --jitter no > model_check.out 2> model_check.log ||
    char_fail "nskmodel bench failed on the whole table; see $char_dir/model_check.log"
  char_used=$(awk '$1 == "ref" { for (i = 1; i < NF; i++) if ($i == "band") print $(i + 1) + 0 }' model_check.log | sort -nu | tr '\n' ' ')
fi
for band in $char_used; do
  case " $char_fine " in *" $band "*) ;; *) char_fail "the model locks in band $band, which was not measured finely" ;; esac
done

# Write the loop runs' values
cat > char.env <<EOF
# shell values at $SIGNOFF_CORNER (written by benches/characterise.sh)
vdd=$char_vdd
vmid=$vmid
phase_cin=$phase_cin
lock_band=$lock_band
lock_vctrl=$lock_vctrl
reset_trim=$reset_trim
refbuf_delay_ps=$refbuf_delay_ps
EOF
char_say "band $lock_band locks at $lock_vctrl V with trim $reset_trim (model)"
echo "characterise_minutes = $(awk -v s="$(( $(date +%s) - char_started ))" 'BEGIN { printf "%.1f", s / 60 }')"
cd "$char_root"
