# pwin: the cut was never cleared

Seen in the first window bench run at tt (`signoff sim signoff/namskewring.toml window --corner tt`,
2026-12-23): from the first DN pulse that the cut acted on, no cycle had an UP or a DN pulse again. A hand
run of the same deck showed the cut flip-flop's RESETN dip to only 0.21 V for about 20 ps at each rising
ref_clk edge, and the cut stayed set.

Cause: the clearing pulse was three 1-fin inverter delays wide; the kit flip-flop's asynchronous reset
needs a longer low level than that.

Fix: the delayed copy of ref_clk passes two of the window's RC stages and an inverter, so RESETN is low for
about 40 ps at tt. The bench's cut check (cut_ok) has read 1 at tt, ss and ff since (`signoff sim` window
runs, 2026-12-23).
