# Noise bench: a printed capacitance split by a solver note

The noise bench's first run with its capacitance printed in the log (`print cap_point13`, read back with
`char_value`), model bench's noise part run outside CI in the tt model run's folder, 2026-12-22, failed in
`nskmeas osc-noise` with `not a number: '9.72951Note:'`.

Cause: ngspice writes its value on stdout and its solver notes ("Starting dynamic gmin stepping", which the
held ring's operating point needs at most bias points) on stderr, and the bench's log takes both. The
value's line was cut by the next point's note in the merged log.

Fix: each point's capacitance is written by `wrdata` into a file of its own (`noise_capN.txt`), read from
its second line, and a missing or empty file fails the bench.
