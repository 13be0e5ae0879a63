# Oscillator phase noise at the lock point, from charge kicks (impulse sensitivity) and .noise
# benches/pll.sh sources this in model mode after benches/characterise.sh, whose values it uses; it writes
# $SIGNOFF_DIR/tables/noise_osc.csv. NOISE_NODE, NOISE_CHARGE_C and NOISE_POINTS are for the checks that
# scripts/noise-check.sh runs outside CI; kicks into another node than n0 give the ISF alone.

noise_started=$(date +%s)
noise_node=${NOISE_NODE:-0}
noise_charge_c=${NOISE_CHARGE_C:-75e-18}
noise_kicks=20
noise_points=${NOISE_POINTS:-12}
noise_nodes=10
noise_period_ps=250
noise_spacing_cycles=1.65
noise_settle_ps=100
noise_pulse_ps=4
noise_fit_from_ns=0.7
noise_first_kick_ns=1.25

noise_fail() { printf '%s\n' "noise_ring: $*" >&2; exit 1; }
[ -n "${lock_band:-}" ] && [ -n "${lock_vctrl:-}" ] && [ -n "${phase_cin:-}" ] ||
  noise_fail "no lock point: source benches/characterise.sh first"
case "$noise_node" in [0-9]) ;; *) noise_fail "NOISE_NODE must be a node number 0 to 9" ;; esac
case "$noise_points" in [1-9][0-9]) ;; *) noise_fail "NOISE_POINTS must be 10 to 99" ;; esac
cd "$char_dir"

# Write the kick list: a kick every 1 + 13/20 periods, so the 20 kicks fall on phases a 20th apart and
# each gap holds a settled cycle after the settling time; a triangle's charge is its peak times half its width
awk -v k="$noise_kicks" -v t0="$noise_first_kick_ns" -v period="$noise_period_ps" \
  -v spacing="$noise_spacing_cycles" -v width="$noise_pulse_ps" -v q="$noise_charge_c" 'BEGIN {
    for (i = 0; i < k; i++) {
      start = t0 * 1e-9 + i * spacing * period * 1e-12
      printf "%.6e %.6e %s\n", start, start + width * 1e-12, q
    }
  }' > noise_kicks.txt
noise_stop=$(awk -v period="$noise_period_ps" 'END { printf "%.6e", $2 + 1.8 * period * 1e-12 }' noise_kicks.txt)
noise_pwl=$(awk -v width="$noise_pulse_ps" '{
    peak = 2 * $3 / (width * 1e-12)
    printf " %.6e 0 %.6e %.6e %.6e 0", $1, ($1 + $2) / 2, peak, $2
  }' noise_kicks.txt)

# Band levels of the lock band
noise_bands=""
for bit in 0 1 2 3; do
  noise_bands="$noise_bands
vb$bit b$bit 0 $(awk -v b="$lock_band" -v bit="$bit" -v v="$char_vdd" 'BEGIN { print int(b / 2 ^ bit) % 2 * v }')"
done

# Run the ring with its loads at the lock point, kicked at one node
# The run starts from 0 V like the characterisation's ring runs: the latched ring has no reliable
# operating point.
cat > noise_isf.sp <<EOF
* noise_ring: ring at the lock point, charge kicks into n$noise_node
.include "$char_dir/common.inc"
xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring
xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
xdiv divclk 0 fdiv vdd 0 div16
$(for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $phase_cin"; done)
vsup vdd 0 pwl(0 0 0.1n {vdd})
vstart ring_start 0 pwl(0 0 0.1n {vdd} 0.3n {vdd} 0.32n 0)
vctrl vctrl 0 $lock_vctrl
$noise_bands
ikick 0 n$noise_node pwl(0 0$noise_pwl)
.control
set wr_singlescale
set wr_vecnames
tran 0.5p $noise_stop 0 ${char_max_step_ps}p uic
wrdata noise_isf.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9)
quit
.endc
.end
EOF
char_spice noise_isf.sp
char_ended noise_isf.txt "$noise_stop"

# Take the ISF from the edge times, the kicked node first
noise_cols="v(n$noise_node)"
for k in 0 1 2 3 4 5 6 7 8 9; do [ "$k" -eq "$noise_node" ] || noise_cols="$noise_cols,v(n$k)"; done
"$char_meas" isf --wave noise_isf.txt --cols "$noise_cols" --level "$char_half" --kicks noise_kicks.txt \
  --from "${noise_fit_from_ns}e-9" --settle "${noise_settle_ps}e-12" --table-out noise_isf.csv > noise_isf.out ||
  noise_fail "no ISF from noise_isf.txt"
cat noise_isf.out
noise_period_s=$(awk '$1 == "isf_period_ps" { print $3 * 1e-12 }' noise_isf.out)
[ -n "$noise_period_s" ] || noise_fail "no period in noise_isf.out"
# Stop after the ISF when another node was kicked: the bias points and .noise are n0's
if [ "$noise_node" != 0 ]; then
  cd "$char_root"
  echo "noise_ring_minutes = $(awk -v s="$(( $(date +%s) - noise_started ))" 'BEGIN { printf "%.2f", s / 60 }')"
  return 0 2> /dev/null || exit 0
fi

# Sample one cycle's node voltages before the first kick, the bias points
"$char_meas" cycle-points --wave noise_isf.txt --cols "$noise_cols" --level "$char_half" \
  --from "${noise_fit_from_ns}e-9" --points "$noise_points" --out noise_cycle.csv > noise_cycle.out ||
  noise_fail "no bias points from noise_isf.txt"
awk -v kick="$(awk 'NR == 1 { print $1 * 1e9 }' noise_kicks.txt)" '
  $1 == "cycle_period_ps" { period = $3 } $1 == "cycle_start_ns" { start = $3 }
  END { exit !(start > 0 && start + period * 1e-3 < kick) }' noise_cycle.out ||
  noise_fail "the bias points' cycle runs into the first kick"

# Hold every ring node at each bias point and find the noise current into n0 through a 1-ohm sense
# (the held source's current), and the node's capacitance from a 1 GHz AC run. Only devices on n0 or
# its footer reach the held node; the ring's devices are listed for their flicker parts.
noise_devices=$(awk '/^\.subckt ring /, /^\.ends/' "$SIGNOFF_NETLIST" |
  awk '/^[Nn]/ { printf " onoise_n.xring.%s_1overf", tolower($1) }')
[ -n "$noise_devices" ] || noise_fail "no ring devices in $SIGNOFF_NETLIST"
{
  echo "* noise_ring: noise current into n0 at the cycle's bias points"
  echo ".include \"$char_dir/common.inc\""
  echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring"
  echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf"
  for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 $phase_cin"; done
  echo "vsup vdd 0 {vdd}"
  echo "vstart ring_start 0 0"
  echo "vctrl vctrl 0 $lock_vctrl"
  echo "$noise_bands"
  echo "vhold0 n0 0 dc 0 ac 1"
  for k in 1 2 3 4 5 6 7 8 9; do echo "vhold$k n$k 0 0"; done
  echo "hsense sense 0 vhold0 1"
  echo "* the held ring needs gmin stepping at each point: going straight to it halves the run"
  echo "* A 1 Gohm shunt lets the stepping settle the floating nodes of the off load units and dummy loads at ss,"
  echo "* -40 C, where 10 Gohm failed; it moves the noise current by under 1e-6."
  echo ".option noopiter rshunt=1e9"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  awk -F, -v devices="$noise_devices" 'NR > 1 {
      point = NR - 2
      for (k = 0; k < 10; k++) printf "alter vhold%d dc=%s\n", k, $(3 + k)
      print "noise v(sense) vhold0 dec 10 1k 1g 1"
      printf "setplot noise%d\n", 2 * point + 1
      printf "wrdata noise_point%d.txt onoise_spectrum%s\n", point, devices
      print "ac lin 1 1g 1g"
      printf "let cap_point%d = -imag(i(vhold0)) / (2 * pi * 1e9)\n", point
      printf "wrdata noise_cap%d.txt cap_point%d\n", point, point
    }' noise_cycle.csv
  echo "quit"
  echo ".endc"
  echo ".end"
} > noise_points.sp
char_spice noise_points.sp

# List the points with their phases and capacitances
awk -F, 'NR > 1 { print $1 }' noise_cycle.csv | {
  point=0
  while read -r phase; do
    cap=$(awk 'NR == 2 { print $2 }' "noise_cap$point.txt" 2> /dev/null)
    [ -n "$cap" ] || noise_fail "no capacitance in noise_cap$point.txt"
    [ -s "noise_point$point.txt" ] || noise_fail "noise_point$point.txt is missing"
    echo "$phase noise_point$point.txt $cap"
    point=$((point + 1))
  done
} > noise_points.txt
[ "$(wc -l < noise_points.txt)" -eq "$noise_points" ] || noise_fail "noise_points.txt is short"

# Combine over the cycle and the ten nodes, and write the table
"$char_meas" osc-noise --isf noise_isf.csv --points noise_points.txt --nodes "$noise_nodes" \
  --vdd "$char_vdd" --f0-hz "$(awk -v t="$noise_period_s" 'BEGIN { printf "%.6e", 1 / t }')" \
  --corner "$SIGNOFF_CORNER" --writer benches/noise_ring.sh --table-out tables/noise_osc.csv > noise_osc.out ||
  noise_fail "nskmeas osc-noise failed"
cat noise_osc.out
echo "noise_ring_minutes = $(awk -v s="$(( $(date +%s) - noise_started ))" 'BEGIN { printf "%.2f", s / 60 }')"
cd "$char_root"
