#!/usr/bin/env bash
# Logic bench around the loop model
set -euo pipefail

build=build/logic
scratch=${SIGNOFF_DIR:-$build}

# Start the build afresh where its cache names another tree
# The sign-off tool runs a planted fault in a copy of the project, whose build folder still holds the
# original tree's CMake cache, which CMake refuses.
cache=$build/CMakeCache.txt
if [ -f "$cache" ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$PWD/tb" "$cache"; then
  echo "logic: $build was configured for another tree; building afresh" >&2
  rm -rf "$build"
fi
mkdir -p "$build" "$scratch"

# Check the oscillator tables of the three shapes
for shape in ss tt ff; do
  for table in osc pump blocks; do
    if [ ! -f "tests/cases/logic_$shape/$table.csv" ]; then
      echo "logic: no tests/cases/logic_$shape/$table.csv (make logic-tables)" >&2
      exit 1
    fi
  done
done

# Build the model with the RTL from this tree
echo "logic: building the bench, the model and the verilated RTL in $build" >&2
if ! cmake -S tb -B "$build" -DCMAKE_BUILD_TYPE=Release > "$scratch/cmake.log" 2>&1 ||
   ! cmake --build "$build" --target logic_bench -j 2 > "$scratch/build.log" 2>&1; then
  tail -n 40 "$scratch/cmake.log" "$scratch/build.log" >&2
  echo "logic: build failed" >&2
  exit 1
fi

# Run every case
echo "logic: running the cases" >&2
"$build/logic_bench" --cases tests/cases --package rtl/nsk_pkg.sv --scratch "$scratch" > "$scratch/figures.txt"
cases=$(sed -n 's/^cases = \([0-9]*\)$/\1/p' "$scratch/figures.txt")
failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$scratch/figures.txt")
if [ -z "$cases" ] || [ -z "$failures" ]; then
  echo "logic: the bench printed no figures" >&2
  exit 1
fi
echo "cases = $cases"
echo "failures = $failures"
listed=$(sed -n "s/^listed_misses = \([0-9]*\)$/\1/p" "$scratch/figures.txt")
[ -n "$listed" ] || { echo "logic: the bench printed no listed_misses" >&2; exit 1; }
echo "listed_misses = $listed"
