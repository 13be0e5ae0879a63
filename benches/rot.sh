#!/usr/bin/env bash
# Rotator bench: the phase rotator driven by the ring and phbuf at 4.0 GHz, its word and selects from the
# logic's own sequence through a walk of codes, every code held two ring cycles and read on the second
#
# Band and vctrl for 4.0 GHz come from benches/lock_band.sh, which also measures a sampler's clock pin charge.
#
# Line timing: a run of ring, phbuf and div16 with two kit flip-flops on fdiv (one clocked on its rising
# edge, one on its falling edge, as the logic's select and word registers are) gives the ring phase at which
# the logic's lines change and their edge. The bench then compresses time: the logic updates once an fdiv
# cycle (16 ring cycles) and nothing else happens in between, so here each update holds its code two ring
# cycles, its word changing at the word register's phase, and every output is read on its first rising edge
# from 7/8 of a ring cycle after the word change, the second cycle (design review R41; the walk run's ring
# period differs from the line timing's by a few hundredths of a ps a cycle, so an edge a whole cycle after the
# change may come a hair before it: note rot-walk-read-edge). An update whose selects change takes
# a ring cycle more before it: the selects change at the select register's phase once the code before has
# been read, and the word a ring cycle later (in the logic the selects change on fdiv's rising edge, 2 ns
# before the word; note rot-bench-select-cycle).
#
# The walk (design review R41, R42): build/tb/rot_seq (the logic's tool) from code 152, one hold, then up
# through the select changes at codes 0 (side B) and 16 (side A) to code 24, with holds and reversals around
# each: from one code below it, up, hold, hold, up, down, hold, down, up, up; then 26 steps down to code 158
# through both select changes again. Codes 152..24 are the row's 32 codes, with a rise and a fall of the word.
#
# Walk run (benches/rot_walk.sp): ring, phbuf, rotator and the sampler loads from 0 V, the rotator on its own
# supply. The samplers on pr0..pr9 are capacitors of the kit flip-flop's measured clock pin charge (the wire
# is in rot.sp), as lock_band.sh loads the phases: ten kit flip-flops cost about 13 s of run a nanosecond
# here, more than the rotator's 1212 FinFETs. Each ph line reaches the rotator through a 0 V source, whose
# current gives the rotator's input charge per phase. The run's maximum step is 3.5 ps (the ring decks use
# 2.5 ps, and so does this one at ff); a static check put the grid's scatter on an output's delay under
# 0.15 ps. The run uses the KLU solver, which read the same pr edges as the default one within 0.03 fs over
# the first 4 ns of the tt run and took 14 % less time (2026-12-24).
#
# Figures, on all ten outputs at every update (a run that can't read one fails): each output's position
# against its own ring node n(j) in the same cycle; dnl_ps, the worst step error of every moving update in
# the walk's direction; inl_ps, the worst deviation from each output's line over the moving updates;
# path_spread_ps, the worst spread of one output's position at one code over all its visits, holds
# included (design review R42); through the whole walk, every output's periods between rising edges and its
# high and low times (glitch_ok; the falling edges' periods are printed apart); the rotator's supply power over
# the walk (power_mw); the input charge per phase over a rising edge at codes 0, 8, 16 and 24, worst over
# phases and codes (rot_cin_ff); the rotator's added jitter from .noise at its crossings at codes 0 and 8,
# from 10 kHz to 2 GHz (jitter_ps, the worse of the two; below).
set -euo pipefail

bench=rot
source "$PWD/benches/lock_band.sh"
source "$root/benches/rot_lines.sh"
seq_tool=$root/build/tb/rot_seq
[ -x "$seq_tool" ] || fail "$seq_tool is missing: the logic's sequence tool (make rot-seq)"
# 3.5 ps stopped with "timestep too small" at the ring's start at ff (2026-12-24), so ff runs at the ring
# decks' 2.5 ps
walk_step_ps=3.5
[ "$corner" = ff ] && walk_step_ps=2.5
start_ns=0.8
rise_fdiv_ns=0.3
walk_start=152
repeat() { printf "%$2s" "" | tr ' ' "$1"; }
around="uhhudhduu"   # from one code below a select change: holds and reversals on both sides of it
walk_steps=${ROT_WALK:-h$(repeat u 7)$around$(repeat u 14)$around$(repeat u 7)$(repeat d 26)}

# Measure where fdiv's edges fall on the ring and the logic registers' output edges
cat > rot_fdiv.sp <<EOF
* rot: ring, phbuf and div16 from 0 V, with a rising-edge and a falling-edge kit flip-flop on fdiv
.include "$dir/common.inc"
xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring
xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
xdiv divclk div_rst fdiv vdd 0 div16
xsel 0 vdd fdiv qs qs DFFHQNx1_ASAP7_75t_R
xword 0 vdd fdiv qw qw DFFLQNx1_ASAP7_75t_R
cw_fdiv fdiv 0 {cwire*cscale}
cw_qs qs 0 {cwire*cscale}
cw_qw qw 0 {cwire*cscale}
$(for k in 0 1 2 3 4 5 6 7 8 9; do echo "cph$k ph$k 0 $sampler_cin"; done)
vsup vdd 0 pwl(0 0 0.1n {vdd})
vstart ring_start 0 pwl(0 0 0.1n {vdd} ${rise_fdiv_ns}n {vdd} $(evaluate "$rise_fdiv_ns + 0.02")n 0)
vdivrst div_rst 0 pwl(0 0 0.1n {vdd} ${rise_fdiv_ns}n {vdd} $(evaluate "$rise_fdiv_ns + 0.02")n 0)
vctrl vctrl 0 $lock_vctrl
$(for bit in 0 1 2 3; do echo "vb$bit b$bit 0 {$((band >> bit & 1))*vdd}"; done)
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 4.9n 0 ${ring_step_ps}p uic
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
wrdata rot_fdiv.txt v(n0) v(fdiv) v(qs) v(qw)
quit
.endc
.end
EOF
spice rot_fdiv.sp 4.9
"$meas" edges --wave rot_fdiv.txt --col 'v(n0)' --level "$half" --edge rise > fdiv_n0.edges || fail "no n0 edges in rot_fdiv.txt"
"$meas" edges --wave rot_fdiv.txt --col 'v(qs)' --level "$half" --edge rise > fdiv_qs.edges || true
"$meas" edges --wave rot_fdiv.txt --col 'v(qs)' --level "$half" --edge fall >> fdiv_qs.edges || true
"$meas" edges --wave rot_fdiv.txt --col 'v(qw)' --level "$half" --edge rise > fdiv_qw.edges || true
"$meas" edges --wave rot_fdiv.txt --col 'v(qw)' --level "$half" --edge fall >> fdiv_qw.edges || true
"$meas" period --wave rot_fdiv.txt --col 'v(n0)' --level "$half" --last 8 > fdiv.period || fail "no period in rot_fdiv.txt"
period_s=$(awk -v p="$(value period_ps fdiv.period)" 'BEGIN { printf "%.6e", p * 1e-12 }')
# Ring phase of a register's output edge: its first edge after a whole ring cycle of the run, against the
# latest n0 rising edge before it
phase_of() {  # edges file
  sort -g "$1" | awk -v from=1e-9 'NR == FNR { n0[++m] = $1; next } $1 > from { t = $1; exit }
    END { if (t == "") exit 1; for (k = m; k >= 1; k--) if (n0[k] <= t) { printf "%.6e\n", t - n0[k]; exit } exit 1 }' fdiv_n0.edges - ||
    fail "no register edge in $1"
}
qs_phase=$(phase_of fdiv_qs.edges)
qw_phase=$(phase_of fdiv_qw.edges)
# The word register's first edge after the start, rising or falling as the run leaves it
"$meas" slope --wave rot_fdiv.txt --col 'v(qw)' --level "$half" --span "$(evaluate "$vdd * 0.4")" --edge rise \
  --from 1e-9 > qw.slope 2> /dev/null ||
  "$meas" slope --wave rot_fdiv.txt --col 'v(qw)' --level "$half" --span "$(evaluate "$vdd * 0.4")" --edge fall \
    --from 1e-9 > qw.slope || fail "no edge of the word register"
line_ramp_s=$(awk -v s="$(value slope_v_per_ps qw.slope)" -v v="$vdd" 'BEGIN { printf "%.4e", v / s * 1e-12 }')
say "ring period $(value period_ps fdiv.period) ps; select register at $(evaluate "$qs_phase * 1e12") ps, word register at $(evaluate "$qw_phase * 1e12") ps after n0 rises; line edge $(evaluate "$line_ramp_s * 1e12") ps full swing"
echo "word_phase_ps = $(evaluate "$qw_phase * 1e12")"
echo "select_phase_ps = $(evaluate "$qs_phase * 1e12")"

# The logic's sequence through the walk
"$seq_tool" --code "$walk_start" --steps "$walk_steps" > rot_seq.csv ||
  fail "rot_seq failed for --code $walk_start --steps $walk_steps"
[ "$(awk 'NR > 1' rot_seq.csv | wc -l)" -eq $((2 * ${#walk_steps})) ] || fail "rot_seq.csv holds other than two rows an update"

# Line sources (benches/rot_lines.sh): each update holds its code two ring cycles from its word change at the
# word register's phase after n0 rises; one whose selects change first waits for the select register's phase
first_n0=$(awk -v t="$start_ns" '$1 > t * 1e-9 { printf "%.6e\n", $1; exit }' fdiv_n0.edges)
[ -n "$first_n0" ] || fail "no n0 edge after $start_ns ns in rot_fdiv.txt"
rot_lines rot_seq.csv "$first_n0" "$period_s" "$qw_phase" "$qs_phase" "$line_ramp_s" || fail "cannot read rot_seq.csv"
stop_s=$(cat rot_walk.stop)

# Walk run
{
  echo "* rot: the walk run's settings, written by benches/rot.sh"
  echo ".option klu"
  echo ".param sampler_cin=$sampler_cin lock_vctrl=$lock_vctrl start_release=${rise_fdiv_ns}n"
  echo ".param band0=$((band & 1)) band1=$((band >> 1 & 1)) band2=$((band >> 2 & 1)) band3=$((band >> 3 & 1))"
  echo ".param walk_stop=$stop_s walk_step=${walk_step_ps}p"
  echo ".csparam walk_stop=walk_stop"
  echo ".csparam walk_step=walk_step"
} > rot_walk.inc
cp "$root/benches/rot_walk.sp" rot_walk.sp
spice rot_walk.sp "$(evaluate "$stop_s * 1e9")"
say "walk run done after $(minutes_since "$started") min ($(evaluate "$stop_s * 1e9") ns, $(awk 'NR > 1' rot_updates.csv | wc -l) updates)"

# Positions, steps and spreads on all ten outputs at every update, periods and pulses through the walk
ring_cols=$(printf 'v(n%d),' 0 1 2 3 4 5 6 7 8 9); ring_cols=${ring_cols%,}
out_cols=$(printf 'v(pr%d),' 0 1 2 3 4 5 6 7 8 9); out_cols=${out_cols%,}
"$meas" rotator --wave rot_walk.txt --ring-cols "$ring_cols" --out-cols "$out_cols" --level "$half" \
  --updates rot_updates.csv --glitch-tol 2.6e-12 --least-pulse 0.4 --positions-out rot_positions.csv \
  > rot_walk.figures || fail "nskmeas rotator failed on rot_walk.txt: an output not read at an update, or no walk"
[ "$(value outputs_read rot_walk.figures)" = 10 ] || fail "the walk read $(value outputs_read rot_walk.figures) outputs, not ten"
cat rot_walk.figures

# Supply power over the walk, and the input charge per phase at codes 0, 8, 16 and 24 (each code's first
# visit, a ring cycle after its word change)
word_at() { awk -F, -v c="$1" 'NR > 1 && $3 == c { print $2; exit }' rot_updates.csv; }
walk_from=$(awk -F, 'NR == 2 { print $2 }' rot_updates.csv)
walk_to=$(awk -F, -v T="$period_s" 'END { printf "%.6e", $2 + 2 * T }' rot_updates.csv)
"$meas" power --wave rot_walk.txt --supply 'i(vrot)' --vdd "$vdd" --from "$walk_from" --to "$walk_to" > rot_power.out ||
  fail "no power over the walk"
echo "power_mw = $(value power_mw rot_power.out)"
probe_cols=$(printf 'i(vprobe%d),' 0 1 2 3 4 5 6 7 8 9); probe_cols=${probe_cols%,}
phase_cols=$(printf 'v(ph%d),' 0 1 2 3 4 5 6 7 8 9); phase_cols=${phase_cols%,}
at=$(for c in 0 8 16 24; do
  t=$(word_at $c); [ -n "$t" ] || fail "the walk never reaches code $c"
  awk -v t="$t" -v T="$period_s" 'BEGIN { printf "%.6e,", t + T }'; done); at=${at%,}
"$meas" edge-charge --wave rot_walk.txt --current-cols "$probe_cols" --edge-cols "$phase_cols" --level "$half" \
  --vdd "$vdd" --at "$at" --half-window "$(awk -v p="$period_s" 'BEGIN { printf "%.4e", p / 4 }')" > rot_cin.out || fail "no input charge"
echo "rot_cin_ff = $(value cin_max_ff rot_cin.out)"
echo "rot_cin_min_ff = $(value cin_min_ff rot_cin.out)"

# Added jitter (design review R43): one cell at code 0 (every leg on side A, A = a0) and at code 8 (legs
# half on each side, A = a0 and B = b0 a tenth of a period later), each stage on the rising output edge's path
# (benches/noise_loop.sh's noise_stage method): the selected tri-state inverter, the inverter after it, the
# legs and the output inverter at their switching points, .noise with the stage's own devices over that
# node's slope; each driver, whose input has switched long before its slow ramp crosses mid-rail, as a held
# node: the noise current into it held at mid-rail with its input at its final level, over the current that
# charges it (at code 8 the other driver held at mid-rail too, so that no current crosses the legs). At code
# 8 a side's stages move the output by that side's weight, measured by moving its input 2 ps in the same
# cell's transient; the legs and the output stage by their own slopes at that code. Each edge samples the
# noise once a period; the samplers take every edge at 4 GHz and the receiver's tracking loop removes nothing
# above a few MHz, so the band is 10 kHz to half the edge rate (2 GHz). The slopes come from transients of the
# same cell driven by ramps as steep as ph0's rising edge in the walk run.
code0_at=$(awk -v t="$(word_at 0)" -v T="$period_s" 'BEGIN { printf "%.6e", t + T }')
"$meas" slope --wave rot_walk.txt --col 'v(ph0)' --level "$half" --span "$(evaluate "$vdd / 10")" --edge rise \
  --from "$code0_at" > ph_slope.out || fail "no ph0 edge after code 0"
ph_ramp_s=$(awk -v s="$(value slope_v_per_ps ph_slope.out)" -v v="$vdd" 'BEGIN { printf "%.4e", v / s * 1e-12 }')
tenth_s=$(awk -v p="$period_s" 'BEGIN { printf "%.4e", p / 10 }')
# One cell: side A from a0, side B from b0 (the other mux inputs low), both selects on input 0, and the
# given number of legs on side B
cell_lines() {  # a0 node, b0 node, legs on B
  local k ports
  ports="$1 0 0 0 0  $2 0 0 0 0  vdd 0 0 0 0  0 vdd vdd vdd vdd  vdd 0 0 0 0  0 vdd vdd vdd vdd"
  for k in $(seq 0 15); do [ "$k" -lt "$3" ] && ports="$ports vdd" || ports="$ports 0"; done
  for k in $(seq 0 15); do [ "$k" -lt "$3" ] && ports="$ports 0" || ports="$ports vdd"; done
  echo "xc $ports pr vdd 0 rot_cell"
  echo "cpin pr 0 $sampler_cin"
}
# A ramp from 0 to vdd as steep as ph0's, starting at the given time
ramp() { awk -v t="$1" -v r="$ph_ramp_s" 'BEGIN { printf "pwl(0 0 %.4e 0 %.4e {vdd})", t, t + r }'; }
# The cell's edge: name, legs on B, A's start, B's start (none: b0 held low)
cell_edge() {
  local name=$1 legs=$2 a_at=$3 b_at=$4
  {
    echo "* rot: one cell with $legs legs on B, driven by ramps as steep as ph0's rising edge"
    echo ".include \"$dir/common.inc\""
    echo "vsup vdd 0 {vdd}"
    echo "vin_a a0 0 $(ramp "$a_at")"
    if [ "$b_at" = none ]; then echo "vin_b b0 0 0"; else echo "vin_b b0 0 $(ramp "$b_at")"; fi
    cell_lines a0 b0 "$legs"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 0.1p 400p 0 0.5p"
    echo "let end_time = time[length(time)-1]"
    echo "echo \"end_time = \$&end_time\""
    echo "wrdata $name.txt v(a0) v(b0) v(xc.ma_n) v(xc.ma) v(xc.da) v(xc.mb_n) v(xc.mb) v(xc.db) v(xc.mix) v(pr)"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name.sp" 0.4
}
pr_rise_s() {  # wave: the output's rising crossing
  "$meas" edges --wave "$1" --col 'v(pr)' --level "$half" --edge rise | head -n 1 | grep . ||
    fail "no rising output edge in $1"
}
edge_slope() {  # wave, node, direction: slope in V/s
  "$meas" slope --wave "$1" --col "v($2)" --level "$half" --span "$(evaluate "$vdd / 10")" \
    --edge "$3" --from 0 > rot_slope.out || fail "no $3 edge of $2 in $1"
  awk -v s="$(value slope_v_per_ps rot_slope.out)" 'BEGIN { printf "%.6e", s * 1e12 }'
}
b_at=$(awk -v t="$tenth_s" 'BEGIN { printf "%.4e", 100e-12 + t }')
cell_edge rot_cell_code0 0 100e-12 none
cell_edge rot_cell_code8 8 100e-12 "$b_at"
cell_edge rot_cell_code8_a 8 102e-12 "$b_at"
cell_edge rot_cell_code8_b 8 100e-12 "$(awk -v t="$b_at" 'BEGIN { printf "%.4e", t + 2e-12 }')"
t8=$(pr_rise_s rot_cell_code8.txt)
weight_a=$(awk -v a="$(pr_rise_s rot_cell_code8_a.txt)" -v t="$t8" 'BEGIN { printf "%.4f", (a - t) / 2e-12 }')
weight_b=$(awk -v b="$(pr_rise_s rot_cell_code8_b.txt)" -v t="$t8" 'BEGIN { printf "%.4f", (b - t) / 2e-12 }')
awk -v a="$weight_a" -v b="$weight_b" 'BEGIN { exit !(a > 0 && b > 0 && a + b > 0.9 && a + b < 1.1) }' ||
  fail "at code 8 the sides' weights are $weight_a and $weight_b: not two shares of one edge"
say "code 8: the output moves $weight_a ps a ps of side A and $weight_b ps a ps of side B"

# The end of a .noise deck's control block: the noise spectra written to rot_noise_NAME.txt
noise_deck_end() {  # name
  echo "setplot previous"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata rot_noise_$1.txt all"
  echo "let end_time = 1e-9"
  echo "echo \"end_time = \$&end_time\""
  echo "quit"
  echo ".endc"
  echo ".end"
}
# A stage at its switching point: stage file, name, wave, legs on B, node, direction of its edge, source node,
# selectors, weight, and a node that follows the source (or none)
noise_stage() {
  local stages=$1 name=$2 wave=$3 legs=$4 node=$5 edge=$6 source=$7 selectors=$8 weight=$9 follow=${10}
  {
    echo "* rot: stage $name at its switching point, $legs legs on B"
    echo ".include \"$dir/common.inc\""
    echo "vsup vdd 0 {vdd}"
    echo "vsw $source 0 dc 0 ac 1"
    [ "$follow" = none ] || echo "efollow $follow 0 $source 0 1"
    cell_lines "$([ "$source" = a0 ] && echo a0 || echo 0)" "$([ "$source" = b0 ] && echo b0 || echo 0)" "$legs"
    echo ".control"
    echo "dc vsw 0 $vdd 10m"
    echo "meas dc coarse_v find v($source) when v($node)=$half"
    echo "let fine_from = coarse_v - 10m"
    echo "let fine_to = coarse_v + 10m"
    echo "dc vsw \$&fine_from \$&fine_to 100u"
    echo "meas dc switch_v find v($source) when v($node)=$half"
    echo "set switch_value = \"\$&switch_v\""
    echo "alter vsw dc=\$switch_value"
    echo "op"
    echo "let node_v = v($node)"
    echo "print node_v"
    echo "noise v($node) vsw dec 10 1k 100t 1"
    noise_deck_end "$name"
  } > "rot_noise_$name.sp"
  spice "rot_noise_$name.sp" 1
  awk -v v="$(value node_v "rot_noise_$name.log")" -v h="$half" 'BEGIN { exit !(v > h - 0.02 && v < h + 0.02) }' ||
    fail "stage $name sits at $(value node_v "rot_noise_$name.log") V, not at mid-rail"
  echo "$name rot_noise_$name.txt $(edge_slope "$wave" "$node" "$edge") $selectors weight=$weight" >> "$stages"
}
# A driver held at mid-rail with its input at its final level: stage file, name, wave, legs on B, held node,
# the other driver's node (held at mid-rail too, or none), selectors, weight; a0 and b0 high
held_driver() {
  local stages=$1 name=$2 wave=$3 legs=$4 node=$5 other=$6 selectors=$7 weight=$8 held
  {
    echo "* rot: driver $name held at mid-rail with its input at its final level, $legs legs on B"
    echo ".include \"$dir/common.inc\""
    echo "vsup vdd 0 {vdd}"
    echo "va0 a0 0 {vdd}"
    echo "vb0 b0 0 {vdd}"
    echo "vhold $node 0 dc $half ac 1"
    [ "$other" = none ] || echo "vother $other 0 dc $half"
    echo "hsense isense 0 vhold 1"
    cell_lines a0 "$([ "$other" = none ] && echo 0 || echo b0)" "$legs"
    echo ".control"
    echo "op"
    echo "let held_current_ua = i(vhold) * 1e6"
    echo "print held_current_ua"
    echo "noise v(isense) vhold dec 10 1k 1e15 1"
    noise_deck_end "$name"
  } > "rot_noise_$name.sp"
  spice "rot_noise_$name.sp" 1
  held=$(value held_current_ua "rot_noise_$name.log")
  awk -v i="$held" 'BEGIN { exit !(i > 1 || i < -1) }' || fail "the held driver $name carries $held uA, not a charging current"
  echo "$name rot_noise_$name.txt $(edge_slope "$wave" "$node" fall) $selectors $(awk -v i="$held" 'BEGIN { printf "%.6e", (i < 0 ? -i : i) * 1e-6 }') $half weight=$weight" >> "$stages"
}
# Code 0: side A alone
: > rot_stages_code0.txt
w0=rot_cell_code0.txt
noise_stage rot_stages_code0.txt mux "$w0" 0 xc.ma_n fall a0 xc.xma0 1 none
noise_stage rot_stages_code0.txt inv "$w0" 0 xc.ma rise xc.ma_n xc.npa_ 1 none
noise_stage rot_stages_code0.txt legs "$w0" 0 xc.mix fall xc.da xc.xleg 1 none
noise_stage rot_stages_code0.txt out "$w0" 0 pr rise xc.mix xc.nout_ 1 none
held_driver rot_stages_code0.txt driver "$w0" 0 xc.da none xc.nda_ 1
# Code 8: both sides by their weights
: > rot_stages_code8.txt
w8=rot_cell_code8.txt
noise_stage rot_stages_code8.txt mux_a8 "$w8" 8 xc.ma_n fall a0 xc.xma0 "$weight_a" none
noise_stage rot_stages_code8.txt inv_a8 "$w8" 8 xc.ma rise xc.ma_n xc.npa_ "$weight_a" none
noise_stage rot_stages_code8.txt mux_b8 "$w8" 8 xc.mb_n fall b0 xc.xmb0 "$weight_b" none
noise_stage rot_stages_code8.txt inv_b8 "$w8" 8 xc.mb rise xc.mb_n xc.npb_ "$weight_b" none
noise_stage rot_stages_code8.txt legs8 "$w8" 8 xc.mix fall xc.da xc.xleg 1 xc.db
noise_stage rot_stages_code8.txt out8 "$w8" 8 pr rise xc.mix xc.nout_ 1 none
held_driver rot_stages_code8.txt driver_a8 "$w8" 8 xc.da xc.db xc.nda_ "$weight_a"
held_driver rot_stages_code8.txt driver_b8 "$w8" 8 xc.db xc.da xc.ndb_ "$weight_b"
band_top_hz=$(awk -v p="$period_s" 'BEGIN { printf "%.6e", 0.5 / p }')
for code in 0 8; do
  "$meas" edge-jitter --stages "rot_stages_code$code.txt" --rate-hz "$(evaluate "1 / $period_s")" --from-hz 1e4 \
    --to-hz "$band_top_hz" > "rot_jitter_code$code.out" || fail "nskmeas edge-jitter failed at code $code"
  sed "s/^jitter_/code${code}_jitter_/" "rot_jitter_code$code.out"
done
echo "jitter_ps = $(awk -v a="$(value jitter_ps rot_jitter_code0.out)" -v b="$(value jitter_ps rot_jitter_code8.out)" \
  'BEGIN { printf "%.6g", (a > b ? a : b) }')"
echo "rot_minutes = $(minutes_since "$started")"
