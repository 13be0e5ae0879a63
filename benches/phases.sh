#!/usr/bin/env bash
# Phases bench: ten-phase spacing at 4.0 GHz over a mismatch run, and the ring's power
#
# Deck: ring, phbuf, the divider tap feeding a div16, and each of ph0..ph9 driving the clock pin of a kit
# DFFHQNx1_ASAP7_75t_R whose D is tied to its own QN, so every sampler toggles each cycle and its clock pin
# sees both states. ring and phbuf run from one supply (vring), div16 and the samplers from another
# (vload), so ring_power_mw is the ring with its band drivers, the ten phase buffers with the sampler pin
# charge they deliver, the divider tap with the div16 input charge, and the nine dummy taps with their
# loads; the div16's own stages and the samplers' insides are not in it.
#
# The band and vctrl for 4.0 GHz are found at the corner with no mismatch: band 0 and 15 at vmid give a
# linear estimate in the period; the estimate and its neighbour toward the target at vmid (the search keeps
# the nearer, as the logic does) and the estimate 50 mV above vmid give the band and a local gain; the
# no-mismatch run at the fitted vctrl checks it, with a secant step more when it lands more than 0.3 % off.
# The search runs at a 2.5 ps step; the spacing runs at 1.25 ps (T/200), since a 2.5 ps step moved a
# spacing by up to 0.15 ps as the edges slid across the time grid (note *Phases: a 2.5 ps step moved the
# spacings as the edges slid across the time grid*).
#
# Mismatch: every seed draws delvtrand for every FinFET of ring, phbuf and div16, and of the ten sampler
# flip-flops, whose clock pin charge moves the buffers' edges: sigma 12 mV on one fin over sqrt(nfin),
# from nskmeas mismatch (the bench's own seeded generator). Each seed is a run that starts from the
# no-mismatch run's node voltages half a period before an n0 edge (the samplers' insides from 0 V), all
# seeds one after another in one ngspice session; its spacings, at ph0..ph9 and at n0..n9, are those of the
# first whole cycle, within 0.03 ps of the cycles after it (note *Phases: the first cycle of a seed run
# started too close to the start*).
#
# After the seeds, the rotator's session (row rot_spacing, benches/rot_spacing.sh) reads the rotated outputs
# pr0..pr9 over the same seeds at the session's seven codes, at the corners' own wire load.
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
meas=$root/build/meas/nskmeas
source "$root/benches/ring_spans.sh"
target_ghz=4.0
seeds=${PHASES_SEEDS:-30}
first_seed=${PHASES_FIRST_SEED:-1}
sigma_mv=12
vmid_ratio=0.48
window_v=0.20
search_step_ps=2.5
max_step_ps=1.25
release_ns=0.3
settle_ns=0.3
snapshot_lead=0.5
seed_from_ns=0.03
cycles=1
tolerance=0.003

say() { printf '%s\n' "# phases: $*" >&2; }
fail() { printf '%s\n' "phases: $*" >&2; exit 1; }
[ -x "$meas" ] || { echo "phases: $meas is missing; run make meas first" >&2; exit 2; }
cd "$dir"
started=$(date +%s)
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
vmid=$(awk -v v="$vdd" -v r="$vmid_ratio" 'BEGIN { printf "%.5f", v * r }')
bottom=$window_v
top=$(awk -v v="$vdd" -v w="$window_v" 'BEGIN { printf "%.5f", v - w }')
period_ns=$(awk -v f="$target_ghz" 'BEGIN { print 1 / f }')

# The ring, phbuf and div16 of every deck (ring and phbuf on vring, div16 on vload); with the samplers on
# ph0..ph9 they make common.inc
ring_head() {
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".option method=trap rshunt=1e10 klu"
  echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vring 0 ring"
  echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vring 0 phbuf"
  echo "xdiv divclk div_rst fdiv vload 0 div16"
}
{
  ring_head
  for k in 0 1 2 3 4 5 6 7 8 9; do
    echo "xsample$k 0 vload ph$k q$k q$k DFFHQNx1_ASAP7_75t_R"
    echo "cw_q$k q$k 0 {cwire*cscale}"
  done
  echo "cw_fdiv fdiv 0 {cwire*cscale}"
} > common.inc

# Start from 0 V: supplies ramp in 0.1 ns; ring_start and div_rst hold until the release
release_end=$(awk -v t="$release_ns" 'BEGIN { print t + 0.02 }')
{
  echo "vring vring 0 pwl(0 0 0.1n {vdd})"
  echo "vload vload 0 pwl(0 0 0.1n {vdd})"
  echo "vstart ring_start 0 pwl(0 0 0.1n {vdd} ${release_ns}n {vdd} ${release_end}n 0)"
  echo "vdivrst div_rst 0 pwl(0 0 0.1n {vdd} ${release_ns}n {vdd} ${release_end}n 0)"
} > start.inc

ring_nodes='v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)'
phase_nodes='v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)'
ring_cols='v(n0),v(n1),v(n2),v(n3),v(n4),v(n5),v(n6),v(n7),v(n8),v(n9)'
phase_cols='v(ph0),v(ph1),v(ph2),v(ph3),v(ph4),v(ph5),v(ph6),v(ph7),v(ph8),v(ph9)'
# Nodes a seed run starts from: the ring with its footers and band lines, and every buffer's nodes
state_nodes="$ring_nodes $phase_nodes v(divclk)"
for k in 0 1 2 3 4 5 6 7 8 9; do
  state_nodes="$state_nodes v(xring.foot$k) v(xphbuf.xphase$k.mid) v(xphbuf.xtap$k.mid)"
done
for k in 1 2 3 4 5 6 7 8 9; do state_nodes="$state_nodes v(xphbuf.dummy$k)"; done
for k in 0 1 2 3; do state_nodes="$state_nodes v(xring.bandb$k) v(xring.bandt$k)"; done

# Run one deck and check that it reached its end
spice() {  # deck, wave file, stop in s
  local deck=$1 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "phases: ngspice failed on $deck; see $dir/$log" >&2; tail -n 20 "$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|no such vector|unknown parameter|no such device|not found' "$log"; then
    echo "phases: $deck stopped early; see $dir/$log" >&2
    grep -iE 'error|aborted|too small|no such|unknown|not found' "$log" | head -n 5 >&2; exit 1
  fi
  awk -v stop="$3" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' "$2" ||
    fail "$2 ends before $3 s"
}

# Pick a printed value: name, file
value() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
    fail "no $1 in $2"
}

band_sources() {  # band code
  for bit in 0 1 2 3; do echo "vb$bit b$bit 0 {$(($1 >> bit & 1))*vdd}"; done
}

# Search deck: spans of 'band vctrl_v length_ns' after the start, each giving one period after settling
search_run() {  # name, schedule
  local name=$1 schedule=$2 stop
  ring_spans "$name" "$schedule" 0.45 "$vdd"
  stop=$(cat "$name.stop")
  {
    echo "* phases: ring frequency at the search's band codes and vctrl ($name)"
    echo ".include \"$dir/common.inc\""
    echo ".include \"$dir/start.inc\""
    cat "$name.pwl"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p $stop 0 ${search_step_ps}p uic"
    echo "wrdata $name.txt v(n0)"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name.sp" "$name.txt" "$stop"
  "$meas" spans --wave "$name.txt" --col 'v(n0)' --level "$half" --spans "$name.spans" --settle 0.1e-9 \
    > "$name.freq" || fail "no frequency for a span of $name"
  [ "$(awk 'NR > 1' "$name.freq" | wc -l)" -eq "$(wc -l < "$schedule")" ] || fail "$name.freq is short"
  paste -d ' ' "$schedule" <(awk -F, 'NR > 1 { print $2 }' "$name.freq") > "$name.points"
}

span_ns() {  # GHz: settling, then two periods with a tenth in hand
  awk -v f="$1" 'BEGIN { printf "%.4f", 0.12 + 2.2 / f }'
}

# Measure the spacings of a run at ph0..ph9 and n0..n9: name, from in s
spacings() {
  "$meas" spacing --wave "$1.txt" --cols "$phase_cols" --level "$half" --from "$2" --cycles "$cycles" > "$1.ph" ||
    fail "no spacing at ph0..ph9 in $1"
  "$meas" spacing --wave "$1.txt" --cols "$ring_cols" --level "$half" --from "$2" --cycles "$cycles" > "$1.n" ||
    fail "no spacing at n0..n9 in $1"
}

# No-mismatch run from 0 V at one band and vctrl; it keeps the node voltages for the seeds
nominal_run() {  # band, vctrl
  local stop from
  stop=$(awk -v r="$release_ns" -v s="$settle_ns" -v c="$cycles" -v p="$period_ns" 'BEGIN { printf "%.4e", (r + s + (c + 1.5) * p) * 1e-9 }')
  from=$(awk -v r="$release_ns" -v s="$settle_ns" 'BEGIN { printf "%.4e", (r + s) * 1e-9 }')
  {
    echo "* phases: ring, buffers and sampler loads with no mismatch, from 0 V"
    echo ".include \"$dir/common.inc\""
    echo ".include \"$dir/start.inc\""
    echo "vctrl vctrl 0 $2"
    band_sources "$1"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.5p $stop 0 ${max_step_ps}p uic"
    echo "wrdata nominal.txt $ring_nodes $phase_nodes i(vring)"
    echo "wrdata nominal_state.txt $state_nodes"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > nominal.sp
  spice nominal.sp nominal.txt "$stop"
  spacings nominal "$from"
}

# The control block of a seed session: each seed's mismatch draw, a run from the starting state and its wave
seeds_control() {  # instances, wave file prefix, nodes to write, stop in s
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  for seed in $(seq "$first_seed" "$last_seed"); do
    "$meas" mismatch --netlist "$SIGNOFF_NETLIST" --seed "$seed" --sigma-mv "$sigma_mv" --instances "$1" ||
      fail "no mismatch draw for seed $seed"
    echo "tran 0.5p $4 0 ${max_step_ps}p uic"
    echo "wrdata $2$seed.txt $3"
    echo "destroy all"
  done
  echo "quit"
  echo ".endc"
  echo ".end"
}

# Mismatch runs of every seed in one session, each from the no-mismatch run's node voltages
seeds_run() {
  local stop
  stop=$(awk -v l="$snapshot_lead" -v c="$cycles" -v p="$period_ns" 'BEGIN { printf "%.4e", (l + c + 0.2) * p * 1e-9 }')
  {
    echo "* phases: ring, buffers and sampler loads with the mismatch of seeds $first_seed to $last_seed, from the running state"
    echo ".include \"$dir/common.inc\""
    echo ".include \"$dir/state.inc\""
    echo "vring vring 0 {vdd}"
    echo "vload vload 0 {vdd}"
    echo "vstart ring_start 0 0"
    echo "vdivrst div_rst 0 pwl(0 {vdd} 0.02n {vdd} 0.03n 0)"
    echo "vctrl vctrl 0 $vctrl"
    band_sources "$band"
    seeds_control "$instances" seed "$ring_nodes $phase_nodes" "$stop"
  } > seeds.sp
  spice seeds.sp "seed$last_seed.txt" "$stop"
  for seed in $(seq "$first_seed" "$last_seed"); do
    awk -v stop="$stop" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' "seed$seed.txt" ||
      fail "seed$seed.txt ends before $stop s"
    spacings "seed$seed" "${seed_from_ns}e-9"
  done
}

# Find the band nearest 4.0 GHz at vmid: the ends of the bank, then a linear estimate in the period
# Band 15's span is sized for 2.0 GHz: it reads 2.01 GHz at vmid at ss with doubled wire loads, the slowest here.
printf '0 %s %s\n15 %s %s\n' "$vmid" "$(span_ns 6)" "$vmid" "$(span_ns 2.0)" > search_ends.schedule
search_run search_ends search_ends.schedule
estimate=$(awk -v f="$target_ghz" '
  NR == 1 { t0 = 1 / $4 } NR == 2 { t15 = 1 / $4 }
  END { c = 15 * (1 / f - t0) / (t15 - t0); c = int(c + 0.5); print (c < 1 ? 1 : c > 14 ? 14 : c) }' search_ends.points)
say "band 0 and 15 at vmid $vmid V: $(awk '{ printf "%s GHz ", $4 }' search_ends.points); estimate band $estimate"

# Measure the estimate at vmid and 50 mV above, and at vmid its neighbour on the target's side by the
# linear model (the model is within a fraction of a band step, so the nearest band is one of the two)
high_v=$(awk -v v="$vmid" 'BEGIN { printf "%.5f", v + 0.05 }')
span=$(span_ns 3.4)
neighbour=$(awk -v f="$target_ghz" -v c="$estimate" '
  NR == 1 { t0 = 1 / $4 } NR == 2 { t15 = 1 / $4 }
  END { model = 15 * (1 / f - t0) / (t15 - t0); print (model > c ? c + 1 : c - 1) }' search_ends.points)
printf '%s %s %s\n' "$estimate" "$vmid" "$span" "$estimate" "$high_v" "$span" "$neighbour" "$vmid" "$span" > search_fit.schedule
search_run search_fit search_fit.schedule
band=$(awk -v f="$target_ghz" -v v="$vmid" '$2 == v { d = log($4 / f); d = d < 0 ? -d : d; if (best == "" || d < best) { best = d; code = $1 } }
  END { print code }' search_fit.points)
say "bands at vmid: $(awk -v v="$vmid" '$2 == v { printf "%s:%s GHz ", $1, $4 }' search_fit.points); keep band $band"

# Fit vctrl for 4.0 GHz: the kept band at vmid, with the slope of the estimate's two points
kvco=$(awk -v b="$estimate" '$1 == b { n++; sv += $2; sg += $4; svv += $2 * $2; svg += $2 * $4 }
  END { printf "%.4f", (n * svg - sv * sg) / (n * svv - sv * sv) }' search_fit.points)
vctrl=$(awk -v f="$target_ghz" -v b="$band" -v v="$vmid" -v k="$kvco" -v lo="$bottom" -v hi="$top" '
  $1 == b && $2 == v { g = $4 }
  END { if (!(k > 0)) exit 1; x = v + (f - g) / k; if (x < lo || x > hi) exit 1; printf "%.5f\n", x }' search_fit.points) ||
  fail "band $band does not reach $target_ghz GHz inside $bottom to $top V (local gain $kvco GHz/V): $(tr '\n' ';' < search_fit.points)"
say "band $estimate at $vmid, $high_v V: $(awk -v b="$estimate" '$1 == b { printf "%s ", $4 }' search_fit.points)GHz, $kvco GHz/V; band $band to $vctrl V"

# Run with no mismatch at the fitted vctrl; a secant step more if it lands off target
attempt=0
while :; do
  nominal_run "$band" "$vctrl"
  freq=$(awk -v p="$(value period_ps nominal.n)" 'BEGIN { printf "%.5f", 1000 / p }')
  awk -v f="$freq" -v t="$target_ghz" -v tol="$tolerance" 'BEGIN { e = f / t - 1; exit !(e < tol && e > -tol) }' && break
  attempt=$((attempt + 1))
  [ "$attempt" -le 2 ] || fail "no-mismatch run at $freq GHz after $attempt steps (band $band, vctrl $vctrl V)"
  vctrl=$(awk -v v="$vctrl" -v f="$freq" -v t="$target_ghz" -v k="$kvco" -v lo="$bottom" -v hi="$top" '
    BEGIN { x = v + (t - f) / k; if (x < lo || x > hi) exit 1; printf "%.5f", x }') ||
    fail "band $band leaves the window on the secant step from $freq GHz"
  say "no-mismatch run at $freq GHz; vctrl to $vctrl V"
done
echo "band = $band"
echo "vctrl_v = $vctrl"
echo "kvco_ghz_per_v = $kvco"
echo "freq_ghz = $freq"
"$meas" power --wave nominal.txt --supply 'i(vring)' --vdd "$vdd" --from "$(value first_edge_s nominal.n)" \
  --to "$(value last_edge_s nominal.n)" > nominal.power
echo "ring_power_mw = $(value power_mw nominal.power)"
for k in 0 1 2 3 4 5 6 7 8 9; do
  echo "nominal_spacing${k}_ps = $(value spacing${k}_ps nominal.ph)"
done
echo "nominal_spacing_error_ps = $(value spacing_error_ps nominal.ph)"
echo "nominal_node_spacing_error_ps = $(value spacing_error_ps nominal.n)"
say "no-mismatch run done after $(($(date +%s) - started)) s"

# Keep the node voltages a little before the last n0 edge measured
snap=$(awk -v t="$(value last_edge_s nominal.n)" -v p="$(value period_ps nominal.n)" -v l="$snapshot_lead" 'BEGIN { printf "%.6e", t - l * p * 1e-12 }')
"$meas" snapshot --wave nominal_state.txt --at "$snap" > state.inc || fail "no node voltages at $snap s"

# Draw and run the seeds
instances='xring:ring,xphbuf:phbuf,xdiv:div16'
for k in 0 1 2 3 4 5 6 7 8 9; do instances="$instances,xsample$k:DFFHQNx1_ASAP7_75t_R"; done
"$meas" mismatch --netlist "$SIGNOFF_NETLIST" --seed 0 --sigma-mv "$sigma_mv" --instances "$instances" \
  --count-only 1 > finfets.out || fail "nskmeas mismatch can't read the netlist"
echo "mismatch_finfets = $(value finfets finfets.out)"
header="seed,period_ps$(for k in 0 1 2 3 4 5 6 7 8 9; do printf ',spacing%s_ps' $k; done)"
echo "$header" > seeds_ph.csv
echo "$header" > seeds_n.csv
last_seed=$((first_seed + seeds - 1))
seeds_run
for seed in $(seq "$first_seed" "$last_seed"); do
  for side in ph n; do
    row="$seed,$(value period_ps "seed$seed.$side")"
    for k in 0 1 2 3 4 5 6 7 8 9; do row="$row,$(value spacing${k}_ps "seed$seed.$side")"; done
    echo "$row" >> "seeds_$side.csv"
  done
  rm -f "seed$seed.txt"
done
say "$seeds seeds done after $(($(date +%s) - started)) s"

# Judge the spacings over the seeds, and the buffers' share of the sigma
"$meas" spacing-stats --table seeds_ph.csv --nodes seeds_n.csv

# The rotator's use (row rot_spacing): benches/rot_spacing.sh. rot_spacing is judged at the corners' own wire
# load (0.15 fF, the limits' corners); the runs at doubled wire loads read no rotator row, so the session is
# left out there. PHASES_ROT=full (make rot-spacing) adds the same seeds in full transient.
source "$root/benches/rot_spacing.sh"
cwire=$(awk -F= '$1 == ".param cwire" { print $2 }' "$SIGNOFF_HEADER")
[ -n "$cwire" ] || fail "no cwire in $SIGNOFF_HEADER"
if awk -v c="$cwire" 'BEGIN { exit !(c > 0.149e-15 && c < 0.151e-15) }'; then
  rot_sens_session
else
  say "cwire $cwire: no rotator row is read at this wire load, so the rotator session is left out"
fi
if [ "${PHASES_ROT:-}" = full ]; then
  rot_full_session
fi
echo "phases_minutes = $(awk -v s="$(( $(date +%s) - started ))" 'BEGIN { printf "%.2f", s / 60 }')"
