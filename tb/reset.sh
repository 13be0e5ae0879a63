#!/usr/bin/env bash
# Reset test of the logic in Icarus
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

# Flatten the trim table, since Icarus has no unpacked array parameter; the values are kept in order
perl -0pe '
  s{localparam logic \[1:0\] TRIM_TABLE \[3\]\[16\] = (.*?);}{
    my @v = ($1 =~ m/2\x27([bdh][0-9a-fA-F]+)/g);
    die "reset.sh: trim table has " . scalar(@v) . " entries, not 48\n" unless @v == 48;
    "localparam logic [95:0] TRIM_TABLE_FLAT = {" . join(", ", map { "2\x27$_" } reverse @v) . "};"
  }se or die "reset.sh: no trim table in rtl/nsk_pkg.sv\n";
  s{TRIM_TABLE\[row\]\[band\]}{TRIM_TABLE_FLAT[2*(16*row+band) +: 2]} or die "reset.sh: no table lookup\n";
' "$root/rtl/nsk_pkg.sv" > "$work/nsk_pkg.sv"

# Compile
sources=$(ls "$root"/rtl/nsk_*.sv | grep -v '/nsk_pkg.sv$')
echo "reset: compiling $(echo $sources | wc -w) modules" >&2
iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb "$work/nsk_pkg.sv" $sources "$root/tb/reset_tb.sv" \
  2> "$work/iverilog.log" || { cat "$work/iverilog.log" >&2; echo "reset: compile failed" >&2; exit 1; }

# Run
echo "reset: running" >&2
vvp -n "$work/reset_tb.vvp" > "$work/reset.log"
grep '^unknown output bit' "$work/reset.log" >&2 || true
figure=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$work/reset.log")
checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$work/reset.log")
if [ -z "$figure" ] || [ -z "$checks" ] || [ "$checks" -lt 200 ]; then
  echo "reset: the test did not finish" >&2
  exit 1
fi
echo "unknown_outputs = $figure"
