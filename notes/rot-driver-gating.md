# Rotator: resting the driver of an empty side

To keep the side with no leg on quiet while its select changes, each driver was made a NAND with an enable
(side A on while w15 = 0, side B while w0 = 1), resting high while its side is empty. The first edge after a
side woke up was wrong: the steps at codes 0 -> 1 and 16 -> 17 read 2.34/1.03 and 2.93/0.88 ps (single-cell
scratch deck, ideal phases, tt, 2026-12-24), since the woken driver starts its ramp when the word changes,
not at its phase's edge, and its sixteen resistors carry that ramp to the legs' nodes.

Taken back: the drivers are plain inverters and always run. The quiet side was not what the select change
needed (note on the select change's kick).
