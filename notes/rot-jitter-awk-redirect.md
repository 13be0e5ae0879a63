# rot bench: jitter_ps printed with no value

Seen in the first tt run of the walk bench (`signoff sim signoff/namskewring.toml rot --corner tt`,
2026-12-24): the row `rot_jitter` was "not measured", jitter_ps had no value, though code0_jitter_ps (0.192 ps)
and code8_jitter_ps (0.187 ps) were printed, and the run's folder held a file named 0.191912102. Cause: the
worse of the two was taken by awk's `printf "%.6g", a > b ? a : b`, where an unparenthesised `>` in a print
statement is output redirection: awk wrote a into a file named by the rest. Fix: `printf "%.6g", (a > b ? a :
b)`; the next runs printed jitter_ps at every corner.
