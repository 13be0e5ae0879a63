#!/bin/sh
# preset: vctrl held at vmid while the band search counts (design review R1)
#
# Bias, refbuf, detector, pump and filter, in two runs that follow the search: vctrl and C1 start at 0 V
# in one and at vdd in the other. bias_en and preset rise at 1 ns and pfd_en stays low. The bias wait
# (288 reference cycles) runs first with the reference quiet and fb static (low in the run from 0 V,
# high in the run from vdd), backward Euler at steps of at most 500 ps. The run then goes on from its node
# voltages (uic) with the reference running: 8 cycles, then four 32-cycle count windows back to back,
# fb changing at each window's start as it does when the search changes band:
#   from 0 V:  static low, 8 % fast, 40 % fast, static high
#   from vdd:  static high, 8 % slow, 40 % slow, static low
# so both starts see both static levels, and each of the four running cases is seen once. The start is
# forgotten by the end of the wait (vctrl within 0.1 mV of vmid at every corner), which is why the running
# cases are shared out between the starts and not run from both.
# The windows are trapezoidal at steps of at most 50 ps, with chgtol cut to 1e-17 C: the detector's stack
# nodes hold about that much charge, and a larger chgtol hides them from the step control (see notes).
# At ff, 100 ps steps, and 50 ps with chgtol at 1e-16 C, stopped at a reference edge (timestep too small
# at refbuf's input). The bias wait's backward Euler ran at 1e-16 C at every corner. preset_error_mv is the
# largest |vctrl - vmid| in the eight count windows. Each .control ends in quit: in batch mode ngspice
# runs a deck's .tran once more after its .control, which doubled every run.
set -u
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
cd "$SIGNOFF_DIR" || exit 1
settle_cycles=8
window_cycles=32

# The case: the blocks that act while the search counts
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

# Bias wait of one run: start name, filter start, fb level
write_wait() {
  cat > wait_$1.sp <<EOF
* preset bias wait, filter from $1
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
vfb fb 0 $3
xcase ref_source fb vctrl vmid bias_en preset pfd_en trim0 trim1 vdd 0 preset_case
.ic v(vctrl)=$2 v(xcase.xlpf.zero)=$2
.option method=gear maxord=1 rshunt=1e10 chgtol=1e-16
.tran 1n 1.153u 0 500p
.meas tran wait_error_mv find par('1000*abs(v(vctrl)-v(vmid))') at=1.153u
.control
run
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
wrnodev wait_$1.ic
quit
.endc
.end
EOF
}

# fb of one run: a pwl through its windows; each case is low, high, or a ratio to the reference
fb_source() {  # vdd, reference period ns, edge ns, first window ns, window ns, start level, cases...
  awk -v vdd="$1" -v tref="$2" -v edge="$3" -v first="$4" -v window="$5" -v start="$6" -v cases="$7" '
    function point(t, v) { printf " %.6fn %s", t, v; level = v }
    function go(t, v) { if (v != level) { point(t, level); point(t + edge, v) } }
    BEGIN {
      n = split(cases, c, " ")
      printf "pwl(0 %s", (start == "high" ? vdd : 0); level = (start == "high" ? vdd : 0)
      for (k = 1; k <= n; k++) {
        from = first + (k - 1) * window; to = from + window
        if (c[k] == "low") go(from, 0)
        else if (c[k] == "high") go(from, vdd)
        else {
          period = tref / c[k]
          if (level != 0) go(from, 0)
          for (t = from + 2 * edge; t + period / 2 + 2 * edge <= to; t += period) { go(t, vdd); go(t + period / 2, 0) }
        }
      }
      print ")"
    }'
}

# Count windows of one run: start name, fb start level, case names, case ratios
write_count() {
  first=$(awk -v s=$settle_cycles 'BEGIN { print 1 + 4 * s }')
  window=$(awk -v w=$window_cycles 'BEGIN { print 4 * w }')
  end=$(awk -v f="$first" -v w="$window" 'BEGIN { print f + 4 * w }')
  {
    cat <<EOF
* preset count windows, filter from $1: $3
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
vfb fb 0 $(fb_source '{vdd}' 4 0.02 "$first" "$window" "$2" "$4")
xcase ref_source fb vctrl vmid bias_en preset pfd_en trim0 trim1 vdd 0 preset_case
EOF
    grep '^\.ic v(\(xcase\.\|vctrl)\|vmid)\)' wait_$1.ic | grep -v '#'
    echo ".option method=trap rshunt=1e10 chgtol=1e-17"
    echo ".tran 1p ${end}n 0 50p uic"
    k=0
    for name in $3; do
      from=$(awk -v f="$first" -v w="$window" -v k=$k 'BEGIN { print f + k * w }')
      to=$(awk -v f="$first" -v w="$window" -v k=$k 'BEGIN { print f + (k + 1) * w }')
      echo ".meas tran ${name}_$1_error_mv max par('1000*abs(v(vctrl)-v(vmid))') from=${from}n to=${to}n"
      k=$((k + 1))
    done
    cat <<EOF
.meas tran vmid_v find v(vmid) at=$(awk -v e="$end" 'BEGIN { print e - 1 }')n
.control
run
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
quit
.endc
.end
EOF
  } > count_$1.sp
  echo "$end" > count_$1.end
}

# Run one deck; it must reach its end with no error
run() {  # deck, end time in s, figure it must print
  log=${1%.sp}.log
  echo "preset: running $1" >&2
  ngspice -b "$1" > "$log" 2>&1
  if grep -qi '^error\|fatal error\|timestep too small\|aborted' "$log" || ! grep -q "^$3 " "$log" ||
     ! awk -v stop="$2" '/^end_time = / { if ($3 >= stop * 0.999999) reached = 1 } END { exit !reached }' "$log"; then
    echo "preset: $1 failed; see $SIGNOFF_DIR/$log" >&2
    exit 1
  fi
}

# Bias waits
write_wait 0 0 0
write_wait vdd '{vdd}' '{vdd}'
for start in 0 vdd; do
  run wait_$start.sp 1.153e-6 wait_error_mv
  if [ ! -s wait_$start.ic ] || grep -qi '= *nan' wait_$start.ic; then
    echo "preset: wait_$start.sp saved no usable node voltages" >&2
    exit 1
  fi
done

# Count windows, the search's sequence from each start
write_count 0 low "low fast8 fast40 high" "low 1.08 1.4 high"
write_count vdd high "high slow8 slow40 low" "high 0.92 0.6 low"
for start in 0 vdd; do
  run count_$start.sp "$(cat count_$start.end)e-9" vmid_v
done

# Figures: each window, each wait's end, and the worst window
for start in 0 vdd; do
  awk -v s=$start '$1 == "wait_error_mv" && !done { printf "wait_%s_error_mv = %.6f\n", s, $3; done = 1 }' wait_$start.log
done
awk '$1 ~ /_error_mv$/ && $2 == "=" && !($1 in seen) { seen[$1]; printf "%s = %.4f\n", $1, $3 }' count_0.log count_vdd.log
awk '$1 ~ /_error_mv$/ && $2 == "=" && !($1 in seen) { seen[$1]; found++; if ($3 > worst) worst = $3 }
     $1 == "vmid_v" { vmid = $3 }
     END { if (found != 8) { print "preset: " found " windows measured, not 8" > "/dev/stderr"; exit 1 }
           printf "preset_error_mv = %.4f\nvmid_v = %.5f\n", worst, vmid }' count_0.log count_vdd.log
