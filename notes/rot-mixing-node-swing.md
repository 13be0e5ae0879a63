# Rotator: with 200 kohm legs the mixing node swung a third of the supply

With 200 kohm legs, 8-fin drivers and 24 fF ramp capacitors, the mixing node of a cell swung only from 0.15 V
to 0.51 V (a scratch run of the rot bench at tt, 2026-12-24, the node probed in cell 0). Sixteen resistors in
parallel are 12.5 kohm, and the node carries the wire of the sixteen legs that are on, 32 switch junctions and
the output inverter's gate, about 5 fF: a 60 to 70 ps time constant against a 125 ps half period. The output
inverter then crossed near the top of a slow swing, where a few millivolts of coupling, mismatch or noise
move the edge by picoseconds.

Fix: 100 kohm legs (6.3 kohm in parallel). The swing became 0.07 to 0.59 V, and 0.07 to 0.65 V with the
pre-inverters (single-cell scratch deck, ideal phases at 4.0 GHz through 1 kohm with 2 fF, tt, 2026-12-24),
with the step error and deviation about as before (0.36 ps and 0.78 ps there). The drivers stay light
against the legs: sixteen legs are 6.3 kohm, the driver about 2 kohm.
