# Faults: no bench shorter than the model bench catches the pump fault

The issue that brought the rotator's spacing into CI asked that each planted fault be aimed at the shortest
bench that catches it, the pump fault first: its reruns of the model bench at tt, ss and ff took 10.6
core-minutes in the clean-clone CI run of e384672. The benches shorter than the model bench that carry the
pump are hold (0.1 min a corner), preset (2.0), offset (1.7) and spur (2.0).

Run: the fault (tests/faults/circuit_pump_diode_fins.patch, the mirror diode at 16 fins for 32, so every sink
and source carries about twice its current) applied to a clone of 8808c1c, `make meas sw-test model` there,
then `signoff sim signoff/namskewring.toml BENCH --corner tt` for each of the four, side by side
(2026-12-24). Every row of the four was met:

| bench | figure with the fault | limit |
|---|---|---|
| hold | droop_mv 0.0199, drift_pct 0.0022 | 8.9 mV, 1 % |
| preset | preset_error_mv 0.102 | 5 mV |
| offset | offset_error_ps 5.58 | 20 ps |
| spur | ref_spur_dbc -84.4 | -32 dBc |

Cause: a doubled pump current changes the loop's gain, which the rows of loop gain read (the model bench's
crossover and margin rows, and the osc bench's at the temperature ends, at about 8 min a corner). The four
shorter benches judge a held droop with the pump off, a settled preset voltage, a static offset and a ripple,
and with the fault each stayed far inside its limit at tt; their figures without the fault were not run
beside these.

Fix: none to make; the pump fault stays on the model bench, the shortest bench that catches it.
