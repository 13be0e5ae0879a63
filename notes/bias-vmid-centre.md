# bias: vmid at half the supply left band 0 short of its upper reach

With vmid at half the supply, the osc bench on the final ring (2026-12-22, each condition run alone) gave
band 0 at ff 125 °C an upper reach of 8.37 % from vmid against the 8.48 % it needs (half its 13.3 % step to
band 1, the 0.8 % count error and 1 %), a margin of −0.11 %. Every other band and condition had positive
margins, the lower sides by 2 % or more. The bands' tuning curves are steeper below vmid than above it, so
the frequency centre lies under half the supply. Moving the tap in the same runs' tables gave the least
margin over the seven conditions (ss, tt and ff at −40 and 125 °C, tt at 25 °C) as:

| vmid / vdd | 0.4650 | 0.4700 | 0.4750 | 0.4800 | 0.4850 | 0.4900 | 0.5000 |
|---|---|---|---|---|---|---|---|
| least reach margin | −0.14 % | 0.17 % | 0.49 % | 0.81 % | 0.57 % | 0.35 % | −0.10 % |

Fix: vmid_fraction 0.48. The osc bench with it gave least margins of 0.80 % (ss −40 °C, band 0 lower side)
to 1.55 % (tt 25 °C) at the seven conditions.
