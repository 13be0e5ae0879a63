# Noise of pump, bias, filter and detector in lock, written to tables/noise_loop.csv
# benches/pll.sh sources this in model mode after benches/characterise.sh, from the project's root; it reads
# char.env and tables/blocks.csv in $SIGNOFF_DIR and leaves the working folder as it found it.
set -euo pipefail

noise_root=$PWD
noise_dir=$SIGNOFF_DIR
noise_meas=$noise_root/build/meas/nskmeas
noise_started=$(date +%s)
# The detector's nodes roll off at tens to hundreds of GHz; the sweep must pass that to fold their noise
noise_detector_top=100t

noise_say() { printf '%s\n' "# noise_loop: $*" >&2; }
noise_fail() { printf '%s\n' "noise_loop: $*" >&2; exit 1; }
[ -x "$noise_meas" ] || noise_fail "$noise_meas is missing; run make meas first"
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
noise_trim=$(noise_value reset_trim char.env)
noise_refbuf_ps=$(noise_value refbuf_delay_ps char.env)
noise_reset_ps=$(noise_value pfd_reset_ps tables/blocks.csv)
noise_ref_hz=$(awk -v m="$(noise_value ref_mhz_nominal tables/blocks.csv)" 'BEGIN { print m * 1e6 }')
noise_half=$(awk -v v="$noise_vdd" 'BEGIN { print v / 2 }')
noise_t0=$(awk -v t="$noise_trim" -v v="$noise_vdd" 'BEGIN { print t % 2 * v }')
noise_t1=$(awk -v t="$noise_trim" -v v="$noise_vdd" 'BEGIN { print int(t / 2) * v }')
noise_say "lock at $noise_lock_v V, trim $noise_trim, reset pulse $noise_reset_ps ps"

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

# Run each stage at its switching point
# A DC search finds the input that puts the output at mid-rail; .noise runs there.
: > noise_stages.txt
while read -r noise_name noise_column noise_edge noise_circuit noise_node noise_selectors; do
  {
    echo "* noise_loop: detector stage $noise_name at its switching point"
    echo ".include \"$noise_dir/common.inc\""
    echo "vsup vdd 0 {vdd}"
    echo "vsw sw 0 dc 0 ac 1"
    "noise_stage_${noise_circuit%%:*}" "${noise_circuit#*:}"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "dc vsw 0 $noise_vdd 10m"
    echo "meas dc coarse_v find v(sw) when v($noise_node)=$noise_half"
    echo "let fine_from = coarse_v - 10m"
    echo "let fine_to = coarse_v + 10m"
    echo "dc vsw \$&fine_from \$&fine_to 100u"
    echo "meas dc switch_v find v(sw) when v($noise_node)=$noise_half"
    echo "set switch_value = \"\$&switch_v\""
    echo "alter vsw dc=\$switch_value"
    echo "op"
    echo "let node_v = v($noise_node)"
    echo "print node_v"
    echo "echo switch_v = \$switch_value"
    echo "noise v($noise_node) vsw dec 10 1k $noise_detector_top 1"
    echo "setplot previous"
    echo "wrdata noise_stage_$noise_name.txt all"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > "noise_stage_$noise_name.sp"
  noise_spice "noise_stage_$noise_name.sp"
  noise_node_v=$(noise_printed node_v "noise_stage_$noise_name.log")
  awk -v v="$noise_node_v" -v h="$noise_half" 'BEGIN { exit !(v > h - 0.02 && v < h + 0.02) }' ||
    noise_fail "stage $noise_name sits at $noise_node_v V, not at mid-rail"
  noise_slope=$("$noise_meas" slope --wave noise_edges.txt --col "$noise_column" --level "$noise_half" \
    --span "$(awk -v v="$noise_vdd" 'BEGIN { print v / 10 }')" --edge "$noise_edge" --from 0.55e-9 |
    awk '$1 == "slope_v_per_ps" { print $3 }')
  [ -n "$noise_slope" ] || noise_fail "no slope for $noise_column"
  echo "$noise_name noise_stage_$noise_name.txt $(awk -v s="$noise_slope" 'BEGIN { printf "%.6e", s * 1e12 }') $noise_selectors" >> noise_stages.txt
done <<< "$noise_stages"

# Write the table and print the figures
"$noise_meas" noise-loop --pump-on noise_pump_on.txt --pump-off noise_pump_off.txt \
  --filter noise_filter.txt --r1 "$noise_r1" --c-zero "$noise_c_zero" --reset-ps "$noise_reset_ps" \
  --ref-hz "$noise_ref_hz" --stages noise_stages.txt --out tables/noise_loop.csv \
  --title "loop noise sources in lock at $SIGNOFF_CORNER (written by benches/noise_loop.sh)" \
  > noise_loop.out 2> noise_loop.err || { cat noise_loop.err >&2; noise_fail "nskmeas noise-loop failed"; }
cat noise_loop.err >&2
cat noise_loop.out
echo "noise_loop_seconds = $(( $(date +%s) - noise_started ))"
cd "$noise_root"
