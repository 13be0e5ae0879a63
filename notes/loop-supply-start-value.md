# Loop deck started without the supply's start value

The whole transistor deck starts from the node voltages of a small deck in which bias, pump and filter
settle with vctrl at its start value (`wrnodev`, then `uic`). The first ten-cycle run at ss (loop runs on
scratch tables, 2026-12-22) started 146 ps late and grew to 225 ps over six cycles before it turned: the
pump's up current was near zero for the first two cycles and reached its value only after about 20 ns,
while the down current was there at once, so each reset overlap pulled vctrl down.

Cause: the start state carried the nodes of bias, pump and filter but not the supply node itself. Under
`uic` a capacitor's start voltage is taken from the start node voltages, so the pump's 1 pF hold capacitor
from the servo gate (gate_up) to vdd started charged to 0.35 V against a vdd of 0 V. At the first step the
supply source lifted vdd to its value and gate_up with it, to 1.0 V, which turned the up sources off; the
bias's own capacitors to vdd were kicked the same way and ibias fell from 0.34 V to 0.05 V. The twin
settling run copied every start value, vdd included, and locked normally.

Fix: the start state now carries the top-level nodes that the settling deck shares with the loop deck (vdd,
the bias enable, the trim lines and vctrl) with the block nodes. Every block that is not in the start
state starts with its nodes at 0 V against a supply that is at its value from the first step.
