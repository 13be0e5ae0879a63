# Lock band of a bench at 4.0 GHz, sourced by the benches that run pump and detector at the lock point
#
# The sourcing bench sets `bench` (its name in messages and deck titles) and, if it wants another, the
# gain pair's step `gain_step_v`, then sources this from the project's root. This writes common.inc in
# $SIGNOFF_DIR, measures the load on each phase (benches/phase_load.sh), finds with the ring on
# transistors the band that reaches 4.0 GHz nearest the window's middle, its lock vctrl and local gain,
# and the trim the logic picks for that band at 250 MHz. It prints sampler_cin_ff, rot_ph0_cin_ff,
# phase_cin_ff, band, kvco_ghz_per_v, lock_vctrl_v and trim, leaves them in phase_cin, band, kvco,
# lock_vctrl and trim, and leaves the working directory at $SIGNOFF_DIR with the helpers of
# benches/bench_lib.sh (say, fail, spice, value, evaluate and minutes_since) defined.
source "$PWD/benches/ring_spans.sh"
source "$PWD/benches/bench_lib.sh"

ref_mhz=250
period_ns=4
ratio=16
target_ghz=4.0
# control window and band order as in benches/characterise.sh: band 0 is the fastest
window_v=0.20
# reference range code of 237.5 to 262.5 MHz, the row of TRIM_TABLE the logic reads at 250 MHz
ref_range=1
# vctrl steps of the band search around the window's middle and of the gain pair around lock
search_step_v=0.05
gain_step_v=${gain_step_v:-0.02}
ring_step_ps=2.5

middle=$(evaluate "$vdd / 2")
top=$(evaluate "$vdd - $window_v")

# Write the deck header; the shunt keeps nodes behind off devices from floating
cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option method=trap rshunt=1e10
EOF

# The load on each phase: the heavier of a sampler's clock pin and the rotator's mux inputs
source "$root/benches/phase_load.sh"
phase_load "$dir" "$vdd"

# Run the ring: band code and vctrl step from span to span, each span's first whole n0 period after
# 0.1 ns of settling gives its frequency. Schedule lines are 'band vctrl_v length_ns'. The run starts
# from 0 V with the supply ramped in 0.1 ns and ring_start high until 0.3 ns: the latched ring has no
# reliable operating point. Each phase buffer drives a capacitor of the phase load's charge: ten kit
# flip-flops there took the gain pair's run from 5 s to 16 s (tt, 2026-12-22).
ring_run() {  # name, schedule
  local name=$1 schedule=$2 stop
  ring_spans "$name" "$schedule" 0.7 "$vdd"
  stop=$(cat "$name.stop")
  {
    echo "* $bench: ring frequency against band and vctrl ($name)"
    echo ".include \"$dir/common.inc\""
    echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring"
    echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf"
    echo "xdiv divclk 0 fdiv vdd 0 div16"
    for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $phase_cin"; done
    echo "vsup vdd 0 pwl(0 0 0.1n {vdd})"
    echo "vstart ring_start 0 pwl(0 0 0.1n {vdd} 0.3n {vdd} 0.32n 0)"
    cat "$name.pwl"
    ring_control "$stop" "${ring_step_ps}" "$name"
  } > "$name.sp"
  spice "$name.sp" "$(evaluate "$stop * 1e9")"
  "$meas" spans --wave "$name.txt" --col 'v(n0)' --level "$half" --spans "$name.spans" --settle 0.1e-9 \
    > "$name.freq" || fail "no frequency for a span of $name"
  [ "$(awk 'NR > 1' "$name.freq" | wc -l)" -eq "$(wc -l < "$schedule")" ] || fail "$name.freq is short"
  paste -d ' ' "$schedule" <(awk -F, 'NR > 1 { print $2 }' "$name.freq") > "$name.points"
}
# Size a span: 0.1 ns to settle, then two periods with 20 % in hand, for an edge and a whole period
span() { evaluate "0.12 + 2.4 * $1"; }

# Find the band that reaches the target nearest the window's middle
# The period grows about linearly with the band code; bands 0 and 15 at the middle place the target.
printf '0 %s 0.8\n15 %s 1.1\n' "$middle" "$middle" > probe.schedule
ring_run probe probe.schedule
period0=$(awk 'NR == 1 { print 1 / $4 }' probe.points)
period15=$(awk 'NR == 2 { print 1 / $4 }' probe.points)
estimate=$(awk -v p0="$period0" -v p15="$period15" -v t="$target_ghz" 'BEGIN { printf "%.3f", 15 * (1 / t - p0) / (p15 - p0) }')
lower=$(awk -v b="$estimate" 'BEGIN { b = int(b); print (b < 0) ? 0 : (b > 14) ? 14 : b }')
say "middle $middle V: band 0 $(evaluate "1 / $period0") GHz, band 15 $(evaluate "1 / $period15") GHz; target near band $estimate"

# Measure the two bands around the estimate on each side of the middle, then a neighbour while they miss it
low=$(evaluate "$middle - $search_step_v")
high=$(evaluate "$middle + $search_step_v")
bands="$lower $((lower + 1))"
: > search.points
for round in 1 2 3; do
  : > "search$round.schedule"
  for band in $bands; do
    length=$(span "$(evaluate "$period0 + ($period15 - $period0) * $band / 15")")
    if [ $((band % 2)) -eq 0 ]; then points="$low $high"; else points="$high $low"; fi
    for vc in $points; do echo "$band $vc $length" >> "search$round.schedule"; done
  done
  ring_run "search$round" "search$round.schedule"
  cat "search$round.points" >> search.points
  # Pick the band: each band's lock voltage by the chord through its two points, nearest the middle wins
  "$meas" lock-point --points search.points --target-ghz "$target_ghz" --middle "$middle" > search.out 2> search.err ||
    { cat search.err >&2; fail "no band reaches $target_ghz GHz across the middle (search.points)"; }
  [ "$(value bracketed search.out)" = 1 ] && break
  bands=$(value next_band search.out)
  say "bands $(awk '{ print $1 }' search.points | sort -un | tr '\n' ' ')miss the middle; band $bands next"
done
[ "$(value bracketed search.out)" = 1 ] || fail "three search runs found no bands around the middle"
band=$(value band search.out)
chord_vctrl=$(value lock_vctrl_v search.out)
awk -v v="$chord_vctrl" -v lo="$window_v" -v hi="$top" 'BEGIN { exit !(v > lo && v < hi) }' ||
  fail "band $band reaches $target_ghz GHz at $chord_vctrl V, outside the window"
say "band $band reaches $target_ghz GHz at $chord_vctrl V by the search's chord"

# Measure the local gain at two voltages around lock in that band
gain_low=$(evaluate "$chord_vctrl - $gain_step_v")
gain_high=$(evaluate "$chord_vctrl + $gain_step_v")
length=$(span 0.25)
printf '%s %s %s\n%s %s %s\n' "$band" "$gain_low" "$length" "$band" "$gain_high" "$length" > gain.schedule
ring_run gain gain.schedule
"$meas" lock-point --points gain.points --target-ghz "$target_ghz" > gain.out 2> gain.err ||
  { cat gain.err >&2; fail "no lock point from the gain pair (gain.points)"; }
kvco=$(value kvco_ghz_per_v gain.out)
lock_vctrl=$(value lock_vctrl_v gain.out)
[ "$(value lock_inside gain.out)" = 1 ] ||
  fail "the gain pair $gain_low, $gain_high V does not hold the lock voltage $lock_vctrl V"
echo "band = $band"
echo "kvco_ghz_per_v = $kvco"
echo "lock_vctrl_v = $lock_vctrl"

# Look up the trim the logic picks for the band at 250 MHz
trim=$(awk -v row="$ref_range" -v band="$band" '
  /localparam logic \[1:0\] TRIM_TABLE/ { on = 1 }
  on { while (match($0, /2'"'"'b[01][01]/)) { code[n++] = substr($0, RSTART + 3, 2); $0 = substr($0, RSTART + RLENGTH) } }
  on && /};/ { on = 0 }
  END { if (n != 48) exit 1; c = code[16 * row + band]; print 2 * substr(c, 1, 1) + substr(c, 2, 1) }' "$root/rtl/nsk_pkg.sv") ||
  fail "cannot read TRIM_TABLE from rtl/nsk_pkg.sv"
echo "trim = $trim"
say "trim $trim for band $band at $ref_mhz MHz (TRIM_TABLE row $ref_range)"
