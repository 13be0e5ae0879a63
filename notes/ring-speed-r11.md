# Ring speed across corners and the bank span (design review R11)

## First cut (2026-12-21)

The ff/ss speed ratio was first measured on a ring before the load bank was sized: 8-fin l=40n stages with
a fully skewed PMOS, 4-fin latches, a 3-fin slvt footer on vctrl beside a 3-fin always-on footer, and a
trial bank of l=100n units, with every node loaded by stand-in phase-buffer and tap inputs (two 2-fin
inverters). Scratch runs r11_* of 2026-12-21 (ten-phase order checked in each) showed the ring slower hot
than cold on every process corner, so the extremes are ss at 125 °C and ff at −40 °C, and an ff/ss ratio at
equal code and vctrl of 2.18 with the bank off and 1.75 with the whole bank on (the gate loads slow less at
ss than the stages do). That ring was then sized with half of each pull-up skewed; the design review (R16)
withdrew the half skew.

## The ring of 2026-12-22

Fully skewed 12+12-fin l=40n stages, vctrl footers of 3 slvt and 2 lvt fins beside a 4-fin always-on rvt
footer, 4+4-fin latches, 12-fin start switches and matching off switches, bank unit 2 fins at l=140n, and
phbuf with 4+4-fin inputs on every node (0.47 fF on each phase output, 0.22 fF on the tap). Scratch sweeps
f_sB_* of 2026-12-22: one transient per condition with the band code and vctrl stepped by PWL sources, all
16 bands at vctrl = 0.20 V, vmid = 0.475 vdd and vdd − 0.20 V, 1 ps maximum step, period of n0 over two
cycles in each segment:

| condition | band 0 top | band 15 bottom | band 0 top / band 15 bottom | least overlap |
|---|---|---|---|---|
| tt, 0.700 V, 25 °C | 7.572 GHz | 2.472 GHz | 3.06 | 8.55 % |
| ss, 0.665 V, 125 °C | 5.218 GHz | 1.886 GHz | 2.77 | 7.77 % |
| ss, 0.665 V, −40 °C | 6.659 GHz | 2.486 GHz | 2.68 | 9.93 % |
| ff, 0.735 V, −40 °C | 10.708 GHz | 3.023 GHz | 3.54 | 8.21 % |
| ff, 0.735 V, 125 °C | 8.290 GHz | 2.333 GHz | 3.55 | 5.61 % |

The extremes are still ss at 125 °C and ff at −40 °C. The ff/ss speed ratio (ff −40 °C over ss 125 °C,
same code, vctrl = 0.20 V) is 1.98 at code 0, 1.69 at code 8 and 1.60 at code 15. Band 0 top at ss is 9.9 %
above the 4.75 GHz the plan asks, and band 15 bottom at ff is 8.4 % below 3.3 GHz. Every band meets the
per-side reach from vmid at every condition (least margin 0.7 %, the lower side of band 1 at ss −40 °C).
