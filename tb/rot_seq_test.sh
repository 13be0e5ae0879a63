#!/usr/bin/env bash
# Test of rot_seq: the tool checks every edge against the definition itself; here, that it runs whole turns
# each way and walks either way round, that its rows end where the steps lead, and that bad arguments fail.
set -euo pipefail

tool=${1:?usage: rot_seq_test.sh ROT_SEQ}
[ -x "$tool" ] || { echo "rot_seq_test: no $tool" >&2; exit 1; }
fail() { echo "rot_seq_test: $*" >&2; exit 1; }

# Repeat a step character n times
steps() { printf "%$2s" "" | tr ' ' "$1"; }

# start, steps, rows expected, last code expected
run() {
  local out rows last
  out=$("$tool" --code "$1" --steps "$2") || fail "--code $1 failed"
  [ "$(head -n 1 <<< "$out")" = "update,edge,code,w,sa,sb" ] || fail "--code $1: bad header"
  rows=$(($(wc -l <<< "$out") - 1))
  [ "$rows" -eq "$3" ] || fail "--code $1: $rows rows, $3 expected"
  [ "$rows" -gt 0 ] || return 0
  last=$(tail -n 1 <<< "$out" | cut -d, -f3)
  [ "$last" = "$4" ] || fail "--code $1: ends at code $last, $4 expected"
}

run 0 "$(steps u 170)" 340 10          # a whole turn up and past 159
run 5 "$(steps d 170)" 340 155         # a whole turn down and below 0
run 100 "$(steps h 3)" 6 100           # reached the other way round (down from 0)
run 80 "h" 2 80                        # half a turn: up
run 159 "udhud" 10 159                  # the wrap either way, with a hold
run 31 "" 0 -                          # no steps: the header alone

# Bad arguments exit non-zero
for args in "--code 160 --steps u" "--code -1 --steps u" "--code 5" "--steps u" "--code 5 --steps x" \
            "--code 5 --steps u --extra" "--code 1a --steps u"; do
  # shellcheck disable=SC2086
  if "$tool" $args > /dev/null 2>&1; then fail "'$args' did not fail"; fi
done
echo "rot_seq_test: passed" >&2
