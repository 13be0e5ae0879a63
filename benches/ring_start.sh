#!/bin/sh
# ring_start: ring start-up released by ring_start (design review R16)
#
# Four cases of ring and phbuf: from the latched state (rail A high, rail B low) and from a 10 ns supply
# ramp, each at band code 0 and 15. ring_start follows the supply from the start, as the sequencer holds
# it from reset; vctrl rises from 0 V to vmid (0.475 vdd, the centre of the bands' tuning curves) while
# it is held, as the filter charges during the bias wait, and ring_start falls 2 ns after vctrl has
# settled. Each phase ends in the pin it drives (a DFFHQNx1 clock pin, the div16 input). From the release
# on, nskmeas ringorder judges every cycle of n0: each of n1..n9 must rise once in it, k/10 of the way
# through, within 0.3 of a spacing (the fundamental mode), and the last 8 cycles must all pass. start_ok
# is 1 only when all four cases pass; start_ns_CASE runs from the release to the first n0 edge from which
# every cycle is in order.
set -u
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
meas=${NSKMEAS:-$(pwd)/build/meas/nskmeas}
[ -x "$meas" ] || { echo "ring_start: $meas is not built (make meas)" >&2; exit 1; }
cd "$SIGNOFF_DIR" || exit 1
vmid_ratio=${RING_START_VMID_RATIO:-0.475}
step=${RING_START_STEP:-2p}

# timeline in ns: supply ramp, vctrl ramp, release, end
t_supply=10
t_vctrl0=11
t_vctrl1=16
t_release=18
t_stop=24

# write the deck of one case: name, start (latched | ramp), band code
# The .control ends in quit: in batch mode ngspice runs the deck's .tran once more after it.
write_case() {
  name=$1 start=$2 code=$3
  bit0=$((code & 1)) bit1=$((code >> 1 & 1)) bit2=$((code >> 2 & 1)) bit3=$((code >> 3 & 1))
  if [ "$start" = ramp ]; then
    supply="pwl(0 0 ${t_supply}n {vdd})"
    state="* no initial state: every node starts at 0 V"
  else
    supply="{vdd}"
    state=".ic v(n0)={vdd} v(n2)={vdd} v(n4)={vdd} v(n6)={vdd} v(n8)={vdd} v(n1)=0 v(n3)=0 v(n5)=0 v(n7)=0 v(n9)=0"
  fi
  cat > $name.sp <<EOF
* ring start-up, case $name: release by ring_start from the $start state at band code $code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vmid={$vmid_ratio*vdd}
.param dff_clk_cin=0.47f
.param div_cin=0.22f

* supply, start, bank and control
vsupply vdd 0 $supply
estart hold 0 vdd 0 1
vrelease release 0 pwl(0 {vdd} ${t_release}n {vdd} ${t_release}.02n 0)
bstart ring_start 0 v=min(v(hold), v(release))
vctrl vctrl 0 pwl(0 0 ${t_vctrl0}n 0 ${t_vctrl1}n {vmid})
vband0 band0 0 pwl(0 0 ${t_supply}n {vdd*$bit0})
vband1 band1 0 pwl(0 0 ${t_supply}n {vdd*$bit1})
vband2 band2 0 pwl(0 0 ${t_supply}n {vdd*$bit2})
vband3 band3 0 pwl(0 0 ${t_supply}n {vdd*$bit3})

* ring and its loads
xring vctrl band0 band1 band2 band3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring
xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
cph0 ph0 0 {dff_clk_cin*cscale}
cph1 ph1 0 {dff_clk_cin*cscale}
cph2 ph2 0 {dff_clk_cin*cscale}
cph3 ph3 0 {dff_clk_cin*cscale}
cph4 ph4 0 {dff_clk_cin*cscale}
cph5 ph5 0 {dff_clk_cin*cscale}
cph6 ph6 0 {dff_clk_cin*cscale}
cph7 ph7 0 {dff_clk_cin*cscale}
cph8 ph8 0 {dff_clk_cin*cscale}
cph9 ph9 0 {dff_clk_cin*cscale}
cdivclk divclk 0 {div_cin*cscale}
$state

* held snapshot at the release: n1..n6 low, n7..n0 high
.meas tran held_n0 find v(n0) at=${t_release}n
.meas tran held_n1 find v(n1) at=${t_release}n
.meas tran held_n5 find v(n5) at=${t_release}n
.meas tran held_n6 find v(n6) at=${t_release}n

.option method=trap rshunt=1e10
.tran $step ${t_stop}n ${t_release}n $step uic
.control
run
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)
quit
.endc
.end
EOF
}

# run the four cases one after another
ok=1
failed=0
cols="v(n0),v(n1),v(n2),v(n3),v(n4),v(n5),v(n6),v(n7),v(n8),v(n9)"
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
for case in latched_0 latched_15 ramp_0 ramp_15; do
  start=${case%_*} code=${case#*_}
  write_case "$case" "$start" "$code"
  echo "ring_start: case $case at $(date -u +%H:%M:%S)" >&2
  ngspice -b "$case.sp" > "$case.log" 2>&1
  status=$?
  end_time=$(awk '$1 == "end_time" { print $3 }' "$case.log")
  if [ $status -ne 0 ] || [ -z "$end_time" ] || \
     ! awk -v t="$end_time" -v s="$t_stop" 'BEGIN { exit !(t >= s * 1e-9 * 0.9999) }'; then
    echo "ring_start: case $case stopped before ${t_stop} ns (status $status, end ${end_time:-none})" >&2
    failed=1
    continue
  fi

  # judge order and spacing from the release
  if ! "$meas" ringorder --wave "$case.txt" --cols "$cols" --level "$level" \
      --from "${t_release}e-9" --tol 0.3 --hold 8 > "$case.meas"; then
    echo "ring_start: nskmeas failed on case $case" >&2
    failed=1
    continue
  fi
  started=$(awk '$1 == "started" { print $3 }' "$case.meas")
  echo "ring_start: case $case held at release: $(awk '/^held_n[0-9] *=/ && !seen[$1]++ { printf "%s=%s ", $1, $3 }' "$case.log")" >&2
  echo "ring_start: case $case: $(tr '\n' ' ' < "$case.meas")" >&2
  if [ "$started" = 1 ]; then
    awk -v c="$case" '$1 == "start_ns" { print "start_ns_" c " = " $3 }' "$case.meas"
  else
    ok=0
  fi
done
[ $failed -eq 0 ] || exit 1
echo "start_ok = $ok"
