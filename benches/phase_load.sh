# The load on each phase buffer output, sourced by every bench that loads ph0..ph9 with a capacitor
#
# ph0..ph9 serve two uses (architecture, "The phase rotator"): the samplers' clock pins on ph0..ph9, or the
# phase rotator's mux inputs on ph0..ph9 with the samplers on pr0..pr9. A bench that stands a capacitor on
# each phase for its load takes the heavier of the two, measured here at the bench's own corner:
#   phase_load DIR VDD   runs two short decks in DIR and sets
#     sampler_cin  a kit DFFHQNx1's clock pin charge over a rising edge, over vdd, in F
#     rot_cin      the charge that ph0 gives the rotator over a rising edge, over vdd, in F: the rotator at
#                  code 8 (legs half on each side, both selects at bit 0), the other phases held where a
#                  running ring has them while ph0 rises (ph1..ph4 low, ph6..ph9 high, ph5 falling with ph0
#                  rising). Every phase drives the same ten mux inputs, one selected as side A, one as side
#                  B and eight not selected at every code, so ph0 at one code stands for all.
#     phase_cin    the larger of the two
#   and prints sampler_cin_ff, rot_ph0_cin_ff and phase_cin_ff. It needs the cells DFFHQNx1_ASAP7_75t_R and
#   rot in the bench's cell list; $SIGNOFF_HEADER and $SIGNOFF_NETLIST give the corner and the cells.
# The rotator's instance line as the benches wire it: ph0..ph9, w0..w15, sa0..sa4, sb0..sb4, pr0..pr9 and
# the given supply node
rot_instance() {  # supply node
  printf 'xrot'
  for k in $(seq 0 9); do printf ' ph%s' "$k"; done
  for k in $(seq 0 15); do printf ' w%s' "$k"; done
  for k in 0 1 2 3 4; do printf ' sa%s' "$k"; done
  for k in 0 1 2 3 4; do printf ' sb%s' "$k"; done
  for k in $(seq 0 9); do printf ' pr%s' "$k"; done
  printf ' %s 0 rot\n' "$1"
}

phase_load_fail() { printf 'phase_load: %s\n' "$*" >&2; exit 1; }

phase_load_spice() {  # deck
  local log=${1%.sp}.log
  ngspice -b "$1" > "$log" 2>&1 || { tail -n 20 "$log" >&2; phase_load_fail "ngspice failed on $1"; }
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|no such vector|not found' "$log"; then
    grep -iE 'error|aborted|too small|no such|not found' "$log" | head -n 5 >&2
    phase_load_fail "$1 stopped early; see $log"
  fi
}

phase_load_read() {  # name, log: a value printed as 'name = number', checked to lie within 0.05 to 20 fF
  local v
  v=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2") ||
    phase_load_fail "no $1 in $2"
  awk -v c="$v" 'BEGIN { exit !(c == c + 0 && c > 0.05e-15 && c < 20e-15) }' ||
    phase_load_fail "$1 = $v F lies outside 0.05 to 20 fF"
  printf '%s\n' "$v"
}

phase_load() {  # dir, vdd
  local dir=$1 vdd=$2 k
  cat > "$dir/phase_load_sampler.sp" <<EOF
* phase load: a sampler flip-flop's clock pin charge over a rising edge
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option method=trap rshunt=1e10
xsampler 0 vdd clk 0 qn DFFHQNx1_ASAP7_75t_R
vsup vdd 0 pwl(0 0 100p {vdd})
vclk clk 0 pulse(0 {vdd} 300p 25p 25p 200p 450p)
.control
* the kit flip-flop has no DC operating point here, so start from 0 V
tran 0.5p 1000p 0 0.5p uic
meas tran charge integ i(vclk) from=740p to=900p
let sampler_cin = -charge / $vdd
print sampler_cin
quit
.endc
.end
EOF
  {
    echo "* phase load: the charge that ph0 gives the phase rotator over a rising edge, code 8"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".option method=trap rshunt=1e10"
    # from 0 V: with its inputs held, the rotator settles within 50 ps of the supply's 10 ps ramp, where
    # a DC operating point took gmin stepping and twice the time (7 against 12 s at tt, same charge
    # within 0.01 %)
    echo "vsup vdd 0 pwl(0 0 10p {vdd})"
    echo "vph0 ph0 0 pulse(0 {vdd} 60p 15p 15p 200p 450p)"
    echo "vph5 ph5 0 pulse({vdd} 0 60p 15p 15p 200p 450p)"
    for k in 1 2 3 4; do echo "vph$k ph$k 0 0"; done
    for k in 6 7 8 9; do echo "vph$k ph$k 0 {vdd}"; done
    for k in $(seq 0 15); do echo "vw$k w$k 0 $([ "$k" -lt 8 ] && echo '{vdd}' || echo 0)"; done
    for k in 0 1 2 3 4; do
      echo "vsa$k sa$k 0 $([ "$k" -eq 0 ] && echo '{vdd}' || echo 0)"
      echo "vsb$k sb$k 0 $([ "$k" -eq 0 ] && echo '{vdd}' || echo 0)"
    done
    rot_instance vdd
    for k in $(seq 0 9); do echo "cw_pr$k pr$k 0 {cwire*cscale}"; done
    echo ".control"
    echo "tran 0.25p 130p 0 0.5p uic"
    echo "meas tran charge integ i(vph0) from=55p to=130p"
    echo "let rot_cin = -charge / $vdd"
    echo "print rot_cin"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$dir/phase_load_rot.sp"
  ( cd "$dir" && phase_load_spice phase_load_sampler.sp && phase_load_spice phase_load_rot.sp ) || exit 1
  sampler_cin=$(phase_load_read sampler_cin "$dir/phase_load_sampler.log") || exit 1
  rot_cin=$(phase_load_read rot_cin "$dir/phase_load_rot.log") || exit 1
  phase_cin=$(awk -v a="$sampler_cin" -v b="$rot_cin" 'BEGIN { printf "%.6e", (a + 0 > b + 0) ? a : b }')
  echo "sampler_cin_ff = $(awk -v c="$sampler_cin" 'BEGIN { printf "%.4f", c * 1e15 }')"
  echo "rot_ph0_cin_ff = $(awk -v c="$rot_cin" 'BEGIN { printf "%.4f", c * 1e15 }')"
  echo "phase_cin_ff = $(awk -v c="$phase_cin" 'BEGIN { printf "%.4f", c * 1e15 }')"
}
