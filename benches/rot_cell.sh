#!/usr/bin/env bash
# Rotator cell bench: one cell of the phase rotator (cell 0 of analog/rot.sp, with the rotator's line drivers
# and a kit flip-flop's clock pin on its output) on ideal phase edges, its word and selects from the logic's
# own sequence (build/tb/rot_seq) through a walk from code 159 up to 17 and back, each code held two ring
# cycles and read on the second. It is the rotator's step error with the ring, phbuf and the other nine cells
# left out: the cell's own part of rot_dnl, in a run of about a minute, so that a planted fault in the cell is
# caught without the whole rot bench (benches/rot.sh).
#
# The phases are trapezoids of 250 ps, 25 ps apart, with a full-swing ramp of 25 ps (phbuf's rising edge in the
# rot bench's walk run is 21 ps at tt from its mid-rail slope, 2026-12-24), the same at every corner. The lines
# change with a 25 ps ramp at 175 ps after ph0's mid-rail crossing (the selects 4 ps before), away from the
# cell's own edges, whose output crosses 55 to 85 ps after ph0 over these codes. The walk crosses both select
# changes (side B's at 0, side A's at 16) both ways and a whole rise of the word (0 to 16) both ways.
#
# Figures (nskmeas rotator on the one output, against ph0): dnl_ps, the worst step error of every moving update
# in the walk's direction, and the rest of the walk's figures; outputs_read must be 1.
set -euo pipefail

bench=rot_cell
source "$PWD/benches/bench_lib.sh"
source "$root/benches/rot_lines.sh"
seq_tool=$root/build/tb/rot_seq
[ -x "$seq_tool" ] || fail "$seq_tool is missing: the logic's sequence tool (make rot-seq)"

period_s=250e-12
ramp_s=25e-12
first_edge_s=50e-12
word_phase_s=175e-12
select_phase_s=171e-12
walk_step_ps=2
walk_start=159
walk_steps="h$(printf '%18s' '' | tr ' ' u)$(printf '%18s' '' | tr ' ' d)"

cat > common.inc <<EOF
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.option method=trap rshunt=1e10
EOF

"$seq_tool" --code "$walk_start" --steps "$walk_steps" > rot_seq.csv ||
  fail "rot_seq failed for --code $walk_start --steps $walk_steps"
[ "$(awk 'NR > 1' rot_seq.csv | wc -l)" -eq $((2 * ${#walk_steps})) ] || fail "rot_seq.csv holds other than two rows an update"
# the first update at ph0's mid-rail crossing in the second cycle, plus the word phase
t0=$(awk -v f="$first_edge_s" -v r="$ramp_s" -v p="$period_s" 'BEGIN { printf "%.6e", f + r / 2 + p }')
rot_lines rot_seq.csv "$t0" "$period_s" "$word_phase_s" "$select_phase_s" "$ramp_s" || fail "cannot read rot_seq.csv"
stop_s=$(cat rot_walk.stop)
{
  echo "* rot_cell: the run's settings, written by benches/rot_cell.sh"
  echo ".param period=$period_s ramp=$ramp_s first_edge=$first_edge_s"
  echo ".param walk_stop=$stop_s walk_step=${walk_step_ps}p"
  echo ".csparam walk_stop=walk_stop"
  echo ".csparam walk_step=walk_step"
} > rot_cell.inc
cp "$root/benches/rot_cell.sp" rot_cell.sp
spice rot_cell.sp "$(evaluate "$stop_s * 1e9")"

"$meas" rotator --wave rot_cell.txt --ring-cols 'v(ph0)' --out-cols 'v(pr)' --level "$half" \
  --updates rot_updates.csv --glitch-tol 2.6e-12 --least-pulse 0.4 --positions-out rot_cell_positions.csv \
  > rot_cell.figures || fail "nskmeas rotator failed on rot_cell.txt: the output not read at an update, or no walk"
[ "$(value outputs_read rot_cell.figures)" = 1 ] || fail "the walk read $(value outputs_read rot_cell.figures) outputs, not one"
cat rot_cell.figures
echo "rot_cell_minutes = $(minutes_since "$started")"
