# Helpers of a bench script, sourced from the project's root after the script sets `bench` (its name in
# messages). It reads the sign-off tool's SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER, sets root, dir, vdd,
# corner, half (mid-rail), meas (the measurement tool) and started, moves to $SIGNOFF_DIR, and defines say, fail,
# spice (run a deck and check that it reached its end), value, evaluate and minutes_since.
root=$PWD
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
meas=$root/build/meas/nskmeas

say() { printf '# %s: %s\n' "$bench" "$*" >&2; }
fail() { printf '%s: %s\n' "$bench" "$*" >&2; exit 1; }
[ -x "$meas" ] || fail "$meas is missing; run make meas first"
cd "$dir"
started=$(date +%s)

# Run one deck; check that it ran to its end
spice() {  # deck, end time in ns
  local deck=$1 stop=$2 log=${1%.sp}.log
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    tail -n 20 "$log" >&2; fail "ngspice failed on $deck; see $dir/$log"
  fi
  if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|interrupted due to error|no such vector|unknown parameter|no such device' "$log"; then
    grep -iE 'error|aborted|too small|no such' "$log" | head -n 5 >&2; fail "$deck stopped early; see $dir/$log"
  fi
  awk -v stop="$stop" '$1 == "end_time" && $2 == "=" { found = 1; ok = $3 >= stop * 0.999e-9 }
    END { exit !(found && ok) }' "$log" || fail "$deck did not reach $stop ns; see $dir/$log"
}
value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2" ||
  fail "no $1 in $2"; }
evaluate() { awk "BEGIN { printf \"%.6f\", $1 }"; }
minutes_since() { awk -v s="$(( $(date +%s) - $1 ))" 'BEGIN { printf "%.2f", s / 60 }'; }

half=$(evaluate "$vdd / 2")
