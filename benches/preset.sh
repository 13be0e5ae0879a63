#!/bin/sh
# preset: vctrl held at vmid while the band search counts (design review R1)
#
# Twelve cases of bias, refbuf, detector, pump and filter: fb static low, static high, 8 % and 40 % fast
# and slow of 250 MHz, each with vctrl and C1 starting at 0 V and at vdd. bias_en and preset rise at
# 1 ns and pfd_en stays low. The bias wait (288 reference cycles) runs first with the reference and fb
# quiet, backward Euler at 100 ps steps; cases that share a state there share that run. Each case then
# continues alone from its node voltages (uic) with the reference and fb running: 8 cycles to settle and
# two 32-cycle count windows, trapezoidal at steps of at most 50 ps. chgtol is cut to 1e-17 C: the
# detector's stack nodes hold about that much charge, and the default 1e-14 C hides them from the step
# control, so the step grows across a switching stack and Newton fails. preset_error_mv is the largest
# |vctrl - vmid| in the count windows.
set -u
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
cd "$SIGNOFF_DIR" || exit 1
jobs=${PRESET_JOBS:-1}
step=${PRESET_STEP:-50p}
chgtol=${PRESET_CHGTOL:-1e-17}
wait_step=${PRESET_WAIT_STEP:-100p}

# write the case
cat > case.sp <<'EOF'
.subckt preset_case ref_source fb vctrl vmid bias_en preset pfd_en trim0 trim1 vdd vss
rsource ref_source ref_in 1k
cw_ref_in ref_in vss {cwire*cscale}
xrefbuf ref_in ref_clk vdd vss refbuf
xpfd ref_clk fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl ibias trim0 trim1 preset vmid vdd vss cp
xlpf vctrl vss lpf
xbias bias_en ibias vmid vdd vss bias
.ends preset_case
EOF

# write the bias-wait deck of one state: fb level, filter start
write_wait() {
  name=$1 fb=$2 start=$3
  cat > wait_$name.sp <<EOF
* preset bias wait, state $name
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include case.sp
vsupply vdd 0 {vdd}
vbias_en bias_en 0 pwl(0 0 1n 0 1.02n {vdd})
vpreset preset 0 pwl(0 0 1n 0 1.02n {vdd})
vpfd_en pfd_en 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vref ref_source 0 0
vfb fb 0 $fb
xcase ref_source fb vctrl vmid bias_en preset pfd_en trim0 trim1 vdd 0 preset_case
.ic v(vctrl)=$start v(xcase.xlpf.zero)=$start
.option method=gear maxord=1 rshunt=1e10 chgtol=$chgtol
.tran 1n 1.153u 0 $wait_step
.control
run
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
wrnodev wait_$name.ic
.endc
.end
EOF
}

# write the count-window deck of one case: fb case, filter start
write_count() {
  fb=$1 start=$2
  state=low; [ $fb = high ] && state=high
  case $fb in
    low) source=0 ;;
    high) source='{vdd}' ;;
    fast8) source='pulse(0 {vdd} 1.3n {edge} {edge} {tref/1.08/2-edge} {tref/1.08})' ;;
    slow8) source='pulse(0 {vdd} 1.3n {edge} {edge} {tref/0.92/2-edge} {tref/0.92})' ;;
    fast40) source='pulse(0 {vdd} 1.3n {edge} {edge} {tref/1.4/2-edge} {tref/1.4})' ;;
    slow40) source='pulse(0 {vdd} 1.3n {edge} {edge} {tref/0.6/2-edge} {tref/0.6})' ;;
  esac
  {
    cat <<EOF
* preset count windows, fb $fb, filter started at $start
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include case.sp
.param tref=4n edge=20p
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vpreset preset 0 {vdd}
vpfd_en pfd_en 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
vfb fb 0 $source
xcase ref_source fb vctrl vmid bias_en preset pfd_en trim0 trim1 vdd 0 preset_case
EOF
    grep '^\.ic v(\(xcase\.\|vctrl)\|vmid)\)' wait_${state}_$start.ic | grep -v '#'
    cat <<EOF
.option method=trap rshunt=1e10 chgtol=$chgtol
.tran 1p 320n 0 $step uic
.meas tran window1_error_mv max par('1000*abs(v(vctrl)-v(vmid))') from=32n to=160n
.meas tran window2_error_mv max par('1000*abs(v(vctrl)-v(vmid))') from=192n to=320n
.meas tran vmid_v find v(vmid) at=320n
.control
run
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
.endc
.end
EOF
  } > count_${fb}_$start.sp
}

# run decks, at most $jobs at once
run_all() {
  pids=""
  for deck in "$@"; do
    echo "preset: running $deck" >&2
    ngspice -b $deck > ${deck%.sp}.log 2>&1 &
    pids="$pids $!"
    if [ $(echo $pids | wc -w) -ge $jobs ]; then
      for pid in $pids; do wait $pid; done
      pids=""
    fi
  done
  for pid in $pids; do wait $pid; done
}

# check a run reached its end
check() {
  log=$1 figure=$2
  if grep -qi 'timestep too small\|^error\|fatal error\|aborted' $log || ! grep -q "^$figure " $log ||
     ! awk '/^end_time = / { if ($3 >= 3.2e-7 * 0.999999) reached = 1 } END { exit !reached }' $log; then
    echo "preset: $log failed" >&2
    exit 1
  fi
}

# bias wait
for state in low high; do
  level=0; [ $state = high ] && level='{vdd}'
  write_wait ${state}_0 "$level" 0
  write_wait ${state}_vdd "$level" '{vdd}'
done
run_all wait_low_0.sp wait_high_0.sp wait_low_vdd.sp wait_high_vdd.sp
for state in low_0 high_0 low_vdd high_vdd; do
  if [ ! -s wait_$state.ic ] || grep -qi '= *nan' wait_$state.ic || grep -qi 'timestep too small\|^error\|fatal error\|aborted' wait_$state.log ||
     ! awk '/^end_time = / { if ($3 >= 1.153e-6 * 0.999999) reached = 1 } END { exit !reached }' wait_$state.log; then
    echo "preset: wait_$state.sp failed" >&2
    exit 1
  fi
done

# count windows, one case a deck
decks=""
for start in 0 vdd; do
  for fb in low high fast8 slow8 fast40 slow40; do
    write_count $fb $start
    decks="$decks count_${fb}_$start.sp"
  done
done
run_all $decks
for deck in $decks; do
  check ${deck%.sp}.log window2_error_mv
done

# figures
for deck in $decks; do
  awk -v name=${deck%.sp} '/^window[12]_error_mv / { if ($3 > worst) worst = $3 }
    END { printf "%s_error_mv = %.4f\n", name, worst }' ${deck%.sp}.log
done
awk '/^window[12]_error_mv / { if ($3 > worst) worst = $3 }
     /^vmid_v / { vmid = $3 }
     END { printf "preset_error_mv = %.4f\nvmid_v = %.5f\n", worst, vmid }' count_*.log
