#!/usr/bin/env bash
# Holdover droop bench: vctrl held on the loop filter with the pump off (design review R23)
#
# During a reference gap the pulse-width window's cut holds the detector reset, so up and dn are low and
# upb and dnb high, preset stays low and the bias runs: what moves vctrl is the pump's off-state leakage
# (its steering switches, sources and sinks, the dummy node's follower), the preset switch's leakage to
# vmid and the filter. The deck is cp, lpf and bias wired as analog/pll.sp wires them, preset low, bias_en
# high, with the held detector's outputs at the rails: up and dn at 0 V, upb and dnb at vdd, as its output
# inverters hold them while it is reset. The detector itself is not in the deck: held reset it drives only
# the pump's steering gates, and at ff (-40 C) its reset delay's MOS capacitor has no operating point
# without ngspice's rshunt, which puts 10 Gohm on every node, the internal nodes of the devices on vctrl
# among them, and moved the droop at tt by up to 0.05 mV (see notes). So this deck runs with no shunt.
#
# Start points: vctrl and C1's node both at the control window's ends (0.20 V and vdd - 0.20 V) and at
# vmid, the bias's own vmid from a first operating point. Trims: the three that TRIM_TABLE in
# rtl/nsk_pkg.sv holds (01, 10 and 11; 00 is never picked), all of them, because the trim sets the current
# through the dummy branch and so the drop across the steering switches that are off, and which trim leaks
# most differs with the start point. Nine cases, each in its own run: the
# operating point settles the bias, servo and follower with vctrl and C1 held at the start, then 5 us of
# holdover. The droop is |vctrl(5 us) - vctrl(0)|; drift_pct is the worst droop as a frequency at the
# plan's highest Kvco, 4.5 GHz/V, over 4.0 GHz.
set -euo pipefail

bench=hold
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
hold_us=5
window_v=0.20
# Highest Kvco of the architecture's plan and the output frequency in lock
kvco_max_ghz_per_v=4.5
f_lock_ghz=4.0
# 10 ns maximum step: nothing switches, and C2 with R1 settles in 4 ns; the ramp of vctrl is all that moves
max_step_ns=10
trims="1 2 3"

say() { printf '# %s: %s\n' "$bench" "$*" >&2; }
fail() { printf '%s: %s\n' "$bench" "$*" >&2; exit 1; }
evaluate() { awk "BEGIN { printf \"%.6f\", $1 }"; }
value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
  fail "no $1 in $2"; }
started=$(date +%s)
cd "$dir"

# Run one deck; it must reach its end time with no error (an aborted ASAP7 run can exit 0)
spice() {  # deck, end time in s
  local deck=$1 stop=$2 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    tail -n 20 "$log" >&2; fail "ngspice failed on $deck; see $dir/$log"
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|no such vector|unknown parameter|no such device|no convergence' "$log"; then
    grep -iE 'error|aborted|too small|no such|convergence' "$log" | head -n 5 >&2; fail "$deck stopped early; see $dir/$log"
  fi
  awk -v stop="$2" '$1 == "end_time" && $2 == "=" { found = 1; ok = $3 >= stop * 0.999999 }
    END { exit !(found && ok) }' "$log" || fail "$deck did not reach $stop s; see $dir/$log"
}

# The case: the blocks that act in holdover, as analog/pll.sp wires them, and the held detector's outputs
cat > case.sp <<'EOF'
.subckt hold_case vctrl vmid trim0 trim1 vdd vss
xcp up upb dn dnb vctrl ibias trim0 trim1 preset vmid vdd vss cp
xlpf vctrl vss lpf
xbias vdd ibias vmid vdd vss bias
vup up vss 0
vupb upb vss {vdd}
vdn dn vss 0
vdnb dnb vss {vdd}
vpreset preset vss 0
.ends hold_case
EOF

cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$dir/case.sp"
.option method=trap
EOF

# The bias's vmid: one case's operating point, vctrl at the window's middle
cat > vmid.sp <<EOF
* $bench: the bias's vmid at the operating point
.include "$dir/common.inc"
vsup vdd 0 {vdd}
xcase vctrl vmid 0 vdd vdd 0 hold_case
.ic v(vctrl)=$(evaluate "$vdd / 2") v(xcase.xlpf.zero)=$(evaluate "$vdd / 2")
.control
tran 1n 10n 0 1n
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
meas tran vmid_v find v(vmid) at=10n
meas tran ibias_v find v(xcase.ibias) at=10n
quit
.endc
.end
EOF
spice vmid.sp 10e-9
vmid=$(value vmid_v vmid.log)
ibias=$(value ibias_v vmid.log)
awk -v v="$vmid" -v lo="$window_v" -v hi="$(evaluate "$vdd - $window_v")" 'BEGIN { exit !(v > lo && v < hi) }' ||
  fail "vmid $vmid V is outside the control window: the bias has not started"
awk -v v="$ibias" 'BEGIN { exit !(v > 0.1) }' || fail "the pump's mirror line is at $ibias V: the bias has not started"
say "vmid $vmid V, mirror line $ibias V at the operating point"

# Holdover: one run a case
# Each case runs on its own: at ff (-40 C) the nine cases in one deck found no operating point (gmin and
# source stepping failed at a disabled sink segment's drain), while each alone found one (see notes).
write_case() {  # name, trim, start voltage
  cat > "$1.sp" <<EOF
* $bench: $hold_us us of holdover, trim $2, vctrl and C1 from $3 V
.include "$dir/common.inc"
vsup vdd 0 {vdd}
xcase vctrl vmid t0 t1 vdd 0 hold_case
vt0 t0 0 {$(( $2 & 1 ))*vdd}
vt1 t1 0 {$(( $2 >> 1 ))*vdd}
.ic v(vctrl)=$3 v(xcase.xlpf.zero)=$3
.control
tran 1n ${hold_us}u 0 ${max_step_ns}n
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
meas tran start_v find v(vctrl) at=0
meas tran end_v find v(vctrl) at=${hold_us}u
meas tran vmid_end_v find v(vmid) at=${hold_us}u
* the difference of the first and last points, at full precision: a measure keeps seven digits
let vc = v(vctrl)
let droop_mv = (vc[length(vc)-1] - vc[0]) * 1000
print droop_mv
quit
.endc
.end
EOF
}

# Figures: each case's droop, the worst and its frequency at the highest Kvco
worst=0 worst_name=
for trim in $trims; do
  for start in low mid high; do
    case $start in
      low) v=$window_v ;;
      mid) v=$vmid ;;
      high) v=$(evaluate "$vdd - $window_v") ;;
    esac
    name=t$((trim >> 1))$((trim & 1))_$start
    write_case "$name" "$trim" "$v"
    spice "$name.sp" "${hold_us}e-6"
    v0=$(value start_v "$name.log")
    v1=$(value end_v "$name.log")
    vm=$(value vmid_end_v "$name.log")
    awk -v a="$v0" -v v="$v" 'BEGIN { d = a - v; exit !(d < 1e-4 && d > -1e-4) }' ||
      fail "case $name: vctrl starts at $v0 V, not at $v V"
    awk -v v="$vm" -v m="$vmid" 'BEGIN { d = v - m; exit !(d < 0.005 && d > -0.005) }' ||
      fail "case $name: vmid $vm V at the end, against $vmid V at the operating point: the bias is not settled"
    droop=$(value droop_mv "$name.log")
    awk -v d="$droop" -v a="$v0" -v b="$v1" 'BEGIN { e = d - (b - a) * 1000; exit !(e < 0.001 && e > -0.001) }' ||
      fail "case $name: droop $droop mV does not match its measures $v0 and $v1 V"
    echo "droop_${name}_mv = $(awk -v d="$droop" 'BEGIN { printf "%.5f", d }')"
    if awk -v d="$droop" -v w="$worst" 'BEGIN { exit !((d < 0 ? -d : d) > w) }'; then
      worst=$(awk -v d="$droop" 'BEGIN { printf "%.5f", d < 0 ? -d : d }')
      worst_name=$name
      worst_start=$v0
    fi
  done
done
[ -n "$worst_name" ] || fail "no case moved vctrl at all"
echo "vmid_v = $vmid"
echo "droop_mv = $worst"
echo "drift_pct = $(evaluate "$worst * 1e-3 * $kvco_max_ghz_per_v / $f_lock_ghz * 100")"
echo "worst_start_v = $(evaluate "$worst_start")"
# the trim as a number, trim1 * 2 + trim0, as lock_band.sh prints it
echo "worst_trim = $(( 2 * ${worst_name:1:1} + ${worst_name:2:1} ))"
say "worst: trim ${worst_name:1:2} from $(evaluate "$worst_start") V, $worst mV over $hold_us us"
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - started ))" 'BEGIN { printf "%.2f", s / 60 }')"
