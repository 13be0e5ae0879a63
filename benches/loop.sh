#!/usr/bin/env bash
# Loop bench
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
meas=$root/build/meas/nskmeas
target_ghz=4.0
ref_period_ns=4
phase_error_ps=500
step_ps=100
step_ns=${LOOP_STEP_NS:-280}
stop_ns=${LOOP_STOP_NS:-420}
max_step_ps=${LOOP_MAX_STEP_PS:-2.5}

say() { printf '%s\n' "# $*" >&2; }
[ -x "$meas" ] || { echo "loop: $meas is missing; run make meas first" >&2; exit 2; }
cd "$dir"
started=$(date +%s)

# Choose the netlist
# LOOP_BEH names blocks whose behavioural twin replaces the transistors (design work only).
read -r -a twins <<< "${LOOP_BEH:-}"
awk -v drop=" ${twins[*]:-} " '
  tolower($1) == ".subckt" && index(drop, " " tolower($2) " ") { skip = 1 }
  !skip { print }
  tolower($1) == ".ends" { skip = 0 }' "$SIGNOFF_NETLIST" > netlist.spice
for block in "${twins[@]}"; do cat "$root/beh/$block.sp" >> netlist.spice; done
echo "behavioural_blocks = ${#twins[@]}"

# Run one deck and check it reached its end
spice() {
  local deck=$1 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "loop: ngspice failed on $deck; see $dir/$log" >&2; tail -n 20 "$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$log"; then
    echo "loop: $deck stopped early; see $dir/$log" >&2; grep -iE 'error|aborted|too small' "$log" | head -n 5 >&2; exit 1
  fi
}
ended() {  # wave file, end time in s
  awk -v stop="$2" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' "$1" ||
    { echo "loop: $1 ends before $2 s" >&2; exit 1; }
}
value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2"; }

# Levels that switch at start-up rise in 20 ps at 1 ns; an edge at t = 0 stalls the first step
rise="pwl(0 0 1n 0 1.02n {vdd})"

# A 10 Gohm shunt on every node: without it the bias's enable line stops the run at bias_en's edge
# (timestep too small); it draws under 0.1 nA a node.
cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$dir/netlist.spice"
.include "$root/analog/pll.sp"
.option method=trap rshunt=1e10
EOF

# Measure vmid as the search sees it: bias, pump and filter with preset high
cat > vmid.sp <<EOF
* loop: vmid at this corner
.include "$dir/common.inc"
xbias en ibias vmid vdd 0 bias
xcp 0 vdd 0 vdd vctrl ibias 0 vdd vdd vmid vdd 0 cp
xlpf vctrl 0 lpf
vsup vdd 0 {vdd}
ven en 0 $rise
.control
tran 1p 300n 0 20p
meas tran vmid find v(vmid) at=300n
meas tran vpreset find v(vctrl) at=300n
quit
.endc
.end
EOF
spice vmid.sp
vmid=$(awk '$1 == "vpreset" && $2 == "=" { print $3 }' vmid.log)
[ -n "$vmid" ] || { echo "loop: no vmid in vmid.log" >&2; exit 1; }
say "vctrl under preset $vmid V"
echo "vmid_v = $vmid"

# Measure the sampler clock pin
cat > dff.sp <<EOF
* loop: DFF clock pin input charge
.include "$dir/common.inc"
xdff 0 vdd clk 0 qn DFFHQNx1_ASAP7_75t_R
vsup vdd 0 pwl(0 0 100p {vdd})
vclk clk 0 pulse(0 {vdd} 300p 25p 25p 200p 450p)
.control
* the kit flip-flop has no DC operating point here, so start from 0 V
tran 0.2p 1000p uic
meas tran qrise integ i(vclk) from=740p to=900p
let cin = -qrise / $vdd
print cin
quit
.endc
.end
EOF
spice dff.sp
cdff=$(awk '/^cin *=/ { print $3 }' dff.log)
[ -n "$cdff" ] || { echo "loop: no clock pin charge in dff.log" >&2; exit 1; }
awk -v c="$cdff" 'BEGIN { exit !(c > 0.05e-15 && c < 5e-15) }' ||
  { echo "loop: clock pin capacitance $cdff F is out of range" >&2; exit 1; }
echo "dff_clock_cin_ff = $(awk -v c="$cdff" 'BEGIN { printf "%.4f", c * 1e15 }')"

# Oscillator frequency at one band and control voltage
osc_runs=0
frequency() {  # band vctrl; sets freq in GHz
  local band=$1 vc=$2 name=osc_$((osc_runs += 1))
  local bits=("$((band & 1))" "$((band >> 1 & 1))" "$((band >> 2 & 1))" "$((band >> 3 & 1))")
  cat > "$name.sp" <<EOF
* loop: ring frequency, band $band, vctrl $vc
.include "$dir/common.inc"
xring vctrl b0 b1 b2 b3 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring
xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
xdiv divclk 0 fdiv vdd 0 div16
$(for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $cdff"; done)
vsup vdd 0 {vdd}
vctrl vctrl 0 $vc
$(for k in 0 1 2 3; do echo "vb$k b$k 0 {${bits[$k]}*vdd}"; done)
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 3n 0 ${max_step_ps}p
wrdata $name.txt v(n0)
quit
.endc
.end
EOF
  spice "$name.sp"
  ended "$name.txt" 3e-9
  "$meas" period --wave "$name.txt" --col 'v(n0)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --last 6 > "$name.out"
  freq=$(value freq_ghz "$name.out")
}

# Find the band nearest the target at vmid
low=0 high=15
while [ $((high - low)) -gt 1 ]; do
  mid=$(((low + high) / 2))
  frequency "$mid" "$vmid"; f=$freq
  say "band $mid at vmid: $f GHz"
  if awk -v f="$f" -v t="$target_ghz" 'BEGIN { exit !(f >= t) }'; then low=$mid; else high=$mid; fi
done
frequency "$low" "$vmid"; f_low=$freq
frequency "$high" "$vmid"; f_high=$freq
band=$(awk -v a="$f_low" -v b="$f_high" -v t="$target_ghz" -v la="$low" -v lb="$high" \
  'BEGIN { da = a - t; db = b - t; if (da < 0) da = -da; if (db < 0) db = -db; print (da <= db ? la : lb) }')
f_band=$([ "$band" = "$low" ] && echo "$f_low" || echo "$f_high")
say "band $band: $f_band GHz at vmid"
echo "band = $band"
echo "f_vmid_ghz = $f_band"

# Solve for the control voltage that gives the target
v0=$vmid f0=$f_band
v1=$(awk -v v="$vmid" -v f="$f_band" -v t="$target_ghz" 'BEGIN { print v + (t > f ? 0.03 : -0.03) }')
frequency "$band" "$v1"; f1=$freq
for attempt in 1 2 3 4; do
  v2=$(awk -v v0="$v0" -v f0="$f0" -v v1="$v1" -v f1="$f1" -v t="$target_ghz" -v top="$vdd" \
    'BEGIN { s = (f1 - f0) / (v1 - v0); if (s == 0) s = 1; v = v1 + (t - f1) / s;
             if (v < 0.15) v = 0.15; if (v > top - 0.15) v = top - 0.15; printf "%.5f", v }')
  frequency "$band" "$v2"; f2=$freq
  kvco=$(awk -v v1="$v1" -v f1="$f1" -v v2="$v2" -v f2="$f2" 'BEGIN { printf "%.4f", (f2 - f1) / (v2 - v1) }')
  v0=$v1 f0=$f1 v1=$v2 f1=$f2
  say "vctrl $v2 V: $f2 GHz"
  awk -v f="$f2" -v t="$target_ghz" 'BEGIN { d = f - t; exit !(d < 0.002 && d > -0.002) }' && break
done
vlock=$v1
echo "vctrl_start_v = $vlock"
echo "f_start_ghz = $f1"
echo "kvco_ghz_per_v = $kvco"
echo "characterisation_runs = $osc_runs"

# Settle bias and pump with the filter at the start voltage, and keep their node voltages
cat > settle.sp <<EOF
* loop: bias and pump settled at the start voltage
.include "$dir/common.inc"
xbias en ibias vmid vdd 0 bias
xcp 0 vdd 0 vdd vctrl ibias 0 vdd 0 vmid vdd 0 cp
xlpf vctrl 0 lpf
vsup vdd 0 {vdd}
ven en 0 $rise
.ic v(vctrl)=$vlock v(xlpf.zero)=$vlock
.control
tran 1p 300n 0 20p
meas tran vctrl_settled find v(vctrl) at=300n
wrnodev settle.ic
quit
.endc
.end
EOF
spice settle.sp
grep -q '^\.ic' settle.ic || { echo "loop: settle.sp wrote no node voltages" >&2; exit 1; }
sed -n 's/^\.ic v(\(xbias\.\|xcp\.\|xlpf\.\|vmid)\|ibias)\)/.ic v(xpll.\1/p; s/^\.ic v(vctrl)/.ic v(vctrl)/p' settle.ic > start.ic
say "vctrl after settling $(awk '$1 == "vctrl_settled" { print $3 }' settle.log) V"

# Sources for the whole deck
bits=("$((band & 1))" "$((band >> 1 & 1))" "$((band >> 2 & 1))" "$((band >> 3 & 1))")
loop_deck() {  # name, stop in ns, reference first edge in ns (empty: none), pfd_en rise in ns (empty: never)
  local name=$1 stop=$2 first=$3 enable=$4
  {
    echo "* loop: whole transistor deck ($name)"
    echo ".include \"$dir/common.inc\""
    echo "xpll ref_in en preset pfd_en div_rst t0 t1 b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 fdiv vctrl vdd 0 pll"
    for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $cdff"; done
    echo "vsup vdd 0 {vdd}"
    echo "ven en 0 {vdd}"
    echo "vpreset preset 0 0"
    echo "vt0 t0 0 0"
    echo "vt1 t1 0 {vdd}"
    for k in 0 1 2 3; do echo "vb$k b$k 0 {${bits[$k]}*vdd}"; done
    echo "vrst div_rst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)"
    if [ -n "$enable" ]; then
      echo "ven_pfd pfd_en 0 pwl(0 0 ${enable}n 0 $(awk -v t="$enable" 'BEGIN { print t + 0.02 }')n {vdd})"
    else
      echo "ven_pfd pfd_en 0 0"
    fi
    # reference: 0 to vdd, 20 ps 10-90 % edges, through 1 kOhm; 100 ps later from the step on
    echo "rsource ref_src ref_in 1k"
    if [ -n "$first" ]; then
      awk -v first="$first" -v period="$ref_period_ns" -v stop="$stop" -v step="$step_ns" -v delay="$step_ps" '
        BEGIN {
          printf "vref ref_src 0 pwl(0 0"
          edge = 0.025
          for (n = 0; ; n++) {
            t = first + n * period + (first + n * period >= step ? delay / 1000 : 0)
            if (t - edge / 2 > stop) break
            printf " %.6fn 0 %.6fn {vdd} %.6fn {vdd} %.6fn 0", t - edge / 2, t + edge / 2, t + period / 2 - edge / 2, t + period / 2 + edge / 2
          }
          print ")"
        }'
    else
      echo "vref ref_src 0 0"
    fi
    # The whole deck has no reliable operating point (its latches and ring), so it starts from these node
    # voltages and 0 V elsewhere; the ring starts by itself and the detector and divider are held.
    cat start.ic
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1p ${stop}n 0 ${max_step_ps}p uic"
    echo "wrdata $name.txt v(xpll.ref_clk) v(fdiv) i(vsup) v(vctrl)"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# Find the first divided edge with the detector held
loop_deck first 8 "" ""
spice first.sp
ended first.txt 8e-9
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
fb_first=$("$meas" edges --wave first.txt --col 'v(fdiv)' --level "$half" --edge rise | awk '$1 > 1.1e-9' | head -n 1)
[ -n "$fb_first" ] || { echo "loop: fdiv never rose in the first 8 ns" >&2; exit 1; }
say "first fdiv edge at $fb_first s"

# Measure the reference buffer delay in the same way
loop_deck refdelay 4 2 ""
spice refdelay.sp
ended refdelay.txt 4e-9
ref_edge=$("$meas" edges --wave refdelay.txt --col 'v(xpll.ref_clk)' --level "$half" --edge rise | awk '$1 > 1.9e-9' | head -n 1)
[ -n "$ref_edge" ] || { echo "loop: ref_clk never rose" >&2; exit 1; }
refbuf_ns=$(awk -v t="$ref_edge" 'BEGIN { printf "%.6f", t * 1e9 - 2 }')
echo "refbuf_delay_ps = $(awk -v t="$refbuf_ns" 'BEGIN { printf "%.2f", t * 1000 }')"

# Run the whole loop
first_ns=$(awk -v fb="$fb_first" -v d="$refbuf_ns" -v e="$phase_error_ps" 'BEGIN { printf "%.6f", fb * 1e9 - e / 1000 - d }')
enable_ns=$(awk -v t="$first_ns" 'BEGIN { printf "%.4f", t - 1.0 }')
awk -v t="$enable_ns" 'BEGIN { exit !(t > 1.1) }' ||
  { echo "loop: the first divided edge comes too early to place the reference" >&2; exit 1; }
loop_deck loop "$stop_ns" "$first_ns" "$enable_ns"
say "whole deck to $stop_ns ns, step at $step_ns ns"
loop_started=$(date +%s)
spice loop.sp
ended loop.txt "${stop_ns}e-9"
echo "loop_sim_minutes = $(awk -v s="$(( $(date +%s) - loop_started ))" 'BEGIN { printf "%.1f", s / 60 }')"

# Judge lock, static phase error and power
"$meas" loop --wave loop.txt --ref 'v(xpll.ref_clk)' --fb 'v(fdiv)' --supply 'i(vsup)' --vdd "$vdd" \
  --level "$half" --step-at "${step_ns}e-9" --tol-ps 25 --hold 32 --edges-out step_response.csv | tee loop.out
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - started ))" 'BEGIN { printf "%.1f", s / 60 }')"
