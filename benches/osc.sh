#!/usr/bin/env bash
# Oscillator bench: range, band overlap, per-side reach, local gain and loop gain
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
meas=$root/build/meas/nskmeas
model=$root/build/model/nskmodel
refs_mhz=(212.5 250 287.5)
ratio=16
window_v=0.20
max_step_ps=2.5
hold_ns=${OSC_HOLD_NS:-0.65}
ramp_ns=${OSC_RAMP_NS:-1.4}

say() { printf '%s\n' "# osc: $*" >&2; }
for tool in "$meas" "$model"; do
  [ -x "$tool" ] || { echo "osc: $tool is missing; run make test first" >&2; exit 2; }
done
cd "$dir"
started=$(date +%s)

# Run one deck and check it finished
spice() {
  local deck=$1 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "osc: ngspice failed on $deck; see $dir/$log" >&2; tail -n 20 "$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error' "$log"; then
    echo "osc: $deck stopped early; see $dir/$log" >&2; grep -iE 'error|aborted|too small' "$log" | head -n 5 >&2; exit 1
  fi
}
value() {  # name, log
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
    { echo "osc: no $1 in $2" >&2; exit 1; }
}

# By hand only (make osc-rail), for sizing the loop before the ring moves onto its regulated rail (architecture,
# "Supply rejection"): RING_STAGE_L gives the ring's stage devices that length in the bench's own copy of the
# netlist (benches/ring_stage.sh), and RING_ON_VREG=1 runs the ring from vreg's output, vring, with vdd steady
# and vreg started at its operating point (benches/vreg_start.sh). CI sets neither: its osc runs are the IP as
# committed, the ring on vdd.
stage_l=${RING_STAGE_L:-}
on_vreg=${RING_ON_VREG:-0}
[[ "$on_vreg" =~ ^[01]$ ]] || { echo "osc: RING_ON_VREG '$on_vreg' is not 0 or 1" >&2; exit 2; }
netlist=$SIGNOFF_NETLIST
if [ -n "$stage_l" ]; then
  source "$root/benches/ring_stage.sh"
  ring_stage_netlist "$stage_l" osc_netlist.spice || exit 1
  netlist=$dir/osc_netlist.spice
  say "stage devices at $stage_l (the bench's copy of the netlist)"
fi

# The shunt keeps nodes behind off devices from floating at -40 C. The bias and detector decks cut
# chgtol so the step control sees the charge of stacked logic nodes, without which the bias enable edge
# stops a run; the ring runs without it, at twice the step.
cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$netlist"
.option rshunt=1e10
EOF
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
mkdir -p tables

# The load on each phase: the heavier of a sampler's clock pin and the rotator's mux inputs
source "$root/benches/phase_load.sh"
phase_load "$dir" "$vdd"

# Measure vmid as the search sees it, the preset path and the filter as scaled here
cat > preset.sp <<EOF
* osc: vctrl under preset, preset resistance and filter values
.include "$dir/common.inc"
xbias vdd ibias vmid vdd 0 bias
xcp 0 vdd 0 vdd vctrl ibias 0 vdd vdd vmid vdd 0 cp
xlpf vctrl 0 lpf
vsup vdd 0 {vdd}
iprobe 0 vctrl dc 0
.control
op
let vmid_v = v(vctrl)
let r1_ohm = @r.xlpf.r1[resistance]
let c1_f = @c.xlpf.c1[capacitance]
let c2_f = @c.xlpf.c2[capacitance]
print vmid_v r1_ohm c1_f c2_f
set vmid_value = "\$&vmid_v"
alter iprobe dc=2e-6
op
let preset_ohm = (v(vctrl) - \$vmid_value) / 2e-6
print preset_ohm
quit
.endc
.end
EOF
spice preset.sp
vmid=$(value vmid_v preset.log) r1=$(value r1_ohm preset.log) c1=$(value c1_f preset.log)
c2=$(value c2_f preset.log) preset_ohm=$(value preset_ohm preset.log)
awk -v v="$vmid" -v w="$window_v" -v top="$vdd" 'BEGIN { exit !(v > w && v < top - w) }' ||
  { echo "osc: vmid $vmid V lies outside the window" >&2; exit 1; }
echo "vmid_v = $vmid"
echo "preset_ohm = $preset_ohm"
echo "r1_ohm = $r1"
echo "c1_pf = $(awk -v c="$c1" 'BEGIN { printf "%.4f", c * 1e12 }')"
echo "c2_pf = $(awk -v c="$c2" 'BEGIN { printf "%.4f", c * 1e12 }')"

# Measure bias settling from bias_en, with the filter charging through preset
# Backward Euler: trapezoidal integration stopped at the enable edge at ff and -40 C.
cat > settle.sp <<EOF
* osc: bias settling from bias_en
.include "$dir/common.inc"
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
spice settle.sp
bias_settle_ns=0
for column in 'v(vmid)' 'v(vctrl)'; do
  settled=$("$meas" settle --wave settle.txt --col "$column" --from 1e-9 --tol 0.01 | awk '$1 == "settle_ns" { print $3 }')
  [ -n "$settled" ] || { echo "osc: $column never settled in settle.txt" >&2; exit 1; }
  bias_settle_ns=$(awk -v a="$bias_settle_ns" -v b="$settled" 'BEGIN { print (b > a ? b : a) }')
done
echo "bias_settle_ns = $bias_settle_ns"

# Measure the pump current of each trim against vctrl, each pump with its own bias
{
  echo "* osc: pump UP and DN current against vctrl for every trim"
  echo ".include \"$dir/common.inc\""
  echo "vsup vdd 0 {vdd}"
  echo "vsweep sweep 0 {vdd/2}"
  for trim in 0 1 2 3; do
    t0=0 t1=0
    [ $((trim & 1)) = 1 ] && t0=vdd
    [ $((trim >> 1 & 1)) = 1 ] && t1=vdd
    echo "xbias_up$trim vdd ibias_up$trim vmid_up$trim vdd 0 bias"
    echo "xcp_up$trim vdd 0 0 vdd vctrl_up$trim ibias_up$trim $t0 $t1 0 vmid_up$trim vdd 0 cp"
    echo "vmeter_up$trim vctrl_up$trim sweep 0"
    echo "xbias_dn$trim vdd ibias_dn$trim vmid_dn$trim vdd 0 bias"
    echo "xcp_dn$trim 0 vdd vdd 0 vctrl_dn$trim ibias_dn$trim $t0 $t1 0 vmid_dn$trim vdd 0 cp"
    echo "vmeter_dn$trim sweep vctrl_dn$trim 0"
  done
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "dc vsweep $window_v $(awk -v v="$vdd" -v w="$window_v" 'BEGIN { printf "%.4f", v - w + 1e-4 }') 0.01"
  echo "wrdata pump.txt v(sweep) $(for trim in 0 1 2 3; do printf 'i(vmeter_up%s) i(vmeter_dn%s) ' $trim $trim; done)"
  echo "quit"
  echo ".endc"
  echo ".end"
} > pump.sp
spice pump.sp
awk 'NR == 1 { next }
     { for (trim = 0; trim < 4; trim++) {
         up = $(3 + 2 * trim) * 1e6; dn = $(4 + 2 * trim) * 1e6
         if (!(up > 0 && dn > 0)) { print "osc: pump current not positive at " $2 " V" > "/dev/stderr"; exit 1 }
         row[trim] = row[trim] sprintf("%d,%.4f,%.4f,%.4f\n", trim, $2, up, dn) } }
     END { print "# written by benches/osc.sh from the pump sweep, up or dn driven alone"
           print "trim,vctrl_v,iup_ua,idn_ua"
           for (trim = 0; trim < 4; trim++) printf "%s", row[trim] }' pump.txt > tables/pump.csv
[ "$(grep -c '^[0-3],' tables/pump.csv)" -ge 20 ] || { echo "osc: pump table is short" >&2; exit 1; }
awk -F, -v v="$vmid" '$1 ~ /^[0-3]$/ && $2 - v < 0.005 && v - $2 <= 0.005 {
  printf "icp%s_vmid_ua = %.3f\n", substr("00011011", 2 * $1 + 1, 2), ($3 + $4) / 2 }' tables/pump.csv

# Measure the detector's reset pulse, and the reference buffer and divider delays
cat > timing.sp <<EOF
* osc: detector reset pulse, reference buffer and divider delays
.include "$dir/common.inc"
.option chgtol=1e-17
xrefbuf ref_in ref_clk vdd 0 refbuf
xpfd ref_clk fb pfd_en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias 0 vdd 0 vmid vdd 0 cp
xlpf vctrl 0 lpf
xbias vdd ibias vmid vdd 0 bias
xdiv divclk div_rst fdiv vdd 0 div16
xfb_load 0 fdiv 0 load_up load_upb load_dn load_dnb vdd 0 pfd
vsup vdd 0 {vdd}
ven pfd_en 0 pwl(0 0 0.3n 0 0.32n {vdd})
rref ref_src ref_in 1k
vref ref_src 0 pwl(0 0 0.5n 0 0.525n {vdd} 1.5n {vdd} 1.525n 0)
rfb fb_src fb 1k
vfb fb_src 0 pwl(0 0 0.5n 0 0.525n {vdd} 1.5n {vdd} 1.525n 0)
vdivclk divclk 0 pulse(0 {vdd} 0.1n 15p 15p 110p 250p)
vdiv_rst div_rst 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
.option method=trap
.control
tran 1p 3n 0 ${max_step_ps}p
meas tran refbuf_delay trig v(ref_src) val=$half rise=1 targ v(ref_clk) val=$half rise=1
meas tran up_rise when v(up)=$half rise=1 td=0.4n
meas tran dn_rise when v(dn)=$half rise=1 td=0.4n
meas tran up_fall when v(up)=$half fall=1 td=0.4n
meas tran dn_fall when v(dn)=$half fall=1 td=0.4n
* the first fdiv rise follows the eighth divclk rise after div_rst falls
meas tran div_rise trig v(divclk) val=$half rise=8 td=0.3n targ v(fdiv) val=$half rise=1 td=0.3n
let pfd_reset_ps = ((up_fall + dn_fall - abs(up_fall - dn_fall)) / 2 - (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2) * 1e12
let refbuf_delay_ps = refbuf_delay * 1e12
let div_delay_ps = div_rise * 1e12
print pfd_reset_ps refbuf_delay_ps div_delay_ps
quit
.endc
.end
EOF
spice timing.sp
pfd_reset_ps=$(value pfd_reset_ps timing.log) refbuf_delay_ps=$(value refbuf_delay_ps timing.log)
div_delay_ps=$(value div_delay_ps timing.log)
awk -v p="$pfd_reset_ps" -v r="$refbuf_delay_ps" -v d="$div_delay_ps" \
  'BEGIN { exit !(p > 5 && p < 500 && r > 0 && r < 200 && d > 0 && d < 250) }' ||
  { echo "osc: timing out of range: reset $pfd_reset_ps ps, refbuf $refbuf_delay_ps ps, divider $div_delay_ps ps" >&2; exit 1; }
echo "pfd_reset_ps = $pfd_reset_ps"
echo "refbuf_delay_ps = $refbuf_delay_ps"
echo "div_delay_ps = $div_delay_ps"

# Plan the tuning run: start at vmid, then each band across the window, direction alternating
# Slow bands get longer windows (about 2:1 from band 0 to band 15), so each has some ten points.
awk -v vdd="$vdd" -v vmid="$vmid" -v w="$window_v" -v hold="$hold_ns" -v ramp="$ramp_ns" '
  function point(t, v) { wave = wave sprintf(" %.4fn %.5f", t, v) }
  function window(kind, band, from, to) { printf "%s,%d,%.6e,%.6e\n", kind, band, from * 1e-9, to * 1e-9 > "schedule.csv" }
  function code(t, band) { switches = switches sprintf("%.4f %d\n", t, band) }
  BEGIN {
    bottom = w; top = vdd - w; settle = 0.1
    print "kind,band,from_s,to_s" > "schedule.csv"
    # supply ramp, ring_start pulse, start window at vmid
    point(0, 0); point(1, vmid); t = 4
    printf "%.4f %.4f\n", 1.5, 2.5 > "start.txt"
    window("start", 0, 3, 4)
    # band 0 up to the top first
    point(t, vmid); t += ramp / 2; point(t, top); window("ramp", 0, t - ramp / 2, t)
    window("top", 0, t + settle, t + hold); t += hold; end = top
    for (b = 0; b < 16; b++) {
      scale = 1 + b / 15
      if (b > 0) {
        code(t, b)
        window(end == top ? "top" : "bottom", b, t + settle * scale, t + hold * scale); t += hold * scale
      }
      next_end = end == top ? bottom : top
      point(t, end); t += ramp * scale; point(t, next_end); window("ramp", b, t - ramp * scale, t)
      end = next_end
      window(end == top ? "top" : "bottom", b, t + settle, t + hold * scale); t += hold * scale
    }
    point(t, end)
    printf "%s\n", wave > "vctrl.txt"
    printf "%s", switches > "switches.txt"
    printf "%.4f\n", t > "stop.txt"
  }'
stop_ns=$(cat stop.txt)
read -r start_rise start_fall < start.txt
bit_source() {  # bit; PWL of one band bit, 20 ps edges
  awk -v bit="$1" 'BEGIN { level = 0; printf "pwl(0 0" }
    { new = int($2 / 2 ^ bit) % 2
      if (new != level) printf " %.4fn {%d*vdd} %.4fn {%d*vdd}", $1, level, $1 + 0.02, new; level = new }
    END { print ")" }' switches.txt
}

# The ring's rail: vdd, or vreg's output started at its operating point with vdd steady (a regulator started
# from 0 V takes 10 to 25 ns to charge its decoupling)
ring_rail=vdd supply="pwl(0 0 1n {vdd})" rail_column=""
if [ "$on_vreg" = 1 ]; then
  source "$root/benches/vreg_start.sh"
  SIGNOFF_NETLIST=$netlist vreg_start_ic xvreg vring vreg.ic || exit 1
  ring_rail=vring supply="{vdd}" rail_column="v(vring)"
  say "the ring on vreg's output"
fi

# Tuning run from a supply ramp (the ring on vdd), ring_start pulsed as the sequencer does
# divclk drives the copy of the divider's input that ends phbuf's dummy taps: the same load as div16,
# without its four toggling stages, which take a fifth of the run time.
{
  echo "* osc: ring frequency over every band and the control window, from a supply ramp"
  echo ".include \"$dir/common.inc\""
  echo "xring vctrl band0 band1 band2 band3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 $ring_rail 0 ring"
  if [ "$on_vreg" = 1 ]; then echo "xvreg ring_start vring vdd 0 vreg"; cat vreg.ic; fi
  echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf"
  echo "xdivclk_load divclk vdd 0 phbuf_divload"
  for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $phase_cin"; done
  echo "vsup vdd 0 $supply"
  echo "vctrl vctrl 0 pwl($(cat vctrl.txt))"
  echo "vstart ring_start 0 pwl(0 0 ${start_rise}n 0 $(awk -v t="$start_rise" 'BEGIN { print t + 0.02 }')n {vdd} ${start_fall}n {vdd} $(awk -v t="$start_fall" 'BEGIN { print t + 0.02 }')n 0)"
  for k in 0 1 2 3; do echo "vband$k band$k 0 $(bit_source $k)"; done
  echo ".option method=trap"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "tran 1p ${stop_ns}n 0 ${max_step_ps}p uic"
  echo "wrdata tuning.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(vctrl) $rail_column"
  echo "quit"
  echo ".endc"
  echo ".end"
} > tuning.sp
say "tuning run of $stop_ns ns"
spice tuning.sp
awk -v stop="$stop_ns" 'NR > 1 { last = $1 } END { exit !(last >= stop * 1e-9 * 0.999) }' tuning.txt ||
  { echo "osc: tuning.txt ends before $stop_ns ns" >&2; exit 1; }
say "tuning run done after $(($(date +%s) - started)) s"
# The rail's level over the tuning windows, after the start window
if [ "$on_vreg" = 1 ]; then
  awk 'NR == 1 { for (k = 1; k <= NF; k++) if ($k == "v(vring)") c = k; next }
    c && $1 >= 4e-9 { v = $c; if (n == 0 || v < lo) lo = v; if (n == 0 || v > hi) hi = v; s += v; n++ }
    END { if (!n) exit 1; printf "vring_mean_v = %.5f\nvring_min_v = %.5f\nvring_max_v = %.5f\n", s / n, lo, hi }' tuning.txt ||
    { echo "osc: no v(vring) in tuning.txt" >&2; exit 1; }
fi

# Measure range, overlap, reach and gain, and the bands the search can keep
# Each side of a band must reach half the vmid step to its neighbour on that side, plus the count error
# and 1 %; the end bands use their one step for both sides.
refs_list=$(IFS=,; echo "${refs_mhz[*]}")
"$meas" osc --wave tuning.txt --schedule schedule.csv --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
  --vmid "$vmid" --refs-mhz "$refs_list" --ratio "$ratio" --table-out tables/osc.csv \
  --candidates-out candidates.csv > osc.out
cat osc.out
for check in start_ok phase_order_ok; do
  [ "$(value $check osc.out)" = 1 ] || { echo "osc: $check is not 1" >&2; exit 1; }
done

# Loop gain at each band the search can keep, with the trim the logic picks
cat > tables/blocks.csv <<EOF
# written by benches/osc.sh from its runs at this condition
name,value
vdd_v,$vdd
vmid_v,$vmid
r1_ohm,$r1
c1_f,$c1
c2_f,$c2
preset_ohm,$preset_ohm
pfd_reset_ps,$pfd_reset_ps
refbuf_delay_ps,$refbuf_delay_ps
div_delay_ps,$div_delay_ps
bias_settle_ns,$bias_settle_ns
ref_mhz_nominal,250
EOF
# A band the search keeps but that can't reach its target leaves the crossover figures unprinted.
echo "ref_mhz,band,trim,crossover_mhz,phase_margin_deg" > loopgain.csv
unreached=0
while IFS=, read -r ref band lock_v gain; do
  [ "$ref" = ref_mhz ] && continue
  if [ -z "$lock_v" ]; then
    echo "osc: band $band can't reach $ref MHz x $ratio inside the window" >&2
    unreached=$((unreached + 1))
    continue
  fi
  "$model" loopgain --tables tables --ref-mhz "$ref" --band "$band" --trim auto > "loopgain_${ref}_$band.out" ||
    { echo "osc: nskmodel loopgain failed at $ref MHz, band $band" >&2; exit 1; }
  out="loopgain_${ref}_$band.out"
  printf '%s,%s,%s,%s,%s\n' "$ref" "$band" "$(value trim "$out")" "$(value crossover_mhz "$out")" \
    "$(value phase_margin_deg "$out")" >> loopgain.csv
  say "$ref MHz band $band: lock $lock_v V, $gain GHz/V; model $(tr '\n' ' ' < "$out")"
done < candidates.csv
echo "unreached_targets = $unreached"
if [ "$unreached" = 0 ]; then
  "$meas" loop-range --table loopgain.csv
else
  echo "osc: crossover_min_mhz, crossover_max_mhz, phase_margin_deg not printed: $unreached targets out of reach" >&2
fi
say "done after $(($(date +%s) - started)) s"
