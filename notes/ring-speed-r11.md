# Ring speed across corners and the bank span (design review R11)

The ff/ss speed ratio was measured on a first-cut ring before the load bank was sized. That ring had 8-fin
l=40n stages with a fully skewed PMOS, 4-fin latches, a 3-fin slvt footer on vctrl beside a 3-fin always-on
footer, and a trial bank of l=100n units, with every node loaded by the stand-in phase-buffer and tap inputs
(two 2-fin inverters). Scratch runs r11_* of 2026-12-21, ten-phase order checked in each.

| condition | band 0 at vctrl = vdd − 0.20 V | band 15 at vctrl = 0.20 V |
|---|---|---|
| tt, 0.700 V, 25 °C | 6.154 GHz | 2.105 GHz |
| ss, 0.665 V, 125 °C | 4.129 GHz | 1.544 GHz |
| ss, 0.665 V, −40 °C | 5.425 GHz | 2.115 GHz |
| ff, 0.735 V, −40 °C | 9.015 GHz | 2.699 GHz |
| ff, 0.735 V, 125 °C | 6.850 GHz | 2.030 GHz |

At these supplies the ring is slower hot than cold on every process corner, so the extremes are ss at 125 °C
and ff at −40 °C. The ff/ss ratio at equal code and vctrl is 2.18 with the bank off and 1.75 with the whole
bank on (the gate loads slow less at ss than the stages do). The requirement (band 0 top ≥ 4.75 GHz at ss,
band 15 bottom ≤ 3.3 GHz at ff) therefore asks, at ss 125 °C, for band 0 top over band 15 bottom of at
least 4.75 × 1.75 / 3.3 = 2.52, or a ratio of 1.44 from ss band 0 top to ff band 15 bottom. The first cut
gave 2.67 and 1.53 but sat 13 % too slow at ss, which left a window of only 6 % for the ring's speed.

Sizing from it: the stages went to 12 fins with half the pull-up skewed (for start-up, see the start-up
note), the always-on footer to 4 fins, and the bank unit to 2 fins at l=105n. Measured on the final ring:

| condition | band 0 top | band 15 bottom | band 0 top / band 15 bottom |
|---|---|---|---|
| tt, 0.700 V, 25 °C | 7.152 GHz | 2.483 GHz | 2.88 |
| ss, 0.665 V, 125 °C | 5.030 GHz | 1.922 GHz | 2.62 |
| ss, 0.665 V, −40 °C | 6.251 GHz | 2.449 GHz | 2.55 |
| ff, 0.735 V, −40 °C | 9.917 GHz | 3.011 GHz | 3.29 |
| ff, 0.735 V, 125 °C | 7.815 GHz | 2.377 GHz | 3.29 |

On the final ring the ff/ss ratio is 1.97 with the bank off and 1.57 with it on. Band 0 top at ss is 5.9 %
above 4.75 GHz and band 15 bottom at ff is 8.8 % below 3.3 GHz. These come from the frequency table runs of
2026-12-21 (16 bands, vctrl at five points across the window, stand-in node loads, ten-phase order checked
in every run). With phbuf itself on the nodes the ring ran 0.5 % slower at tt (band 0, vmid).
