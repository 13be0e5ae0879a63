# Release bench over its two-minute share

Seen in the clean-clone CI run of 49a3c0f (2026-12-22): the release bench took 4.2 min a corner against
its planned 2, and 3.6 min at tt alone (`signoff sim signoff/namskewring.toml release --corner tt`,
2026-12-22, 217 s). Each of its eight decks ran 7.2 ns at a 1 ps maximum step (the default, the smaller of
the print step and a fiftieth of the run) in 25 to 29 s, and every step sits at that maximum.

Cause: 3.2 of the 7.2 ns are the supply ramp and the held state (the release register storing div_rst high
at 0.5 ns, the request rising at 3 ns), the same in all eight decks, since the phase steps differ only from
the ring drive at 3.3 ns on. A larger maximum step over the whole run moves the figure: at tt and k = 1 the
first error read 114.339, 114.393, 114.894 and 115.465 ps at 0.5, 1, 2.5 and 5 ps, and at 10 ps the
detector was never enabled (hand runs of the bench's deck, 2026-12-22). trtol 1 and 2 gave the same
figures and times as the default at 5 ps, because the step never leaves the maximum.

Fix: one held run to 3.2 ns at a 5 ps maximum step saves its node voltages (`wrnodev`), and each phase step
runs the 4 ns from there with uic at 1 ps, its sources shifted by 3.2 ns. At tt and k = 1 the first error
read 114.392737 ps against 114.392739 ps from the whole 7.2 ns run (hand runs). The bench then gave the
same first errors to the printed 0.01 ps at every k and corner (worst 114.39, 161.42 and 145.75 ps, mean
5.02, 52.05 and 36.38 ps at tt, ss and ff), with the up-less-dn pulse widths within 0.01 ps, and took 2.23,
2.70 and 2.67 min (`signoff sim` runs of 2026-12-22, four to six other simulator runs on the machine). A
ring drive from 3.8 ns instead of 3.3 ns gave the same first error to 0.001 ps, but no shorter run on the
loaded machine, so the drive keeps its 1.2 ns before the release.
