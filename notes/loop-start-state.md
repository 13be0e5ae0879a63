# Loop bench: how the whole deck starts

Three failures met while bringing up the loop bench (sign-off tool runs of the first loop bench, benches/loop.sh, at tt, 2026-12-21; benches/loop_runs.sh has since replaced it and keeps these fixes):

- The bias characterisation deck stopped with "timestep too small" at node xbias.enable_n whenever bias_en
  rose at t = 0, and also with a 200 ps supply ramp. A 20 ps bias_en edge placed at 1 ns ran, and so did the
  same deck under gear integration. Cause: a source edge on the very first step together with the bias's
  start-up loop. Fix: every level that switches at start-up rises at 1 ns, and each deck carries
  `.option rshunt=1e10` (a 10 Gohm shunt a node, under 0.1 nA), which also cures operating points of nodes
  that sit behind off FinFETs.
- The whole deck's operating point failed at tt (trouble at xpll.xrefbuf.mid) after it had converged in an
  earlier run with other start voltages. The deck holds latches, a ring and the detector's feedback, and Newton
  has no reliable path to one state. Fix: bias, pump and filter are settled in a small deck of their own with
  the filter at the start voltage; its node voltages (`wrnodev`) start the whole deck with `uic`, every other
  node at 0 V. The ring starts by itself within a nanosecond, the divider is held in reset until 1 ns and the
  detector until 1 ns before the first reference edge.
- With `uic` fdiv shows a rising crossing in its first picoseconds while the divider output settles, which
  the bench first took for the divider's first edge. The bench now takes the first fdiv edge after the
  divider's release, and the first ref_clk edge after the reference's first edge.

A fourth was the bench's own: an `.ic` on `xpll.vctrl` was ignored (ngspice warned), because vctrl is a port of
the loop and its node is the top-level `vctrl`.
