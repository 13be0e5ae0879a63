# Stage-length copy of the netlist, sourced by the benches that size the ring for its regulated rail by hand
# (ring_push under make ring-push, osc under make osc-rail)
#
# ring_stage_netlist LENGTH OUT writes OUT, a copy of $SIGNOFF_NETLIST in which every stage device of the ring
# (Nstagen*, Nstagep*) has LENGTH (such as 30n) and the footers, latches, bank and start switches stay as built,
# and checks that the copy holds the 20 stage devices at that length. Returns 1, with a message, otherwise.
ring_stage_netlist() {  # length, output file
  local length=$1 out=$2
  [[ "$length" =~ ^[0-9]+n$ ]] || { echo "RING_STAGE_L '$length' is not a length in nm such as 30n" >&2; return 1; }
  sed -E "/^Nstage[np][0-9] /s/ l=[0-9]+n / l=$length /" "${SIGNOFF_NETLIST:?}" > "$out"
  [ "$(grep -cE "^Nstage[np][0-9] .* l=$length " "$out")" -eq 20 ] ||
    { echo "the netlist copy $out does not hold 20 stage devices at $length" >&2; return 1; }
}
