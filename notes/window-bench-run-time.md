# Window bench over its minute

The first window bench (`signoff sim signoff/namskewring.toml window --corner tt`, 2026-12-23) ran 26 ns
of lead cycles at a 2 ps maximum step and had not finished after the minute. A deck of refbuf, pfd and
pwin runs at about 7 ms a time point, and each reference cycle costs 2 to 3 s, mostly at the window's
eleven RC stages.

Fix: 1 ns cycles (1.25 ns for the cut's deck), a coarse sweep of five offsets 40 ps apart in the lag
direction alone, and three fine cycles 10 ps apart in each direction (the lead one with the pair's two
coarse offsets as well, and a lead coarse sweep only when its threshold lies outside that pair). The bench
then took 0.83, 0.67 and 1.00 min at tt, ss and ff, three runs at once (`signoff sim` window runs,
2026-12-23); `minutes` is 1.25.
