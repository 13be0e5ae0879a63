#!/usr/bin/env bash
# release: first phase error after the falling-edge release
set -euo pipefail

root=$PWD
meas=$root/build/meas/nskmeas
phases=8
tstop=7.2n

say() { printf '%s\n' "release: $*" >&2; }
[ -x "$meas" ] || { say "$meas is missing; run make meas first"; exit 2; }
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"

cd "$SIGNOFF_DIR"
started=$(date +%s)

# Write the deck of one phase step
# The .control ends in quit: in batch mode ngspice runs the deck's .tran once more after it.
write_deck() {
  local k=$1
  cat > release_$k.sp <<EOF
* release: first phase error at the detector, divclk started $k eighths of a period late
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param tref=4n
.param tosc=250p
.param k=$k
.param edge=25p $ 25 ps full swing is 20 ps 10-90 %

* ramp the supply
* The detector has no operating point at full supply, so every node starts at 0 V.
vsupply vdd 0 pwl(0 0 200p {vdd})

* drive the reference pad, falling at 0.5 ns and 4.5 ns, rising at 2.5 ns and 6.5 ns
vref_pad ref_pad 0 pulse({vdd} 0 0.5n {edge} {edge} {tref/2-edge} {tref})
rref_pad ref_pad ref_in 1k
xrefbuf ref_in ref_clk vdd 0 refbuf

* drive ring node n0 at 4.0 GHz from 3.3 ns, hold the others low
* The divider is held in reset until 4.5 ns, so the node idles before that.
vnode node 0 pulse(0 {vdd} {3.3n+k*tosc/8} {edge} {edge} {tosc/2-edge} {tosc})
rnode node n0 1k
xphbuf n0 0 0 0 0 0 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
cph0 ph0 0 0.45f $ a sampler clock pin at tt

* register the release on the falling ref_clk edge, in the kit's falling-edge flip-flop
* The sequencer's request changes after the rising edge at 2.5 ns. The edge at 0.5 ns stores the held state
* (div_rst high, pfd_en low) and the edge at 4.5 ns releases both, as the logic does from one register.
vrequest request_src 0 pwl(0 0 3n 0 3.025n {vdd})
rrequest request_src request 1k
xrelease 0 vdd ref_clk request release_n DFFLQNx1_ASAP7_75t_R
xenable 0 vdd release_n pfd_en INVx1_ASAP7_75t_R

* place the blocks under test
xdiv divclk release_n fdiv vdd 0 div16
xpfd ref_clk fdiv pfd_en up upb dn dnb vdd 0 pfd

.option method=trap rshunt=1e10
.tran 1p $tstop
.meas tran level_v param='vdd/2'
.control
set wr_singlescale
set wr_vecnames
run
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
wrdata release_$k.txt v(ref_clk) v(fdiv) v(up) v(dn) v(pfd_en)
quit
.endc
.end
EOF
}

# Run one deck and check that it reached its end
run_deck() {
  local k=$1 log=release_$1.log
  if ! ngspice -b release_$k.sp > "$log" 2>&1; then
    say "ngspice failed on release_$k.sp; see $SIGNOFF_DIR/$log"; tail -n 20 "$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$log"; then
    say "release_$k.sp stopped early; see $SIGNOFF_DIR/$log"; exit 1
  fi
  awk -v stop="${tstop%n}e-9" 'NR > 1 { last = $1 } END { exit !(NR > 1 && last >= stop * 0.999) }' \
    release_$k.txt || { say "release_$k.txt ends before $tstop"; exit 1; }
}

# Run the eight phase steps of one oscillator period
waves=""
for ((k = 0; k < phases; k++)); do
  write_deck $k
  run_deck $k
  waves=${waves:+$waves,}release_$k.txt
  say "phase step $k of $phases done, $(($(date +%s) - started)) s"
done

# Measure at the detector's inputs
# Each error is the first fdiv rise after pfd_en rises less the ref_clk rise it meets, positive when fdiv
# is late. The first up width less the dn width is printed beside it.
level=$(awk '$1 == "level_v" && $2 == "=" { print $3; exit }' release_0.log)
[ -n "$level" ] || { say "no level_v in release_0.log"; exit 1; }
"$meas" release --waves "$waves" --ref 'v(ref_clk)' --fb 'v(fdiv)' --up 'v(up)' --dn 'v(dn)' \
  --enable 'v(pfd_en)' --level "$level" --ref-period 4e-9 > figures.txt
cat figures.txt
for name in first_error_worst_ps first_error_mean_ps; do
  grep -q "^$name = " figures.txt || { say "$name not measured"; exit 1; }
done
say "done in $(($(date +%s) - started)) s"
