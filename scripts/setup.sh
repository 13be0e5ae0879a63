#!/usr/bin/env bash
# Machine set-up
set -euo pipefail

# Install the build tools that are missing
missing=()
for pair in cmake:cmake g++:g++ gawk:gawk make:make patch:patch verilator:verilator iverilog:iverilog; do
  command -v "${pair%%:*}" > /dev/null || missing+=("${pair#*:}")
done
if [ "${#missing[@]}" -gt 0 ] || [ "${CI:-}" = true ]; then
  echo "setup: installing cmake g++ gawk make patch ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends cmake g++ gawk make patch "${missing[@]}" > /dev/null
fi

# Check the machine's own tools and kit
for tool in ngspice signoff verilator iverilog yosys sby yices-smt2; do
  command -v "$tool" > /dev/null || { echo "setup: $tool is not installed on this machine" >&2; exit 1; }
done
[ -f "${PDK_ROOT:?setup: PDK_ROOT is not set}/asap7/models/osdi/bsimcmg.osdi" ] ||
  { echo "setup: the ASAP7 models are missing under \$PDK_ROOT" >&2; exit 1; }
echo "setup: tools present ($(verilator --version | head -n 1), $(iverilog -V 2>&1 | head -n 1))"
