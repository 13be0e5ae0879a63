#!/usr/bin/env bash
# Regulator characterisation: vreg alone, then vreg carrying the running ring, run by hand (make vreg-char)
#
# The ring is not on vring in the loop yet, so no row reads this bench. Part 1 runs vreg into a resistor that
# draws the ring's current at its settled rail (the measuring stand-in for the ring's average load, a bench
# load and no part of the IP): vring's transfer from vdd by .ac, vring's own noise by .noise, both at
# 1, 5, 10, 30 and 100 MHz, and the largest transfer above 1 MHz. Part 2 runs vreg with the transistor
# ring, phbuf and sampler-pin loads from vreg's operating point (benches/vreg_start.sh), ring_start released
# at 1 ns, band 0 at the window's top and then band 15 at its bottom: the rail's dip at the release below
# its settled value, the time to settle within 2 mV, and the settled rail at both band ends.
set -euo pipefail

bench=vreg_char
root=$PWD
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
window_v=0.20
cdff=0.47e-15
release_ns=1
switch_ns=20
stop_ns=40

say() { printf '# %s: %s\n' "$bench" "$*" >&2; }
fail() { printf '%s: %s\n' "$bench" "$*" >&2; exit 1; }
source "$root/benches/vreg_start.sh"
cd "$dir"
started=$(date +%s)

# Run one deck and check it reached its end
spice() {  # deck
  local log=${1%.sp}.log
  ngspice -b "$1" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "ngspice failed on $1"; }
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error' "$log"; then
    fail "$1 stopped early; see $dir/$log"
  fi
}
value() {  # name, log
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" || fail "no $1 in $2"
}
top=$(awk -v v="$vdd" -v w="$window_v" 'BEGIN { printf "%.4f", v - w }')

# Measure the ring's current at band 0, window top, with vreg's operating point
vreg_start_ic xvreg vring vreg_start.ic || fail "no regulator operating point"
cat > ring.sp <<EOF
* $bench: vreg carrying the ring, band 0 at the window top then band 15 at the bottom
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option method=trap rshunt=1e10
xvreg ring_start vring vdd 0 vreg
.include "$dir/vreg_start.ic"
* the ring's own current through a 0 V source: the regulator's standing current is not the ring's load
vring_meas vring ring_rail 0
xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ring_rail 0 ring
xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
xdivclk_load divclk vdd 0 phbuf_divload
$(for k in 0 1 2 3 4 5 6 7 8 9; do echo "cload$k ph$k 0 {$cdff*cscale}"; done)
vsup vdd 0 pwl(0 0 0.1n {vdd})
vstart ring_start 0 pwl(0 0 0.1n {vdd} ${release_ns}n {vdd} $(awk -v t="$release_ns" 'BEGIN { print t + 0.02 }')n 0)
vctrl vctrl 0 pwl(0 $top ${switch_ns}n $top $(awk -v t="$switch_ns" 'BEGIN { print t + 0.02 }')n $window_v)
$(for bit in 0 1 2 3; do echo "vb$bit b$bit 0 pwl(0 0 ${switch_ns}n 0 $(awk -v t="$switch_ns" 'BEGIN { print t + 0.02 }')n {vdd})"; done)
.control
tran 1p ${stop_ns}n 0 2.5p uic
let end_time = time[length(time)-1]
echo "end_time = \$&end_time"
meas tran band0_vring_v avg v(vring) from=$((switch_ns - 5))n to=${switch_ns}n
meas tran band0_current_a avg i(vsup) from=$((switch_ns - 5))n to=${switch_ns}n
meas tran band0_ring_a avg i(vring_meas) from=$((switch_ns - 5))n to=${switch_ns}n
meas tran band15_vring_v avg v(vring) from=$((stop_ns - 5))n to=${stop_ns}n
meas tran release_min_v min v(vring) from=${release_ns}n to=$((switch_ns - 5))n
quit
.endc
.end
EOF
say "ring run of $stop_ns ns"
spice ring.sp
awk -v stop="$stop_ns" '$1 == "end_time" { ok = $3 >= stop * 1e-9 * 0.999 } END { exit !ok }' ring.log ||
  fail "ring.sp ended before $stop_ns ns"
band0=$(value band0_vring_v ring.log)
band15=$(value band15_vring_v ring.log)
current=$(awk -v i="$(value band0_current_a ring.log)" 'BEGIN { print -i }')
ring_current=$(value band0_ring_a ring.log)
dip=$(awk -v a="$band0" -v m="$(value release_min_v ring.log)" 'BEGIN { printf "%.2f", (a - m) * 1e3 }')
echo "vring_band0_v = $band0"
echo "vring_band15_v = $band15"
echo "band0_supply_ma = $(awk -v i="$current" 'BEGIN { printf "%.4f", i * 1e3 }')"
echo "band0_ring_ma = $(awk -v i="$ring_current" 'BEGIN { printf "%.4f", i * 1e3 }')"
echo "release_dip_mv = $dip"

# Transfer and noise into a resistor drawing the ring's own band-0 current at the settled rail
load=$(awk -v v="$band0" -v i="$ring_current" 'BEGIN { printf "%.1f", v / i }')
cat > small.sp <<EOF
* $bench: vdd to vring transfer and vring's noise, vreg into ${load} ohm
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option rshunt=1e10
xvreg 0 vring vdd 0 vreg
rload vring 0 $load
vsup vdd 0 dc {vdd} ac 1
.control
op
print v(vring)
ac dec 20 10k 10g
let h = mag(v(vring))
$(for f in 1 5 10 30 100; do echo "meas ac h_${f}mhz find h at=${f}meg"; done)
meas ac h_max_above_1mhz max h from=1meg to=10g
$(for f in 1 10 30 100; do echo "noise v(vring) vsup dec 1 ${f}meg ${f}meg 1"; echo "let noise_${f}mhz_nv = onoise_spectrum * 1e9"; echo "print noise_${f}mhz_nv"; done)
quit
.endc
.end
EOF
spice small.sp
for f in 1 5 10 30 100; do
  echo "h_${f}mhz_db = $(awk -v h="$(value "h_${f}mhz" small.log)" 'BEGIN { printf "%.2f", 20 * log(h) / log(10) }')"
done
echo "h_max_above_1mhz_db = $(awk -v h="$(value h_max_above_1mhz small.log)" 'BEGIN { printf "%.2f", 20 * log(h) / log(10) }')"
for f in 1 10 30 100; do echo "noise_${f}mhz_nv_rthz = $(value "noise_${f}mhz_nv" small.log)"; done
echo "bench_minutes = $(awk -v s="$(( $(date +%s) - started ))" 'BEGIN { printf "%.2f", s / 60 }')"
