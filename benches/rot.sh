#!/usr/bin/env bash
# Rotator bench: the phase rotator driven by the ring and phbuf at 4.0 GHz, its word and selects from the
# logic's own sequence
#
# Band and vctrl for 4.0 GHz come from benches/lock_band.sh, which also measures a sampler's clock pin charge.
#
# Line timing: a run of ring, phbuf and div16 with two kit flip-flops on fdiv (one clocked on its rising
# edge, one on its falling edge, as the logic's select and word registers are) gives the ring phase at which
# the logic's lines change and their edge. The bench then compresses time: the logic updates once an fdiv
# cycle (16 ring cycles) and nothing else happens in between, so here an update takes one ring cycle, its
# word changing at the word register's phase; an update whose selects change takes two, the selects changing
# at the select register's phase in the first (in the logic they change on fdiv's rising edge, 2 ns before
# the word; note rot-bench-select-cycle).
#
# Sequence: build/tb/rot_seq (the logic's tool) from code 159 with one hold and then 33 steps up, which pass
# through codes 0..32 (the B select moves at 0 -> 1, the A select at 16 -> 17, the word rises over 0..16 and
# falls over 16..32), then 17 steps down to code 15 (the word rises again and the A select moves back).
#
# Sweep run: ring, phbuf, rotator and the sampler loads from 0 V, the rotator on its own supply. The
# samplers on pr0..pr9 are capacitors of the kit flip-flop's measured clock pin charge (the wire is in
# rot.sp), as lock_band.sh loads the phases: ten kit flip-flops cost about 13 s of run a nanosecond here,
# more than the rotator's 1212 FinFETs. Each ph line reaches the rotator through a 0 V source, whose
# current gives the rotator's input charge per phase. The run's maximum step is 3.5 ps (the ring decks use
# 2.5 ps, and so does this one at ff); a static check put the grid's scatter on an output's delay under
# 0.15 ps.
#
# Figures: from the ramp up through codes 0..32, each output's position against its own ring node n(j) in
# the same cycle, on the outputs whose rising edge comes at least settle_ps after every word change
# (dnl_ps, inl_ps; clean_outputs says how many); through the whole run, every output's periods between
# rising edges and its high and low times (glitch_ok; the falling edges' periods are printed apart); the
# rotator's supply power over the ramp through codes 0..32 (power_mw); the input charge per phase over a
# rising edge at codes 0, 8, 16 and 24, worst over phases and codes (rot_cin_ff); the rotator's added jitter
# from .noise at its crossings (jitter_ps, below).
set -euo pipefail

bench=rot
source "$PWD/benches/lock_band.sh"
seq_tool=$root/build/tb/rot_seq
[ -x "$seq_tool" ] || fail "$seq_tool is missing: the logic's sequence tool (make rtl-tools on the logic's branch)"
# 3.5 ps stopped with "timestep too small" at the ring's start at ff (2026-12-24), so ff runs at the ring
# decks' 2.5 ps
sweep_step_ps=3.5
[ "$corner" = ff ] && sweep_step_ps=2.5
settle_ps=90
start_ns=0.8
rise_fdiv_ns=0.3
ups=${ROT_UPS:-33}
downs=${ROT_DOWNS:-17}

# Sampler loads on pr0..pr9 and the rotator's lines, shared by the decks
rot_ports="pr0 pr1 pr2 pr3 pr4 pr5 pr6 pr7 pr8 pr9"
line_names="w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4"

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

# The logic's sequence: one hold (the state at code 159), then the ramp up and the ramp down
steps="h$(printf 'u%.0s' $(seq $ups))$(printf 'd%.0s' $(seq $downs))"
"$seq_tool" --code 159 --steps "$steps" > rot_seq.csv || fail "rot_seq failed for --code 159 --steps $steps"
[ "$(head -n 1 rot_seq.csv)" = "update,edge,code,w,sa,sb" ] || fail "rot_seq.csv has no header update,edge,code,w,sa,sb"
[ "$(awk 'NR > 1' rot_seq.csv | wc -l)" -eq $((2 * ${#steps})) ] || fail "rot_seq.csv holds other than two rows an update"

# Line sources: every line starts at the state of the hold. An update takes one ring cycle, its word changing
# at the word register's phase; an update whose selects change takes two, the selects changing at the select
# register's phase in the first (the logic gives them 2 ns before the word).
first_n0=$(awk -v t="$start_ns" '$1 > t * 1e-9 { printf "%.6e\n", $1; exit }' fdiv_n0.edges)
[ -n "$first_n0" ] || fail "no n0 edge after $start_ns ns in rot_fdiv.txt"
awk -F, -v t0="$first_n0" -v T="$period_s" -v pw="$qw_phase" -v ps="$qs_phase" -v ramp="$line_ramp_s" \
  -v names="$line_names" '
  function bit(field, k, width) { return substr(field, width - k, 1) }
  NR == 1 { next }
  $2 == "rise" { n++; number[n] = $1; sa[n] = $5; sb[n] = $6; code[n] = $3; next }
  $2 == "fall" && n > 0 && $1 == number[n] && w[n] == "" { w[n] = $4; next }
  { bad = 1 }
  END {
    if (bad || n == 0 || w[n] == "") { print "rot_seq.csv: rows are not a rise and a fall an update" > "/dev/stderr"; exit 1 }
    cycle[1] = 0
    for (u = 2; u <= n; u++) cycle[u] = cycle[u - 1] + 1 + (sa[u] != sa[u - 1] || sb[u] != sb[u - 1])
    split(names, line, " ")
    for (i = 1; i <= 26; i++) {
      name = line[i]
      for (u = 1; u <= n; u++) {
        if (name ~ /^w/) v[u] = bit(w[u], substr(name, 2) + 0, 16)
        else if (name ~ /^sa/) v[u] = bit(sa[u], substr(name, 3) + 0, 5)
        else v[u] = bit(sb[u], substr(name, 3) + 0, 5)
      }
      src = "v" name " " name " 0 pwl(0 {" v[1] "*vdd}"
      for (u = 2; u <= n; u++) if (v[u] != v[u - 1]) {
        t = t0 + cycle[u] * T + pw
        if (name ~ /^s/) t = t0 + (cycle[u] - 1) * T + ps
        src = src sprintf(" %.5e {%d*vdd} %.5e {%d*vdd}", t, v[u - 1], t + ramp, v[u])
      }
      print src ")"
    }
    print "update,word_s,code" > "rot_updates.csv"
    for (u = 1; u <= n; u++) printf "%d,%.6e,%d\n", u, t0 + cycle[u] * T + pw, code[u] > "rot_updates.csv"
    printf "%.6e\n", t0 + (cycle[n] + 1.5) * T > "rot_sweep.stop"
  }' rot_seq.csv > rot_lines.inc || fail "cannot read rot_seq.csv"
stop_s=$(cat rot_sweep.stop)

# Sweep run
{
  echo "* rot: ring, phbuf and rotator through the logic's ramp up and down, one update a ring cycle"
  echo ".include \"$dir/common.inc\""
  echo "xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring"
  echo "xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf"
  for k in 0 1 2 3 4 5 6 7 8 9; do echo "vprobe$k ph$k phr$k 0"; done
  echo "xrot phr0 phr1 phr2 phr3 phr4 phr5 phr6 phr7 phr8 phr9 $line_names $rot_ports vrot 0 rot"
  for k in 0 1 2 3 4 5 6 7 8 9; do echo "csampler$k pr$k 0 $sampler_cin"; done
  echo "vsup vdd 0 pwl(0 0 0.1n {vdd})"
  echo "vrot vrot 0 pwl(0 0 0.1n {vdd})"
  echo "vstart ring_start 0 pwl(0 0 0.1n {vdd} ${rise_fdiv_ns}n {vdd} $(evaluate "$rise_fdiv_ns + 0.02")n 0)"
  echo "vctrl vctrl 0 $lock_vctrl"
  for bit in 0 1 2 3; do echo "vb$bit b$bit 0 {$((band >> bit & 1))*vdd}"; done
  cat rot_lines.inc
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "tran 0.5p $stop_s 0 ${sweep_step_ps}p uic"
  echo "let end_time = time[length(time)-1]"
  echo "echo \"end_time = \$&end_time\""
  echo "wrdata rot_sweep.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(pr0) v(pr1) v(pr2) v(pr3) v(pr4) v(pr5) v(pr6) v(pr7) v(pr8) v(pr9) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7) i(vprobe8) i(vprobe9) i(vrot)"
  echo "quit"
  echo ".endc"
  echo ".end"
} > rot_sweep.sp
spice rot_sweep.sp "$(evaluate "$stop_s * 1e9")"
say "sweep run done after $(minutes_since "$started") min"

# Positions through codes 0..32, periods and pulses through the whole run
ring_cols=$(printf 'v(n%d),' 0 1 2 3 4 5 6 7 8 9); ring_cols=${ring_cols%,}
out_cols=$(printf 'v(pr%d),' 0 1 2 3 4 5 6 7 8 9); out_cols=${out_cols%,}
"$meas" rotator --wave rot_sweep.txt --ring-cols "$ring_cols" --out-cols "$out_cols" --level "$half" \
  --updates rot_updates.csv --sweep-codes 0:32 --settle "${settle_ps}e-12" --glitch-tol 2.6e-12 \
  --least-pulse 0.4 --positions-out rot_positions.csv > rot_sweep.figures || fail "nskmeas rotator failed on rot_sweep.txt"
cat rot_sweep.figures

# Supply power over the ramp through codes 0..32, and the input charge per phase at codes 0, 8, 16 and 24
word_at() { awk -F, -v c="$1" 'NR > 1 && $3 == c { print $2; exit }' rot_updates.csv; }
"$meas" power --wave rot_sweep.txt --supply 'i(vrot)' --vdd "$vdd" --from "$(word_at 0)" --to "$(word_at 32)" > rot_power.out ||
  fail "no power over the ramp"
echo "power_mw = $(value power_mw rot_power.out)"
probe_cols=$(printf 'i(vprobe%d),' 0 1 2 3 4 5 6 7 8 9); probe_cols=${probe_cols%,}
phase_cols=$(printf 'v(ph%d),' 0 1 2 3 4 5 6 7 8 9); phase_cols=${phase_cols%,}
at=$(for c in 0 8 16 24; do awk -v t="$(word_at $c)" 'BEGIN { printf "%.6e,", t }'; done); at=${at%,}
"$meas" edge-charge --wave rot_sweep.txt --current-cols "$probe_cols" --edge-cols "$phase_cols" --level "$half" \
  --vdd "$vdd" --at "$at" --half-window "$(awk -v p="$period_s" 'BEGIN { printf "%.4e", p / 4 }')" > rot_cin.out || fail "no input charge"
echo "rot_cin_ff = $(value cin_max_ff rot_cin.out)"
echo "rot_cin_min_ff = $(value cin_min_ff rot_cin.out)"

# Added jitter: one cell at code 0 (all legs on side A, A = a0), each stage on the rising output edge's path
# (benches/noise_loop.sh's noise_stage method): the selected tri-state inverter, the inverter after it, the
# legs and the output inverter at their switching points, .noise with the stage's own devices over that
# node's slope; the
# driver, whose input has switched long before its slow ramp crosses mid-rail, as a held node: the noise
# current into it held at mid-rail with its input at its final level, over the current that charges it.
# Each edge samples the noise once a period. The slopes come from a transient of the same cell driven by a
# ramp as steep as ph0's rising edge in the sweep run.
"$meas" slope --wave rot_sweep.txt --col 'v(ph0)' --level "$half" --span "$(evaluate "$vdd / 10")" --edge rise \
  --from "$(word_at 0)" > ph_slope.out || fail "no ph0 edge after code 0"
ph_ramp_s=$(awk -v s="$(value slope_v_per_ps ph_slope.out)" -v v="$vdd" 'BEGIN { printf "%.4e", v / s * 1e-12 }')
cell_lines() {  # a0 source node
  local ports="$1 0 0 0 0  0 0 0 0 0  vdd 0 0 0 0  0 vdd vdd vdd vdd  vdd 0 0 0 0  0 vdd vdd vdd vdd"
  ports="$ports $(printf '0 %.0s' $(seq 16))$(printf 'vdd %.0s' $(seq 16))pr vdd 0"
  echo "xc $ports rot_cell"
  echo "cpin pr 0 $sampler_cin"
}
{
  echo "* rot: one cell at code 0 driven by a ramp as steep as ph0's rising edge"
  echo ".include \"$dir/common.inc\""
  echo "vsup vdd 0 {vdd}"
  echo "vin a0 0 pwl(0 0 100p 0 $(awk -v r="$ph_ramp_s" 'BEGIN { printf "%.4e", 100e-12 + r }') {vdd})"
  cell_lines a0
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "tran 0.1p 400p 0 0.5p"
  echo "let end_time = time[length(time)-1]"
  echo "echo \"end_time = \$&end_time\""
  echo "wrdata rot_cell_edge.txt v(a0) v(xc.ma_n) v(xc.ma) v(xc.da) v(xc.mix) v(pr)"
  echo "quit"
  echo ".endc"
  echo ".end"
} > rot_cell_edge.sp
spice rot_cell_edge.sp 0.4
edge_slope() {  # node, direction: slope in V/s
  "$meas" slope --wave rot_cell_edge.txt --col "v($1)" --level "$half" --span "$(evaluate "$vdd / 10")" \
    --edge "$2" --from 0 > "rot_slope.out" || fail "no $2 edge of $1"
  awk -v s="$(value slope_v_per_ps rot_slope.out)" 'BEGIN { printf "%.6e", s * 1e12 }'
}
# A stage at its switching point: name, node, direction of its edge, source node, selectors
noise_stage() {
  local name=$1 node=$2 edge=$3 source=$4 selectors=$5
  {
    echo "* rot: stage $name at its switching point"
    echo ".include \"$dir/common.inc\""
    echo "vsup vdd 0 {vdd}"
    echo "vsw $source 0 dc 0 ac 1"
    cell_lines "$([ "$source" = a0 ] && echo a0 || echo 0)"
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
    echo "setplot previous"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata rot_noise_$name.txt all"
    echo "let end_time = 1e-9"
    echo "echo \"end_time = \$&end_time\""
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "rot_noise_$name.sp"
  spice "rot_noise_$name.sp" 1
  awk -v v="$(value node_v "rot_noise_$name.log")" -v h="$half" 'BEGIN { exit !(v > h - 0.02 && v < h + 0.02) }' ||
    fail "stage $name sits at $(value node_v "rot_noise_$name.log") V, not at mid-rail"
  echo "$name rot_noise_$name.txt $(edge_slope "$node" "$edge") $selectors" >> rot_stages.txt
}
: > rot_stages.txt
noise_stage mux xc.ma_n fall a0 xc.xma0
noise_stage inv xc.ma rise xc.ma_n xc.npa_
noise_stage legs xc.mix fall xc.da xc.xleg
noise_stage out pr rise xc.mix xc.nout_
# The driver held at mid-rail, its input at its final level (a0 high, ma high)
{
  echo "* rot: driver A held at mid-rail with its input low"
  echo ".include \"$dir/common.inc\""
  echo "vsup vdd 0 {vdd}"
  echo "va0 a0 0 {vdd}"
  echo "vhold xc.da 0 dc $half ac 1"
  echo "hsense isense 0 vhold 1"
  cell_lines a0
  echo ".control"
  echo "op"
  echo "let held_current_ua = i(vhold) * 1e6"
  echo "print held_current_ua"
  echo "noise v(isense) vhold dec 10 1k 1e15 1"
  echo "setplot previous"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "wrdata rot_noise_driver.txt all"
  echo "let end_time = 1e-9"
  echo "echo \"end_time = \$&end_time\""
  echo "quit"
  echo ".endc"
  echo ".end"
} > rot_noise_driver.sp
spice rot_noise_driver.sp 1
held_ua=$(value held_current_ua rot_noise_driver.log)
awk -v i="$held_ua" 'BEGIN { exit !(i > 1 || i < -1) }' || fail "the held driver carries $held_ua uA, not a charging current"
echo "driver rot_noise_driver.txt $(edge_slope xc.da fall) xc.nda_ $(awk -v i="$held_ua" 'BEGIN { printf "%.6e", (i < 0 ? -i : i) * 1e-6 }') $half" >> rot_stages.txt
"$meas" edge-jitter --stages rot_stages.txt --rate-hz "$(evaluate "1 / $period_s")" --from-hz 1e4 --to-hz 125e6 \
  > rot_jitter.out || fail "nskmeas edge-jitter failed"
cat rot_jitter.out
echo "rot_minutes = $(minutes_since "$started")"
