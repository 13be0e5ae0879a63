# release: start error after the falling-edge release

The sequencer re-arms the divider by holding div_rst high, then releasing div_rst and raising pfd_en
together on a falling ref_clk edge (the design review, R15). The first fdiv rise then comes eight divclk
edges later, half a reference period on, and meets the next rising reference edge with the detector live.
Released on a rising edge instead, it lands half a reference period (2 ns) from any reference edge and the
detector pumps down for 2 ns. The ring's phase at the release still moves the first fdiv edge over
one oscillator period (R20), so the error is judged over eight ring phases.

## Bench

benches/release.sh runs the transistor refbuf, pfd, phbuf and div16 eight times, one ngspice run at a time.
The reference pad falls at 0.5 ns and 4.5 ns and rises at 2.5 ns and 6.5 ns (20 ps 10-90 % edges,
1 kohm). The logic's release register is the kit's falling-edge flip-flop DFFLQNx1_ASAP7_75t_R on ref_clk:
its QN drives div_rst and, through a kit INVx1, pfd_en. Its D input rises at 3 ns, after the rising edge at
2.5 ns, as the sequencer's state does; the falling edge at 0.5 ns stores the held state and the one at 4.5 ns
releases both controls. Ring node n0 is driven at 4.0 GHz (20 ps edges, 1 kohm) from 3.3 ns + k T/8,
k = 0 to 7, and the other nine nodes are held low so the dummy taps idle. phbuf's divider tap drives div16.
The error of a run is the first fdiv rise after pfd_en rises less the ref_clk rise it meets, both at the
detector's inputs at vdd/2, positive when fdiv is late. The width of the first up pulse less that of the
first dn pulse is printed beside it and agrees within 1 ps.

A first version of the bench stood in for the register with an XSPICE flip-flop whose delay was taken from a
hand run of the same kit cell; the kit cell itself now sits in the deck, so the delay is the corner's own.

## Results

`signoff sim signoff/namskewring.toml release --corner X`, 2026-12-22, retimed div16, kit release register.
First error in ps:

| k | tt | ss | ff |
|---|---|---|---|
| 0 | +83.1 | +98.9 | +73.0 |
| 1 | +114.4 | +130.2 | -145.8 |
| 2 | -104.4 | +161.4 | -114.5 |
| 3 | -73.1 | -57.3 | -83.2 |
| 4 | -41.9 | -26.1 | -52.0 |
| 5 | -10.6 | +5.2 | -20.8 |
| 6 | +20.6 | +36.4 | +10.5 |
| 7 | +51.9 | +67.7 | +41.7 |
| first_error_worst_ps | 114.4 | 161.4 | 145.8 |
| first_error_mean_ps | 5.0 (+) | 52.0 (+) | 36.4 (-) |
| wall time | 216 s | about 220 s | about 220 s |

Both rows are met at every corner: worst at most 400 ps and the mean within 125 ps.

## What they show

No run comes near the 2 ns of a rising-edge release, so the half-period error is gone. The eight errors
step by T/8 (31.25 ps) and wrap once by a whole period where the counted divclk edge passes the release.
They cover one oscillator period, and their centre is the register's delay plus the divider's reset and
output delays less half a period. That centre is +5 ps at tt, +52 ps at ss and -36 ps at ff. The worst
first error, 161 ps at ss, is a third of the 500 ps start error that the loop run covers. A first pulse
under 100 ps holds for six of the eight phases at tt and ff and for five at ss.

With the earlier ripple divider the centre was +133 ps at ss, over the row (notes/div16-retimed-output.md).

A hand sweep at ff (2026-12-22) moved the ring's phase in finer steps across the wrap. The error jumps from
+95.9 ps at k = 0.800 to -151.0 ps at k = 0.801, and every point on either side lies on its line, so no
release instant gave a partial count or a runt fdiv edge.
