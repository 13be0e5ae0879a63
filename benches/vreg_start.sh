# Settled start of the ring's regulator, sourced by the decks that start vreg and the ring from 0 V (uic)
#
# vreg_start_ic INSTANCE RAIL OUT writes OUT, .ic lines that start INSTANCE (a vreg whose output is the node
# RAIL) at its operating point, found by a DC run of vreg alone into a 2 kohm load. Started from 0 V, the
# regulator would take 10 to 25 ns to charge its decoupling, which the ring decks' spans can't wait for; the
# ring's own load differs from the resistor by up to a factor of two, which the loop takes up within a few
# nanoseconds. Needs SIGNOFF_HEADER and SIGNOFF_NETLIST, and runs in the current folder.
vreg_start_ic() {  # instance, rail node, output file
  local instance=$1 rail=$2 out=$3 nodes="ref_fast ref ring_start_n nbias tail load gate"
  cat > vreg_start.sp <<EOF
* vreg operating point into a resistor, for the ring decks' initial conditions
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option rshunt=1e10
xvreg 0 vring vdd 0 vreg
rload vring 0 2k
vsup vdd 0 {vdd}
.control
op
$(for node in $nodes; do echo "print v(xvreg.$node)"; done)
print v(vring)
quit
.endc
.end
EOF
  if ! ngspice -b vreg_start.sp > vreg_start.log 2>&1; then
    echo "vreg_start: ngspice failed on vreg_start.sp; see $PWD/vreg_start.log" >&2; return 1
  fi
  awk -v inst="$instance" -v rail="$rail" '
    $1 ~ /^v\(xvreg\./ && $2 == "=" { node = $1; sub(/^v\(xvreg\./, "", node); sub(/\)$/, "", node)
                                      printf ".ic v(%s.%s)=%s\n", inst, node, $3; count++ }
    $1 == "v(vring)" && $2 == "=" { printf ".ic v(%s)=%s\n", rail, $3; count++ }
    END { exit count != 8 }' vreg_start.log > "$out" ||
    { echo "vreg_start: no operating point in $PWD/vreg_start.log" >&2; return 1; }
}
