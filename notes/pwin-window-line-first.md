# pwin: the first window line was short and swallowed the lock's pulse

Seen in the first window bench run (`signoff sim signoff/namskewring.toml window --corner tt`, 2026-12-23)
and a hand run of its lead deck with the window's inner nodes written out. The first line was seven
non-inverting stages, each two slvt inverters around the detector's reset delay RC. anyd rose 165 ps after
any at tt, under the 170 ps that the widest pulse in lock (reset pulse + 20 + 100 ps) needs. And the pulses
of 50 and 74 ps, the reset pulse and a little more, never reached anyd: the window flip-flop kept the
level it started with, so a pulse in lock would leave wide as the last wide pulse set it.

Cause: every stage slowed the same edge (the RC's fall, into the more charged slvt gate), so a pulse lost
width at each stage in the same sense.

Fix, first half: eleven inverting stages (inverter into the RC) and an output inverter, so the slowed edge
alternates; the line then gave about 200 ps at tt.
