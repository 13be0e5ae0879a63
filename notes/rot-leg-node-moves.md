# Rotator: each leg's switch node moved between the drivers and bowed the steps

The first rotator (legs as a switch from driver A or B onto a node, then a 200 kohm resistor to the mixing
node; 4-fin drivers with 5 fF ramp capacitors) gave steps that rose from 0.5 ps to 2.5 ps across each 16-code
segment of the word, in both segments: 2.1 ps worst step error and 2.9 ps worst deviation over codes 0..32
(rot bench as a scratch bench at tt, 2026-12-24, four outputs clear of the word changes).

Cause: the node between a leg's switch and its resistor (its wire, 0.15 fF, and two switches' junctions) is
charged by the driver the leg is on. Driver A carries 16 - k of them and driver B k, so each side's ramp
slows as legs join it: A's edge moves by c (1 - a), B's by c a (a = k/16), and the output by
a 25 ps + c (1 - 2a + 2a^2), whose step grows linearly across the segment. The steps gave c = 7.6 ps.

Fix: the resistors sit on the drivers' side and the switches on the mixing node's side. Each driver always
carries its sixteen resistors, and a leg's node on the driver's side hangs on its driver through the
resistor whether the leg is on or off. The same scratch bench then gave steps of 1.1 to 1.9 ps (0.45 to
0.54 ps step error, 1.1 to 1.2 ps deviation), with a smaller bow of the other sign from the drivers'
ramps, which are not straight lines.
