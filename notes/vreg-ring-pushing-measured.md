# The ring's supply pushing and the headroom it leaves (measured before the regulator)

The ring and phbuf, with kit flip-flop clock pins on ph0..ph9 and the divider's tap load, were run with the
ring's supply on its own source, vctrl held, band code held, and the ring's rail stepped down from vdd in
settled spans of 1.5 ns (frequency of n0 over the last 1 ns of each span, rail current averaged over it).
Scratch runs push_tt, push_ss, push_ff of 2026-12-23 (`signoff sim` with a scratch bench, the ring as built
at e7eb6bf).

| corner | case | f at vdd | f at vdd − 10 mV | pushing | f at vdd − 60 mV | rail current at vdd |
|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 °C | band 0, vctrl 0.50 V (window top) | 7.567 GHz | 7.414 GHz | 15.3 GHz/V | 6.582 GHz | 0.419 mA |
| tt | band 7, vctrl 0.347 V (4.0 GHz lock point) | 4.000 GHz | 3.942 GHz | 5.8 GHz/V | 3.614 GHz | 0.391 mA |
| ss, 0.665 V, 125 °C | band 0, vctrl 0.465 V (window top) | 5.217 GHz | 5.107 GHz | 11.0 GHz/V | 4.527 GHz | 0.262 mA |
| ss | band 2, vctrl 0.305 V (4.0 GHz lock point) | 3.999 GHz | 3.922 GHz | 7.7 GHz/V | 3.514 GHz | 0.246 mA |
| ff, 0.735 V, −40 °C | band 0, vctrl 0.535 V (window top) | 10.69 GHz | 10.51 GHz | 18.1 GHz/V | 9.49 GHz | 0.688 mA |
| ff | band 11, vctrl 0.351 V (4.0 GHz lock point) | 4.000 GHz | 3.962 GHz | 3.8 GHz/V | 3.733 GHz | 0.634 mA |

The pushing at the 4.0 GHz lock points is 1.1 to 2.6 times the local Kvco there. Through the loop's error
transfer at the lock point (the model's linear loop, crossover near 8 to 10 MHz), a 1 mV tone on the ring's
rail moves the output edges by up to 32 ps (tt) and 67 ps (ss, at the pushing of band 0) peak, worst near
5 MHz; the supply row asks for 1 ps/mV, so the rail must pass at most −30 dB (tt) to −37 dB (ss) of vdd from
about 2 to 20 MHz, −20 dB at 30 MHz and −8 to −12 dB at 100 MHz.

## Headroom

Band 0 at ss 125 °C and the window top reaches 4.6 GHz (the `range_high` limit) at a rail of 0.611 V, 54 mV
under vdd, and 4.75 GHz at 0.624 V, 41 mV under. A regulator's loop gain is bounded by its pass device's
gm/gds: at 40 to 50 mV across it, a pass device carrying the ring's 0.2 to 0.7 mA is at the edge of triode
(gm/gds of 1 to 3 for slvt and lvt devices at 125 °C, scratch device runs dev_tt, dev_ss, dev_ff), so no
amplifier within the 0.3 mW budget gives it the 30 to 37 dB of loop gain near 5 MHz that the row needs
(note *Regulator: four designs against the supply row*). A rail 90 mV under vdd at ss, where a weak-inversion
pass device is saturated, needs a ring whose band 0 reaches about 20 % farther: note *Ring stages at 30 nm
for the regulated rail*.
