# Span writer of the ring decks, sourced by the benches that run the ring through a schedule of spans
#
# ring_spans NAME SCHEDULE FIRST_NS VDD reads SCHEDULE, lines of 'band vctrl_v length_ns', and writes
#   NAME.stop   the run's end in s: the first span starts at FIRST_NS and the spans follow each other
#   NAME.spans  each span's start and end in s, a line a span
#   NAME.pwl    the sources vctrl and vb0..vb3 (the band code's bits on b0..b3): each steps to the next
#               span's value in 10 ps at the span's start; the band bits rise with the supply's 0.1 ns ramp
ring_spans() {  # name, schedule, first span's start in ns, supply in V
  awk -v first="$3" -v ramp=0.01 -v vdd="$4" -v name="$1" '
    { band[NR] = $1; vc[NR] = $2; len[NR] = $3 }
    END {
      t = first
      for (k = 1; k <= NR; k++) { start[k] = t; t += len[k] }
      printf "%.6e\n", t * 1e-9 > (name ".stop")
      for (k = 1; k <= NR; k++) printf "%.6e %.6e\n", start[k] * 1e-9, (start[k] + len[k]) * 1e-9 > (name ".spans")
      line = "vctrl vctrl 0 pwl(0 " vc[1]
      for (k = 2; k <= NR; k++) line = line sprintf(" %.4fn %s %.4fn %s", start[k], vc[k - 1], start[k] + ramp, vc[k])
      print line ")" > (name ".pwl")
      for (bit = 0; bit < 4; bit++) {
        level = int(band[1] / 2 ^ bit) % 2
        line = "vb" bit " b" bit " 0 pwl(0 0 0.1n " level * vdd
        for (k = 2; k <= NR; k++) {
          before = int(band[k - 1] / 2 ^ bit) % 2; after = int(band[k] / 2 ^ bit) % 2
          if (before != after) line = line sprintf(" %.4fn %s %.4fn %s", start[k], before * vdd, start[k] + ramp, after * vdd)
        }
        print line ")" > (name ".pwl")
      }
    }' "$2"
}

# The control block of a ring deck that runs from 0 V (the latched ring has no reliable operating point) to
# STOP at a maximum step of STEP_PS, prints its end time and writes n0 to NAME.txt
ring_control() {  # stop, step in ps, name
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "tran 0.5p $1 0 ${2}p uic"
  echo "let end_time = time[length(time)-1]"
  echo "echo \"end_time = \$&end_time\""
  echo "wrdata $3.txt v(n0)"
  echo "quit"
  echo ".endc"
  echo ".end"
}
