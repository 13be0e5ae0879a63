#!/usr/bin/env bash
# The noise bench again in a copy of a finished model run's folder, for the checks of its kicks and points
# usage: bash scripts/noise-check.sh RUN CORNER OUT, with RUN a `signoff sim ... model` run's --out folder;
# NOISE_NODE, NOISE_CHARGE_C and NOISE_POINTS set the check (see benches/noise_ring.sh)
set -euo pipefail
run=${1:?usage: noise-check.sh RUN CORNER OUT}
corner=${2:?usage: noise-check.sh RUN CORNER OUT}
out=${3:?usage: noise-check.sh RUN CORNER OUT}
source_dir=$run/spec/model/$corner
[ -s "$source_dir/char.env" ] && [ -s "$source_dir/cells.spice" ] ||
  { echo "noise-check: no finished model run at $source_dir" >&2; exit 1; }
[ ! -e "$out" ] || { echo "noise-check: $out exists; give a new folder" >&2; exit 1; }

# Copy the run's folder without its noise files
mkdir -p "$out"
cp -r "$source_dir/." "$out/"
rm -f "$out"/noise_* "$out/tables/noise_osc.csv"

# Set what the characterisation leaves for the noise bench
export SIGNOFF_DIR=$PWD/$out SIGNOFF_CORNER=$corner SIGNOFF_NETLIST=$PWD/$out/cells.spice
export SPICE_USERINIT_DIR=$PWD/$run/spice
char_root=$PWD
char_dir=$SIGNOFF_DIR
char_meas=$PWD/build/meas/nskmeas
char_max_step_ps=2.5
vdd=$(awk -F= '$1 == "vdd" { print $2 }' "$out/char.env")
phase_cin=$(awk -F= '$1 == "phase_cin" { print $2 }' "$out/char.env")
lock_band=$(awk -F= '$1 == "lock_band" { print $2 }' "$out/char.env")
lock_vctrl=$(awk -F= '$1 == "lock_vctrl" { print $2 }' "$out/char.env")
char_vdd=$vdd
char_half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# Take the characterisation's run helpers as they are
eval "$(sed -n '/^char_fail() /p; /^char_spice() {/,/^}/p; /^char_ended() {/,/^}/p' benches/characterise.sh)"
declare -F char_spice char_ended char_fail > /dev/null ||
  { echo "noise-check: helpers not found in benches/characterise.sh" >&2; exit 1; }
source benches/noise_ring.sh
