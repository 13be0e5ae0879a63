# Loop noise: the whole divider found no operating point at its switching points

Seen in the first version of the divider's noise decks (hand runs at tt in a copy of the model bench's
folder, 2026-12-22): each stage on the fdiv rising edge ran with the whole div16 and the divclk tap, the
divider held in reset with rstb forced high by a source on its internal node, and a source on the stage's
input node. Six of the seven DC searches stopped at their first point with "Transient op failed, timestep
too small" after gmin and source stepping, and took 4.3 min between them.

Cause, as read from the netlist (no run isolated it): with rstb forced high while div_rst stayed high, the toggle stage reset with its clock low
(div16_stage_low) lost the PMOS that hold its nodes, and the ripple stages' dynamic nodes floated between
the rails; the one search that ran (the clock gate's) put none of them across mid-rail.

Fix: each stage is its own small subcircuit, its driving devices and their wire loads cut from the divider's
netlist by name, loaded by the next stage as in the IP; the clock gate's load is the first toggle stage and
the retiming stage, each held in its own reset. All seven searches then found their output within 0.1 mV of
mid-rail, in under a second each. The retiming stage's output has no switching point at all (nothing opposes
its fall), so it is held at mid-rail and read as a noise current instead (Measurements, *Loop noise
sources*).
