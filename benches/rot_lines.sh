# The phase rotator's word and select lines through a walk of codes, sourced by benches/rot.sh and
# benches/rot_cell.sh
#
# rot_lines SEQ T0 T WORD_PHASE SELECT_PHASE RAMP reads the logic's sequence SEQ (build/tb/rot_seq's CSV: a
# rise and a fall row an update) and writes, in the working folder:
#   rot_lines.inc    one PWL source a line (w0..w15, sa0..sa4, sb0..sb4), every line starting at the state of the
#                    walk's first update and moving with a full-swing ramp of RAMP seconds
#   rot_updates.csv  update,word_s,code,next_s: each update's word change, its code and the next change of any
#                    line (the last update's: the stop)
#   rot_walk.stop    the run's stop, two ring cycles and a tenth after the last word change
# Times are in seconds. T0 is a rising edge of the reference phase, T the ring period, and the phases are the
# logic registers' output edges after that phase's rising edge. Each update holds its code two ring cycles from
# its word change at WORD_PHASE; an update whose selects change first waits for SELECT_PHASE after the update
# before has held two cycles, and its word changes a ring cycle after that (in the logic the selects change on
# fdiv's rising edge, 2 ns before the word; note rot-bench-select-cycle).
rot_lines() {  # seq_csv t0 period word_phase select_phase ramp
  local seq=$1
  [ "$(head -n 1 "$seq")" = "update,edge,code,w,sa,sb" ] || { echo "rot_lines: $seq has no header update,edge,code,w,sa,sb" >&2; return 1; }
  awk -F, -v t0="$2" -v T="$3" -v pw="$4" -v ps="$5" -v ramp="$6" \
    -v names="w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4" '
    function bit(field, k, width) { return substr(field, width - k, 1) }
    NR == 1 { next }
    $2 == "rise" { n++; number[n] = $1; sa[n] = $5; sb[n] = $6; code[n] = $3; next }
    $2 == "fall" && n > 0 && $1 == number[n] && w[n] == "" { w[n] = $4; next }
    { bad = 1 }
    END {
      if (bad || n == 0 || w[n] == "") { print "rot_lines: rows are not a rise and a fall an update" > "/dev/stderr"; exit 1 }
      word[1] = t0 + pw
      sel[1] = word[1]
      for (u = 2; u <= n; u++) {
        held = word[u - 1] + 2 * T
        if (sa[u] != sa[u - 1] || sb[u] != sb[u - 1]) {
          # the first select register phase at or after the two cycles of the update before
          k = int((held - t0 - ps) / T)
          while (t0 + k * T + ps < held - 1e-15) k++
          sel[u] = t0 + k * T + ps
          word[u] = t0 + (k + 1) * T + pw
        } else {
          sel[u] = held
          word[u] = held
        }
      }
      stop = word[n] + 2 * T + 0.1 * T
      split(names, line, " ")
      for (i = 1; i <= 26; i++) {
        name = line[i]
        for (u = 1; u <= n; u++) {
          if (name ~ /^w/) v[u] = bit(w[u], substr(name, 2) + 0, 16)
          else if (name ~ /^sa/) v[u] = bit(sa[u], substr(name, 3) + 0, 5)
          else v[u] = bit(sb[u], substr(name, 3) + 0, 5)
        }
        src = "v" name " " name " 0 pwl(0 {" v[1] "*vdd}"
        for (u = 2; u <= n; u++) if (v[u] != v[u - 1]) {
          t = (name ~ /^s/) ? sel[u] : word[u]
          src = src sprintf(" %.5e {%d*vdd} %.5e {%d*vdd}", t, v[u - 1], t + ramp, v[u])
        }
        print src ")"
      }
      print "update,word_s,code,next_s" > "rot_updates.csv"
      for (u = 1; u <= n; u++)
        printf "%d,%.6e,%d,%.6e\n", u, word[u], code[u], (u < n ? sel[u + 1] : stop) > "rot_updates.csv"
      printf "%.6e\n", stop > "rot_walk.stop"
    }' "$seq" > rot_lines.inc
}
