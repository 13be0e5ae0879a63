#!/usr/bin/env bash
# Ring pushing bench, run by hand (make ring-push): the ring's rail floor and its supply pushing on that rail
#
# The ring runs on a forced rail (vrail) and phbuf with its phase loads on a supply of its own (vbuf), div16 on
# vdd; band and vctrl step through spans as in the other ring decks (benches/ring_spans.sh), each span's
# frequency the mean over the whole periods of n0 after its settling. No row reads this bench: it gives the
# sums behind the regulator's budgets (architecture, "Supply rejection").
#
#   1. Floor: band 0 at the window's top on rails from vdd down in 10 mV steps; rail_floor_v is the rail at
#      which it runs 4.6 GHz (the range_high row's limit, band 0 at the 287.5 MHz lock point), interpolated.
#   2. At the rail RING_RAIL_V (default: the floor rounded up to the next 5 mV), the lock points of the
#      212.5, 250 and 287.5 MHz references (3.4, 4.0 and 4.6 GHz: the band nearest the window's middle, as the
#      logic's search keeps it, and its vctrl by the chord), and band 0 at the window's top.
#   3. At each point, settled pairs: the rail +/- 10 mV with vbuf at vdd (the ring's pushing), vbuf +/- 10 mV
#      with the rail fixed (the phase buffers' pushing, design review R46), vctrl +/- 10 mV (the local Kvco).
#
# RING_STAGE_L, when set (e.g. 30n), gives every stage device of the ring (Nstagen*, Nstagep*) that length in
# the bench's own copy of the netlist, leaving footers, latches, bank and start switches as built: a sizing
# sweep for the stage length that a rail floor asks for, not the ring as committed.
set -euo pipefail

bench=ring_push
source "$PWD/benches/bench_lib.sh"
source "$root/benches/ring_spans.sh"
source "$root/benches/phase_load.sh"
source "$root/benches/ring_stage.sh"
window_v=0.20
high_ghz=4.6
step_ps=2.5
pair_v=0.010
# A rail or vctrl step settles within a period and a band change within 0.45 ns (benches/supply_lib.sh); the
# measured part holds a whole period or more down to 3.1 GHz
settle_ns=0.3
measure_ns=0.65
span_ns=$(evaluate "$settle_ns + $measure_ns")
rail_steps=16
stage_l=${RING_STAGE_L:-}
middle=$(evaluate "$vdd / 2")
top=$(evaluate "$vdd - $window_v")

# The netlist: as built, or with the stage devices at RING_STAGE_L
netlist=$SIGNOFF_NETLIST
if [ -n "$stage_l" ]; then
  ring_stage_netlist "$stage_l" ring_push_netlist.spice || fail "no netlist copy at $stage_l"
  netlist=$dir/ring_push_netlist.spice
  say "stage devices at $stage_l (the bench's copy of the netlist)"
fi
awk '/^Nstagen0 / { for (k = 1; k <= NF; k++) if ($k ~ /^l=[0-9]+n$/) { gsub(/[^0-9]/, "", $k); print "stage_l_nm = " $k; f = 1 } }
  END { exit !f }' "$netlist" || fail "no length on Nstagen0 in $netlist"
cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$netlist"
.option method=trap rshunt=1e10 klu
EOF
phase_load "$dir" "$vdd"

# Run the ring through spans of 'band vctrl_v rail_v buf_v'; NAME.points gets the frequency a span
push_run() {  # name, schedule, [span in ns]
  local name=$1 schedule=$2 n=${3:-$span_ns} stop
  awk -v vdd="$vdd" 'NF != 4 || $1 !~ /^([0-9]|1[0-5])$/ || !($2 > 0 && $2 < vdd) || !($3 > 0.3 && $3 <= vdd + 0.02) ||
      !($4 > 0.3 && $4 <= vdd + 0.02) { exit 1 }' "$schedule" || fail "$schedule has a line that is not 'band vctrl rail buf'"
  awk -v n="$n" '{ print $1, $2, n }' "$schedule" > "$name.spans_in"
  ring_spans "$name" "$name.spans_in" 0.7 "$vdd"
  stop=$(cat "$name.stop")
  # The rail and the phase buffers' supply step with the spans, in 10 ps at each span's start
  awk -v n="$n" '
    function source(label, node, col,   line, k, t) {
      line = label " " node " 0 pwl(0 0 0.1n " v[1, col]
      for (k = 2; k <= NR; k++) if (v[k, col] != v[k - 1, col]) {
        t = 0.7 + (k - 1) * n
        line = line sprintf(" %.4fn %s %.4fn %s", t, v[k - 1, col], t + 0.01, v[k, col])
      }
      print line ")"
    }
    { v[NR, 3] = $3; v[NR, 4] = $4 }
    END { source("vrail", "vring", 3); source("vbuf", "vbuf", 4) }' "$schedule" > "$name.rails"
  {
    echo "* $bench: ring frequency on a forced rail, phbuf on its own supply ($name)"
    echo ".include \"$dir/common.inc\""
    echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vring 0 ring"
    echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vbuf 0 phbuf"
    echo "xdiv divclk 0 fdiv vdd 0 div16"
    for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $phase_cin"; done
    echo "* bench inputs: the supply, the start pulse, the controls; vrail and vbuf force the ring's rail and"
    echo "* the phase buffers' supply in this measurement only"
    echo "vsup vdd 0 pwl(0 0 0.1n {vdd})"
    echo "vstart ring_start 0 pwl(0 0 0.1n {vdd} 0.3n {vdd} 0.32n 0)"
    cat "$name.pwl" "$name.rails"
    ring_control "$stop" "${step_ps}" "$name"
  } > "$name.sp"
  spice "$name.sp" "$(evaluate "$stop * 1e9")"
  "$meas" spans --wave "$name.txt" --col 'v(n0)' --level "$(evaluate "$half")" --spans "$name.spans" \
    --settle "${settle_ns}e-9" --periods all > "$name.freq" || fail "no frequency for a span of $name"
  [ "$(awk 'NR > 1' "$name.freq" | wc -l)" -eq "$(wc -l < "$schedule")" ] || fail "$name.freq is short"
  paste -d ' ' "$schedule" <(awk -F, 'NR > 1 { print $2 }' "$name.freq") > "$name.points"
}

# 1. Floor: band 0 at the window's top from vdd down
for ((k = 0; k <= rail_steps; k++)); do echo "0 $top $(evaluate "$vdd - 0.01 * $k") $vdd"; done > floor.schedule
push_run floor floor.schedule
awk '{ printf "%s,%s\n", $3, $5 }' floor.points | sed '1i rail_v,band0_top_ghz' > floor.csv
floor_v=$(awk -v f="$high_ghz" '{ r[NR] = $3; g[NR] = $5 }
  END {
    if (g[1] < f) { print "none"; exit }
    for (k = 2; k <= NR; k++) if (g[k] < f) { printf "%.4f", r[k] + (f - g[k]) * (r[k - 1] - r[k]) / (g[k - 1] - g[k]); exit }
    print "below"
  }' floor.points)
echo "band0_top_at_vdd_ghz = $(awk 'NR == 1 { print $5 }' floor.points)"
case "$floor_v" in
  none) fail "band 0 at the window's top runs $(awk 'NR == 1 { print $5 }' floor.points) GHz at vdd, under $high_ghz GHz" ;;
  below)
    floor_v=$(awk 'END { print $3 }' floor.points)
    say "band 0 at the window's top stays above $high_ghz GHz down to $floor_v V, the sweep's end"
    echo "rail_floor_below_sweep = 1" ;;
  *) echo "rail_floor_below_sweep = 0" ;;
esac
echo "rail_floor_v = $floor_v"
echo "rail_floor_drop_mv = $(evaluate "($vdd - $floor_v) * 1000")"
rail=${RING_RAIL_V:-$(awk -v f="$floor_v" 'BEGIN { printf "%.3f", int(f * 200 + 0.999) / 200 }')}
awk -v r="$rail" -v vdd="$vdd" 'BEGIN { exit !(r > 0.3 && r <= vdd) }' || fail "rail '$rail' is not inside the supply"
echo "rail_v = $rail"
say "rail floor $floor_v V; points and pairs at $rail V"

# 2. The lock points at the rail: for each of 3.4, 4.0 and 4.6 GHz (references of 212.5, 250 and 287.5 MHz)
# the band nearest the window's middle, as the logic's search keeps it, and its vctrl by the chord; bands 0
# and 15 at the middle place each target. Band 15 at the middle on a low rail runs near 1.5 GHz: spans of two
# of its periods.
printf '0 %s %s %s\n15 %s %s %s\n' "$middle" "$rail" "$vdd" "$middle" "$rail" "$vdd" > ends.schedule
push_run ends ends.schedule "$(evaluate "$settle_ns + 1.4")"
period0=$(awk 'NR == 1 { print 1 / $5 }' ends.points)
period15=$(awk 'NR == 2 { print 1 / $5 }' ends.points)
low=$(evaluate "$middle - 0.05")
high=$(evaluate "$middle + 0.05")
targets="3.4 4.0 4.6"
: > search.schedule
for target in $targets; do
  lower=$(awk -v p0="$period0" -v p15="$period15" -v t="$target" 'BEGIN { b = int(15 * (1 / t - p0) / (p15 - p0)); print (b < 1) ? 1 : (b > 13) ? 13 : b }')
  for band in $((lower - 1)) $lower $((lower + 1)) $((lower + 2)); do
    echo "$band $low $rail $vdd"; echo "$band $high $rail $vdd"
  done >> search.schedule
done
push_run search search.schedule "$(evaluate "$settle_ns + 1.2")"
: > pairs.schedule
# Settled pairs at a point: the rail, phbuf's supply and vctrl each 10 mV either side
pairs() {  # band, vctrl
  local b=$1 v=$2
  echo "$b $v $rail $vdd"
  echo "$b $v $(evaluate "$rail - $pair_v") $vdd"
  echo "$b $v $(evaluate "$rail + $pair_v") $vdd"
  echo "$b $v $rail $(evaluate "$vdd - $pair_v")"
  echo "$b $v $rail $(evaluate "$vdd + $pair_v")"
  echo "$b $(evaluate "$v - $pair_v") $rail $vdd"
  echo "$b $(evaluate "$v + $pair_v") $rail $vdd"
}
names=""
k=0
for target in $targets; do
  name=lock$(echo "$target" | tr -d .)
  awk -v from=$((8 * k + 1)) 'NR >= from && NR < from + 8 { print $1, $2, 1, $5 }' search.points > "$name.lp"
  k=$((k + 1))
  "$meas" lock-point --points "$name.lp" --target-ghz "$target" --middle "$middle" > "$name.out" 2> "$name.err" ||
    { cat "$name.err" >&2; fail "no band reaches $target GHz across the middle at $rail V ($name.lp)"; }
  [ "$(value bracketed "$name.out")" = 1 ] || fail "the bands of $name.lp do not bracket the middle at $rail V"
  echo "${name}_band = $(value band "$name.out")"
  echo "${name}_vctrl_v = $(value lock_vctrl_v "$name.out")"
  pairs "$(value band "$name.out")" "$(value lock_vctrl_v "$name.out")" >> pairs.schedule
  names="$names $name"
done
# and band 0 at the window's top, the fastest the ring runs
pairs 0 "$top" >> pairs.schedule
names="$names top"

# 3. The pairs
push_run pairs pairs.schedule
k=0
for name in $names; do
  awk -v from=$((7 * k + 1)) -v d="$pair_v" -v p="$name" 'NR >= from && NR < from + 7 { f[NR - from + 1] = $5 }
    END {
      printf "%s_freq_ghz = %.5f\n", p, f[1]
      printf "%s_push_ghz_per_v = %.4f\n", p, (f[3] - f[2]) / (2 * d)
      printf "%s_buf_push_ghz_per_v = %.4f\n", p, (f[5] - f[4]) / (2 * d)
      printf "%s_kvco_ghz_per_v = %.4f\n", p, (f[7] - f[6]) / (2 * d)
      printf "%s_push_over_kvco = %.3f\n", p, (f[3] - f[2]) / (f[7] - f[6])
    }' pairs.points
  k=$((k + 1))
done
echo "bench_minutes = $(minutes_since "$started")"
