#!/usr/bin/env bash
# release: first phase error after the falling-edge release
set -euo pipefail

root=$PWD
meas=$root/build/meas/nskmeas
phases=8
# held run to 3.2 ns, just before the ring drive starts; each phase step then runs 4 ns from its state
held_ns=3.2
release_ns=4

say() { printf '%s\n' "release: $*" >&2; }
[ -x "$meas" ] || { say "$meas is missing; run make meas first"; exit 2; }
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"

cd "$SIGNOFF_DIR"
started=$(date +%s)

# Write the blocks and their sources: supply, reference pad, ring node, release request
# Times are from the supply ramp; a deck that starts later shifts every source by its start (offset in ns).
write_circuit() {  # offset ns, phase step k (empty: node held low)
  local offset=$1 k=$2 supply reference node request
  if [ "$offset" = 0 ]; then
    supply="pwl(0 0 200p {vdd})"
    request="pwl(0 0 3n 0 3.025n {vdd})"
  else
    supply="{vdd}"
    request="{vdd}"
  fi
  reference="pulse({vdd} 0 {0.5n-${offset}n+tref} {edge} {edge} {tref/2-edge} {tref})"
  [ "$offset" = 0 ] && reference="pulse({vdd} 0 0.5n {edge} {edge} {tref/2-edge} {tref})"
  if [ -n "$k" ]; then
    node="pulse(0 {vdd} {3.3n-${offset}n+$k*tosc/8} {edge} {edge} {tosc/2-edge} {tosc})"
  else
    node="0"
  fi
  cat <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param tref=4n
.param tosc=250p
.param edge=25p $ 25 ps full swing is 20 ps 10-90 %

* ramp the supply
* The detector has no operating point at full supply, so every node starts at 0 V.
vsupply vdd 0 $supply

* drive the reference pad, falling at 0.5 ns and 4.5 ns, rising at 2.5 ns and 6.5 ns
vref_pad ref_pad 0 $reference
rref_pad ref_pad ref_in 1k
xrefbuf ref_in ref_clk vdd 0 refbuf

* drive ring node n0 at 4.0 GHz from 3.3 ns, hold the others low
* The divider is held in reset until 4.5 ns, so the node idles before that.
vnode node 0 $node
rnode node n0 1k
xphbuf n0 0 0 0 0 0 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
cph0 ph0 0 0.45f $ a sampler clock pin at tt

* register the release on the falling ref_clk edge, in the kit's falling-edge flip-flop
* The sequencer's request changes after the rising edge at 2.5 ns. The edge at 0.5 ns stores the held state
* (div_rst high, pfd_en low) and the edge at 4.5 ns releases both, as the logic does from one register.
vrequest request_src 0 $request
rrequest request_src request 1k
xrelease 0 vdd ref_clk request release_n DFFLQNx1_ASAP7_75t_R
xenable 0 vdd release_n pfd_en INVx1_ASAP7_75t_R

* place the blocks under test
xdiv divclk release_n fdiv vdd 0 div16
xpfd ref_clk fdiv pfd_en up upb dn dnb vdd 0 pfd

.option method=trap rshunt=1e10
EOF
}

# Write the held run: supply ramp, held state stored, request raised, to just before the ring drive
# Its 5 ps step moved the first error by under 0.001 ps against one 7.2 ns run at 1 ps (tt, hand runs).
# Each .control ends in quit: in batch mode ngspice runs a deck's .tran once more after its .control
# when the deck measures a waveform.
write_held() {
  {
    echo "* release: supply ramp and held state to ${held_ns} ns"
    write_circuit 0 ""
    cat <<EOF
.tran 1p ${held_ns}n 0 5p
.control
run
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
wrnodev held.ic
quit
.endc
.end
EOF
  } > held.sp
}

# Write the deck of one phase step, started from the held state at held_ns
write_deck() {
  local k=$1
  {
    echo "* release: first phase error at the detector, divclk started $k eighths of a period late"
    write_circuit "$held_ns" "$k"
    grep '^\.ic ' held.ic
    cat <<EOF
.tran 1p ${release_ns}n 0 1p uic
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
  } > release_$k.sp
}

# Run one deck and check that it reached its end
run_deck() {  # name, end time in ns
  local name=$1 stop=$2 log=$1.log
  if ! ngspice -b "$name.sp" > "$log" 2>&1; then
    say "ngspice failed on $name.sp; see $SIGNOFF_DIR/$log"; tail -n 20 "$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$log"; then
    say "$name.sp stopped early; see $SIGNOFF_DIR/$log"; exit 1
  fi
  awk -v stop="$stop" '$1 == "end_time" && $2 == "=" { found = 1; ok = $3 >= stop * 0.999e-9 }
    END { exit !(found && ok) }' "$log" || { say "$name.sp did not reach $stop ns"; exit 1; }
}

# Run the held state once: the phase steps differ only from the ring drive on
write_held
run_deck held "$held_ns"
grep -q '^\.ic ' held.ic && ! grep -qi '= *nan' held.ic || { say "held.sp saved no usable node voltages"; exit 1; }
say "held state saved at $held_ns ns, $(($(date +%s) - started)) s"

# Run the eight phase steps of one oscillator period
waves=""
for ((k = 0; k < phases; k++)); do
  write_deck $k
  run_deck release_$k "$release_ns"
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
