# Hold: the detector's operating point needed a shunt that moved vctrl

The first hold bench had the detector in its deck, with pfd_en low so that it is held reset as the window's
cut holds it. At tt it ran (worst droop 0.0225 mV, `signoff sim ... hold --corner tt`, 2026-12-23). At ff
(−40 °C) the operating point failed: gmin stepping, true gmin stepping and source stepping all failed, then
"Transient op failed, timestep too small", with NaN on every node; gmin=1e-10, more iterations and gmin
steps, and rshunt at 1e11 or 1e12 ohm did not help (hand runs of the bench's one-case vmid deck at ff,
2026-12-23). With `rshunt=1e10`, as the other decks use, it ran. The same deck with the detector replaced
by sources at its held output levels ran at ff with no shunt.

Cause: the detector's reset delay capacitor, an NMOS with drain, source and bulk at vss, has an internal node
that the solver finds singular ("check node ...xpfd.ncap_delay#t", also warned at tt); at −40 °C the fast
corner's leakages do not fix it. The shunt that does puts 10 Gohm from every node to ground, vctrl, C1's
node and the internal nodes of the devices at vctrl among them. With the shunt, and −10 Gohm on vctrl and on
C1's node to cancel it there, the worst droop at tt was 0.0754 mV against 0.0225 mV with no shunt; at ff,
from the window's top at trim 11, the shunt gave 0.149 mV, 0.116 mV with the cancelling resistors, against
0.049 mV in the deck with neither detector nor shunt (hand runs and `signoff sim`, 2026-12-23). The shunt
was larger than the figure it was to measure.

Fix: the detector is left out of the hold deck. Held reset, it only drives the pump's steering gates, so its
outputs are sources at the levels its output inverters hold: up and dn at 0 V, upb and dnb at vdd. The deck
runs with no shunt at every corner; at tt it gives the first deck's droops within 0.2 µV, the resolution of
that deck's measures.
