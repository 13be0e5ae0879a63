# Noise of pump, bias, filter, detector and divider in lock, written to tables/noise_loop.csv
# benches/pll.sh sources this in model mode after benches/characterise.sh and benches/noise_ring.sh, from the
# project's root; it reads char.env, the tables and the ring noise run's noise_isf.txt in $SIGNOFF_DIR and
# leaves the working folder as it found it.
set -euo pipefail

noise_root=$PWD
noise_dir=$SIGNOFF_DIR
noise_meas=$noise_root/build/meas/nskmeas
noise_model=$noise_root/build/model/nskmodel
noise_started=$(date +%s)
# The detector's nodes roll off at tens to hundreds of GHz; the sweep must pass that to fold their noise
noise_detector_top=100t
# A held node's noise current is flat to the top; its window falls as 1/f^2 from 47 to 106 GHz (ss to ff,
# model runs of 2026-12-22) and leaves under 0.01 % of the sum above 1e15 Hz
noise_held_top=1e15

noise_say() { printf '%s\n' "# noise_loop: $*" >&2; }
noise_fail() { printf '%s\n' "noise_loop: $*" >&2; exit 1; }
[ -x "$noise_meas" ] || noise_fail "$noise_meas is missing; run make meas first"
[ -x "$noise_model" ] || noise_fail "$noise_model is missing; run make model first"
cd "$noise_dir"

# Run one deck and check it
# A noise analysis that stops still exits 0, so the log is read for every failure.
noise_spice() {
  local deck=$1 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "noise_loop: ngspice failed on $deck; see $noise_dir/$log" >&2; tail -n 20 "$log" >&2; exit 1
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|no such (vector|plot)|not available or has zero length|has no ac value|meas.*failed' "$log"; then
    echo "noise_loop: $deck stopped early; see $noise_dir/$log" >&2
    grep -iE 'error|aborted|too small|no such|zero length|no ac value|failed' "$log" | head -n 5 >&2; exit 1
  fi
}

# Pick a value: name, file of name=value or name,value lines
noise_value() {
  awk -F '[=,]' -v name="$1" '$1 == name { print $2; found = 1 } END { exit !found }' "$2" ||
    noise_fail "no $1 in $2"
}

# Pick a printed value: name, log
noise_printed() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
    noise_fail "no $1 in $2"
}

# Read the lock point that characterise.sh wrote
[ -f char.env ] && [ -f tables/blocks.csv ] || noise_fail "char.env or tables/blocks.csv is missing; run characterise.sh first"
noise_vdd=$(noise_value vdd char.env)
noise_lock_v=$(noise_value lock_vctrl char.env)
noise_band=$(noise_value lock_band char.env)
noise_refbuf_ps=$(noise_value refbuf_delay_ps char.env)
noise_reset_ps=$(noise_value pfd_reset_ps tables/blocks.csv)
noise_ref_mhz=$(noise_value ref_mhz_nominal tables/blocks.csv)
noise_ref_hz=$(awk -v m="$noise_ref_mhz" 'BEGIN { print m * 1e6 }')
noise_half=$(awk -v v="$noise_vdd" 'BEGIN { print v / 2 }')

# Take the trim that the logic picks for the lock band at the reference (design review R26), and the pump's
# current there; the transistor loop runs keep the reset trim. The model scales the pump's noise from this
# current to each lock point's.
"$noise_model" loopgain --tables tables --ref-mhz "$noise_ref_mhz" --band "$noise_band" --trim auto \
  > noise_trim.out 2> noise_trim.err || { cat noise_trim.err >&2; noise_fail "nskmodel loopgain --trim auto failed"; }
noise_trim=$(noise_printed trim noise_trim.out)
noise_icp_ua=$(noise_printed icp_ua noise_trim.out)
case "$noise_trim" in [0-3]) ;; *) noise_fail "trim '$noise_trim' from nskmodel is not 0 to 3" ;; esac
noise_t0=$(awk -v t="$noise_trim" -v v="$noise_vdd" 'BEGIN { print t % 2 * v }')
noise_t1=$(awk -v t="$noise_trim" -v v="$noise_vdd" 'BEGIN { print int(t / 2) * v }')
noise_say "lock at $noise_lock_v V, band $noise_band, trim $noise_trim (the logic's, $noise_icp_ua uA), reset pulse $noise_reset_ps ps"
echo "noise_trim = $noise_trim"
echo "noise_icp_ua = $noise_icp_ua"

# Measure the pump's noise current
# vctrl is held at the lock voltage; up and dn both on (the reset pulse in lock), then both off
# (leakage). The bias block feeds the pump as in the IP.
cat > noise_pump.sp <<EOF
* noise_loop: pump and bias noise current into vctrl at the lock voltage, up and dn on, then off
.include "$noise_dir/common.inc"
xbias vdd ibias vmid vdd 0 bias
xcp up upb dn dnb vctrl ibias t0 t1 0 vmid vdd 0 cp
vsup vdd 0 dc {vdd} ac 1
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vt0 t0 0 $noise_t0
vt1 t1 0 $noise_t1
vc vctrl 0 $noise_lock_v
* the sense reads the current that the held vctrl takes as 1 V an A
hsense isense 0 vc 1
.control
set wr_singlescale
set wr_vecnames
op
let pump_on_net_ua = i(vc) * 1e6
print pump_on_net_ua
noise v(isense) vsup dec 10 1k 1g 1
setplot noise1
wrdata noise_pump_on.txt all
alter vup dc=0
alter vupb dc=$noise_vdd
alter vdn dc=0
alter vdnb dc=$noise_vdd
op
let pump_off_net_ua = i(vc) * 1e6
print pump_off_net_ua
noise v(isense) vsup dec 10 1k 1g 1
setplot noise3
wrdata noise_pump_off.txt all
quit
.endc
.end
EOF
noise_spice noise_pump.sp
noise_say "pump net current into vctrl: both on $(noise_printed pump_on_net_ua noise_pump.log) uA, both off $(noise_printed pump_off_net_ua noise_pump.log) uA"

# Measure the filter resistor's noise
# Its current into vctrl, held at the lock voltage, is referred to R1 by nskmeas.
cat > noise_filter.sp <<EOF
* noise_loop: filter resistor's noise current into vctrl held at the lock voltage
.include "$noise_dir/common.inc"
xlpf vctrl 0 lpf
vc vctrl 0 dc $noise_lock_v ac 1
hsense isense 0 vc 1
.control
set wr_singlescale
set wr_vecnames
op
let r1_ohm = @r.xlpf.r1[resistance]
let c_zero_f = @c.xlpf.c1[capacitance] + @c.xlpf.cw_zero[capacitance]
print r1_ohm c_zero_f
noise v(isense) vc dec 10 1k 1g 1
setplot noise1
wrdata noise_filter.txt all
quit
.endc
.end
EOF
noise_spice noise_filter.sp
noise_r1=$(noise_printed r1_ohm noise_filter.log)
noise_c_zero=$(noise_printed c_zero_f noise_filter.log)

# Measure the edges in lock
# The reference through its source resistance and fb rise together at the detector, which drives
# the pump, filter and bias; it acts once pfd_en has risen.
noise_fb_at=$(awk -v d="$noise_refbuf_ps" 'BEGIN { printf "%.4f", 600 + d }')
cat > noise_edges.sp <<EOF
* noise_loop: detector edges in lock, reference and fb rising together at the detector
.include "$noise_dir/common.inc"
.option chgtol=1e-17
rref ref_src ref_in {1k*rscale}
xrefbuf ref_in ref_clk vdd 0 refbuf
xpfd ref_clk fb pfd_en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias t0 t1 0 vmid vdd 0 cp
xlpf vctrl 0 lpf
xbias vdd ibias vmid vdd 0 bias
rfb fb_src fb {1k*rscale}
vsup vdd 0 pwl(0 0 0.1n {vdd})
ven pfd_en 0 pwl(0 0 0.3n 0 0.32n {vdd})
vref ref_src 0 pwl(0 0 0.6n 0 0.625n {vdd})
vfb fb_src 0 pwl(0 0 ${noise_fb_at}p 0 $(awk -v t="$noise_fb_at" 'BEGIN { print t + 25 }')p {vdd})
vt0 t0 0 pwl(0 0 0.1n $noise_t0)
vt1 t1 0 pwl(0 0 0.1n $noise_t1)
.control
set wr_singlescale
set wr_vecnames
tran 0.1p 0.85n 0 0.5p uic
wrdata noise_edges.txt v(ref_in) v(xrefbuf.mid) v(ref_clk) v(xpfd.ref_n) v(xpfd.ua) v(xpfd.up_n) v(xpfd.up_p) v(up) v(xpfd.fb_n) v(xpfd.da) v(xpfd.dn_n) v(xpfd.dn_p) v(dn)
quit
.endc
.end
EOF
noise_spice noise_edges.sp
awk 'NR > 1 { last = $1 } END { exit !(last >= 0.85e-9 * 0.999) }' noise_edges.txt || noise_fail "noise_edges.txt ends before 0.85 ns"

# List the detector's stages
# Each stage on the active edges' paths: name, node in the edge run, its direction, the stage's
# circuit (its switching input vsw, its output out), and the devices that drive out.
# refbuf is one block: both its stages run whole from the source resistance. Each of the
# detector's stages is its own gate subcircuit with the other inputs at their levels during the
# edge and the gates it drives in the detector, since the detector's latches have no DC point at
# mid-rail; the detector's input is the gate of its input inverter, so that inverter and the NAND
# it drives load refbuf.
noise_stage_refbuf_in() {  # reference buffer from its source resistance, loaded by the detector's input gates
  echo "rref sw in {1k*rscale}"
  echo "xrefbuf in clk vdd 0 refbuf"
  echo "xload_inv clk clk_n vdd 0 pfd_inv"
  echo "xload_set clk_n vdd set vdd 0 pfd_nand2"
  local wire; for wire in clk_n set; do echo "cw_$wire $wire 0 {cwire*cscale}"; done
}
noise_stage_inv() {  # inverter on a detector input, loaded by its set NAND
  echo "xdrv sw out vdd 0 pfd_inv"
  echo "xload_set out vdd set vdd 0 pfd_nand2"
  echo "cw_out out 0 {cwire*cscale}"
  echo "cw_set set 0 {cwire*cscale}"
}
noise_stage_set() {  # set NAND (ua or da), loaded by its latch NAND, output NAND3 and the reset NAND4
  echo "xdrv sw vdd out vdd 0 pfd_nand2"
  echo "xload_latch out 0 latch vdd 0 pfd_nand2"
  echo "xload_out out vdd vdd out_n vdd 0 pfd_nand3"
  if [ "$1" = up ]; then echo "xload_reset out 0 vdd vdd both_n vdd 0 pfd_nand4"
  else echo "xload_reset 0 out vdd vdd both_n vdd 0 pfd_nand4"; fi
  echo "cw_out out 0 {cwire*cscale}"
  local wire; for wire in latch out_n both_n; do echo "cw_$wire $wire 0 {cwire*cscale}"; done
}
noise_stage_output_nand() {  # NAND3 (up_n or dn_n), loaded by the set NAND, pass gate and match inverter
  echo "xdrv sw vdd vdd out vdd 0 pfd_nand3"
  echo "xload_set 0 out set vdd 0 pfd_nand2"
  echo "xload_pass out pass vdd 0 pfd_pass"
  echo "xload_pass_out pass pass_out vdd 0 pfd_inv_out"
  echo "xload_match out match vdd 0 pfd_inv"
  echo "xload_match_out match match_out vdd 0 pfd_inv_out"
  echo "cw_out out 0 {cwire*cscale}"
  local wire; for wire in set pass pass_out match match_out; do echo "cw_$wire $wire 0 {cwire*cscale}"; done
}
noise_stage_pass() {  # pass gate (up_p or dn_p), loaded by the output inverter
  echo "xdrv sw out vdd 0 pfd_pass"
  echo "xload_out out drive vdd 0 pfd_inv_out"
  echo "cw_out out 0 {cwire*cscale}"
  echo "cw_drive drive 0 {cwire*cscale}"
}
noise_stage_output() {  # output inverter (up or dn), loaded by the pump with its bias at the lock voltage
  echo "xdrv sw out vdd 0 pfd_inv_out"
  if [ "$1" = up ]; then echo "xload out vdd 0 vdd vctrl ibias t0 t1 0 vmid vdd 0 cp"
  else echo "xload 0 vdd out vdd vctrl ibias t0 t1 0 vmid vdd 0 cp"; fi
  echo "xbias vdd ibias vmid vdd 0 bias"
  echo "vc vctrl 0 $noise_lock_v"
  echo "vt0 t0 0 $noise_t0"
  echo "vt1 t1 0 $noise_t1"
  echo "cw_out out 0 {cwire*cscale}"
}
# name, edge-run column, direction, circuit, output node, driving devices
noise_stages="refbuf_mid v(xrefbuf.mid) fall refbuf_in xrefbuf.mid rref,xrefbuf.nin_
refbuf_out v(ref_clk) rise refbuf_in clk xrefbuf.nout_
ref_n v(xpfd.ref_n) fall inv out xdrv.
ua v(xpfd.ua) rise set:up out xdrv.
up_n v(xpfd.up_n) fall output_nand out xdrv.
up_p v(xpfd.up_p) fall pass out xdrv.
up v(up) rise output:up out xdrv.
fb_n v(xpfd.fb_n) fall inv out xdrv.
da v(xpfd.da) rise set:dn out xdrv.
dn_n v(xpfd.dn_n) fall output_nand out xdrv.
dn_p v(xpfd.dn_p) fall pass out xdrv.
dn v(dn) rise output:dn out xdrv."

# Run one stage at its switching point and list it
# A DC search finds the input that puts the output at mid-rail; .noise runs there. Arguments: the stage's
# line (name, edge-run column, direction, circuit, output node, driving devices), the edge run, the time
# after which its edge is taken, the sweep's top, the stage list, and a file to include besides common.inc.
noise_switching_stage() {
  local name=$1 column=$2 edge=$3 circuit=$4 node=$5 selectors=$6 wave=$7 from=$8 top=$9 list=${10}
  local extra=${11:-}
  {
    echo "* noise_loop: stage $name at its switching point"
    echo ".include \"$noise_dir/common.inc\""
    [ -z "$extra" ] || echo ".include \"$noise_dir/$extra\""
    echo "vsup vdd 0 {vdd}"
    echo "vsw sw 0 dc 0 ac 1"
    "noise_stage_${circuit%%:*}" "${circuit#*:}"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "dc vsw 0 $noise_vdd 10m"
    echo "meas dc coarse_v find v(sw) when v($node)=$noise_half"
    echo "let fine_from = coarse_v - 10m"
    echo "let fine_to = coarse_v + 10m"
    echo "dc vsw \$&fine_from \$&fine_to 100u"
    echo "meas dc switch_v find v(sw) when v($node)=$noise_half"
    echo "set switch_value = \"\$&switch_v\""
    echo "alter vsw dc=\$switch_value"
    echo "op"
    echo "let node_v = v($node)"
    echo "print node_v"
    echo "echo switch_v = \$switch_value"
    echo "noise v($node) vsw dec 10 1k $top 1"
    echo "setplot previous"
    echo "wrdata noise_stage_$name.txt all"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "noise_stage_$name.sp"
  noise_spice "noise_stage_$name.sp"
  local node_v slope
  node_v=$(noise_printed node_v "noise_stage_$name.log")
  awk -v v="$node_v" -v h="$noise_half" 'BEGIN { exit !(v > h - 0.02 && v < h + 0.02) }' ||
    noise_fail "stage $name sits at $node_v V, not at mid-rail"
  slope=$("$noise_meas" slope --wave "$wave" --col "$column" --level "$noise_half" \
    --span "$(awk -v v="$noise_vdd" 'BEGIN { print v / 10 }')" --edge "$edge" --from "$from" |
    awk '$1 == "slope_v_per_ps" { print $3 }')
  [ -n "$slope" ] || noise_fail "no slope for $column"
  echo "$name noise_stage_$name.txt $(awk -v s="$slope" 'BEGIN { printf "%.6e", s * 1e12 }') $selectors" >> "$list"
}

: > noise_stages.txt
while read -r noise_name noise_column noise_edge noise_circuit noise_node noise_selectors; do
  noise_switching_stage "$noise_name" "$noise_column" "$noise_edge" "$noise_circuit" "$noise_node" \
    "$noise_selectors" noise_edges.txt 0.55e-9 "$noise_detector_top" noise_stages.txt
done <<< "$noise_stages"

# Measure the divider's edges
# The fdiv rising edge that the detector uses starts at a rising edge of ring node n0 and runs through the
# divclk tap (two inverters in phbuf) and div16: its input inverter, the clock gate, the retiming stage's
# two delay inverters and its output node, and the output inverter into the detector's fb input. n0 is a
# ramp at 16 times the reference, as steep at mid-rail as n0's rising edges in the ring noise run; div_rst
# falls in a low half of divclk, and the eighth divclk rise after it makes fdiv's first rise.
[ -s noise_isf.txt ] && [ -n "${noise_fit_from_ns:-}" ] ||
  noise_fail "no ring run (noise_isf.txt) for n0's edge: source benches/noise_ring.sh first"
noise_ring_slope=$("$noise_meas" slope --wave noise_isf.txt --col "v(n0)" --level "$noise_half" \
  --span "$(awk -v v="$noise_vdd" 'BEGIN { print v / 10 }')" --edge rise --from "${noise_fit_from_ns}e-9" |
  awk '$1 == "slope_v_per_ps" { print $3 }')
[ -n "$noise_ring_slope" ] || noise_fail "no rising edge of n0 in noise_isf.txt"
noise_div_period_ps=$(awk -v f="$noise_ref_hz" 'BEGIN { printf "%.6f", 1e12 / (16 * f) }')
noise_div_ramp_ps=$(awk -v v="$noise_vdd" -v s="$noise_ring_slope" 'BEGIN { printf "%.4f", v / s }')
noise_div_release_ps=$(awk -v p="$noise_div_period_ps" 'BEGIN { printf "%.4f", 5.25 * p }')
noise_div_from=$(awk -v p="$noise_div_period_ps" 'BEGIN { printf "%.6e", 12.25 * p * 1e-12 }')
noise_div_stop=$(awk -v p="$noise_div_period_ps" 'BEGIN { printf "%.6e", 13.5 * p * 1e-12 }')
noise_say "divider edges: n0 ramp $noise_div_ramp_ps ps (the ring's $noise_ring_slope V/ps), period $noise_div_period_ps ps"
cat > noise_div_edges.sp <<EOF
* noise_loop: divclk tap and divider edges, n0 a ramp as steep as the ring's, fdiv into the detector's fb input
.include "$noise_dir/common.inc"
.option chgtol=1e-17
.param period=${noise_div_period_ps}p ramp=${noise_div_ramp_ps}p
vsup vdd 0 pwl(0 0 0.1n {vdd})
vn0 n0 0 pulse(0 {vdd} {period/2} {ramp} {ramp} {period/2-ramp} {period})
xtap n0 divclk vdd 0 phbuf_tap
xdiv divclk div_rst fdiv vdd 0 div16
xload_inv fdiv fb_n vdd 0 pfd_inv
xload_set fb_n vdd set vdd 0 pfd_nand2
cw_fb_n fb_n 0 {cwire*cscale}
cw_set set 0 {cwire*cscale}
vrst div_rst 0 pwl(0 {vdd} $(awk -v r="$noise_div_release_ps" 'BEGIN { printf "%.4fp {vdd} %.4fp 0", r - 10, r + 10 }'))
.control
set wr_singlescale
set wr_vecnames
tran 0.1p $noise_div_stop 0 0.5p uic
wrdata noise_div_edges.txt v(n0) v(xtap.mid) v(divclk) v(xdiv.divclkb) v(xdiv.clk1) v(xdiv.xretime.clkn) v(xdiv.xretime.clkd) v(xdiv.fdivb) v(fdiv) v(xdiv.xretime.b)
quit
.endc
.end
EOF
noise_spice noise_div_edges.sp
awk -v stop="$noise_div_stop" 'NR > 1 { last = $1 } END { exit !(last >= stop * 0.999) }' noise_div_edges.txt ||
  noise_fail "noise_div_edges.txt ends before $noise_div_stop s"

# Cut the divider's stages out of its netlist
# div16 is written device by device, so each stage on the path is its driving devices with their wire
# loads, taken from the netlist by name into a small subcircuit; the whole divider found no DC point with a
# node at mid-rail (its dynamic nodes float).
noise_div_part() {  # cell, part name, ports, device-name pattern
  echo ".subckt $2 $3"
  awk -v cell="$1" -v pattern="$4" '
    tolower($1) == ".subckt" && $2 == cell { on = 1; next }
    on && tolower($1) == ".ends" { on = 0 }
    on && $1 ~ pattern { print; found++ }
    END { exit !found }' "$SIGNOFF_NETLIST" || noise_fail "no devices $4 in $1 of $SIGNOFF_NETLIST"
  echo ".ends $2"
}
{
  echo "* noise_loop: div16's stages on the fdiv rising edge, cut from the netlist"
  noise_div_part div16 nsk_div_in "divclk divclkb vdd vss" '^(Nin_|Cw_divclkb$)'
  noise_div_part div16 nsk_div_gate "divclkb rstb clk1 vdd vss" '^(Ngate_|Cw_x1$|Cw_clk1$)'
  noise_div_part div16_retime nsk_div_delay1 "clk clkn vdd vss" '^(Ndelay1_|Cw_clkn$)'
  noise_div_part div16_retime nsk_div_delay2 "clkn clkd vdd vss" '^(Ndelay2_|Cw_clkd$)'
  noise_div_part div16_retime nsk_div_q "b clkd rstb q vdd vss" '^(Nq_|Nrst_q$|Cw_x3$)'
  noise_div_part div16 nsk_div_out "fdivb fdiv vdd vss" '^(Nout_|Cw_fdiv$)'
} > noise_div_parts.inc

# List the divider's stages
# Each stage drives what it drives in the IP, its reset inputs inactive (rstb high); the clock gate's load
# is the first toggle stage and the retiming stage, each held in its reset state.
noise_stage_tap() {  # divclk tap from n0, loaded by div16's input inverter and clock gate
  echo "xtap sw out vdd 0 phbuf_tap"
  echo "xin out divclkb vdd 0 nsk_div_in"
  echo "xgate divclkb vdd clk1 vdd 0 nsk_div_gate"
}
noise_stage_div_in() {  # div16's input inverter, loaded by the clock gate
  echo "xdrv sw out vdd 0 nsk_div_in"
  echo "xgate out vdd clk1 vdd 0 nsk_div_gate"
}
noise_stage_div_gate() {  # clock gate (clk1), loaded by the first toggle stage and the retiming stage
  echo "xdrv sw vdd out vdd 0 nsk_div_gate"
  echo "xload_stage out vdd 0 clk2 vdd 0 div16_stage_set"
  echo "xload_retime vdd out vdd 0 q vdd 0 div16_retime"
}
noise_stage_div_delay1() {  # retiming stage's first delay inverter, loaded by the second
  echo "xdrv sw out vdd 0 nsk_div_delay1"
  echo "xload out clkd vdd 0 nsk_div_delay2"
}
noise_stage_div_delay2() {  # second delay inverter, loaded by the output stage's clocked pull-down
  echo "xdrv sw out vdd 0 nsk_div_delay2"
  echo "xload vdd out vdd q vdd 0 nsk_div_q"
  echo "xload_out q fdiv vdd 0 nsk_div_out"
}
noise_stage_div_out() {  # output inverter (fdiv), loaded by the detector's fb input
  echo "xdrv sw out vdd 0 nsk_div_out"
  echo "xload_inv out fb_n vdd 0 pfd_inv"
  echo "xload_set fb_n vdd set vdd 0 pfd_nand2"
  echo "cw_fb_n fb_n 0 {cwire*cscale}"
  echo "cw_set set 0 {cwire*cscale}"
}
# name, edge-run column, direction, circuit, output node, driving devices
noise_divider_stages="tap_mid v(xtap.mid) fall tap xtap.mid xtap.nin_
tap_out v(divclk) rise tap out xtap.nout_
div_in v(xdiv.divclkb) fall div_in out xdrv.
div_clk1 v(xdiv.clk1) rise div_gate out xdrv.
div_clkn v(xdiv.xretime.clkn) fall div_delay1 out xdrv.
div_clkd v(xdiv.xretime.clkd) rise div_delay2 out xdrv.
div_out v(fdiv) rise div_out out xdrv."
{
  echo "# the divclk tap's and div16's stages on the fdiv rising edge (written by benches/noise_loop.sh)"
  echo "# name noise_file slope_v_per_s selectors [held_current_a half_swing_v]"
} > noise_divider_stages.txt
while read -r noise_name noise_column noise_edge noise_circuit noise_node noise_selectors; do
  noise_switching_stage "$noise_name" "$noise_column" "$noise_edge" "$noise_circuit" "$noise_node" \
    "$noise_selectors" noise_div_edges.txt "$noise_div_from" "$noise_detector_top" noise_divider_stages.txt \
    noise_div_parts.inc
done <<< "$noise_divider_stages"

# Hold the retiming stage's output at mid-rail
# fdivb falls through the clocked pull-down while b, precharged high, holds the pull-up off: nothing
# opposes it, so it has no switching point. It is held at mid-rail with clkd and b at their values when
# fdivb crossed mid-rail in the edge run; .noise gives the noise current into it, and the held source's
# current is the current that discharges it there.
noise_q_at=$("$noise_meas" edges --wave noise_div_edges.txt --col "v(xdiv.fdivb)" --level "$noise_half" --edge fall |
  awk -v from="$noise_div_from" '$1 > from { print; exit }')
[ -n "$noise_q_at" ] || noise_fail "fdivb does not fall after $noise_div_from s in noise_div_edges.txt"
"$noise_meas" snapshot --wave noise_div_edges.txt --at "$noise_q_at" > noise_div_snapshot.txt ||
  noise_fail "no snapshot of noise_div_edges.txt at $noise_q_at s"
noise_snapshot() {  # node
  awk -v key=".ic v($1)=" 'index($0, key) == 1 { print substr($0, length(key) + 1); found = 1 } END { exit !found }' \
    noise_div_snapshot.txt || noise_fail "no $1 in noise_div_snapshot.txt"
}
noise_q_clkd=$(noise_snapshot xdiv.xretime.clkd)
noise_q_b=$(noise_snapshot xdiv.xretime.b)
cat > noise_stage_div_q.sp <<EOF
* noise_loop: retiming stage's output held at mid-rail with clkd and b as fdivb crossed it
.include "$noise_dir/common.inc"
.include "$noise_dir/noise_div_parts.inc"
vsup vdd 0 {vdd}
xq b clkd vdd q vdd 0 nsk_div_q
xout q fdiv vdd 0 nsk_div_out
vb b 0 $noise_q_b
vclkd clkd 0 $noise_q_clkd
vhold q 0 dc $noise_half ac 1
* the sense reads the current that the held node takes as 1 V an A
hsense isense 0 vhold 1
.control
set wr_singlescale
set wr_vecnames
op
let held_current_ua = i(vhold) * 1e6
print held_current_ua
noise v(isense) vhold dec 10 1k $noise_held_top 1
setplot previous
wrdata noise_stage_div_q.txt all
quit
.endc
.end
EOF
noise_spice noise_stage_div_q.sp
noise_q_current_ua=$(noise_printed held_current_ua noise_stage_div_q.log)
# The source supplies the current that the pull-down draws: negative through it
awk -v i="$noise_q_current_ua" 'BEGIN { exit !(i < -1) }' ||
  noise_fail "the held fdivb draws $noise_q_current_ua uA, not a discharge over 1 uA"
noise_q_slope=$("$noise_meas" slope --wave noise_div_edges.txt --col "v(xdiv.fdivb)" --level "$noise_half" \
  --span "$(awk -v v="$noise_vdd" 'BEGIN { print v / 10 }')" --edge fall --from "$noise_div_from" |
  awk '$1 == "slope_v_per_ps" { print $3 }')
[ -n "$noise_q_slope" ] || noise_fail "no slope for fdivb"
echo "div_q noise_stage_div_q.txt $(awk -v s="$noise_q_slope" 'BEGIN { printf "%.6e", s * 1e12 }') xq." \
  "$(awk -v i="$noise_q_current_ua" 'BEGIN { printf "%.6e", -i * 1e-6 }') $noise_half" >> noise_divider_stages.txt
noise_say "fdivb held at $noise_half V with clkd $noise_q_clkd V and b $noise_q_b V draws $noise_q_current_ua uA"

# Write the table and print the figures
"$noise_meas" noise-loop --pump-on noise_pump_on.txt --pump-off noise_pump_off.txt \
  --filter noise_filter.txt --r1 "$noise_r1" --c-zero "$noise_c_zero" --reset-ps "$noise_reset_ps" \
  --ref-hz "$noise_ref_hz" --stages noise_stages.txt --divider-stages noise_divider_stages.txt \
  --trim "$noise_trim" --icp-ua "$noise_icp_ua" --out tables/noise_loop.csv \
  --title "loop noise sources in lock at $SIGNOFF_CORNER (written by benches/noise_loop.sh)" \
  > noise_loop.out 2> noise_loop.err || { cat noise_loop.err >&2; noise_fail "nskmeas noise-loop failed"; }
cat noise_loop.err >&2
cat noise_loop.out
echo "noise_loop_seconds = $(( $(date +%s) - noise_started ))"
cd "$noise_root"
