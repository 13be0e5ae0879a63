# Ring: top-side reach short at ff, 125 °C

With the fully skewed stage, a 4-fin slvt footer on vctrl and a 4-fin always-on rvt footer, the scratch
sweep of 2026-12-22 (16 bands at vctrl = 0.20 V, 0.49 vdd and vdd − 0.20 V) met every figure at tt, ss and
ff −40 °C, but at ff 125 °C the fastest bands ran short of the plan's per-side reach (design review R2):
band 0 reached 7.1 % above vmid where its 13.2 % step to band 1 asks 8.4 %, band 1 7.1 % against 7.6 %,
and the overlap of bands 0 and 1 fell to 3.5 %. Hot, the slvt footer has less leverage and the whole
window held only 17.3 % of tuning for band 0, under the 17.5 % its two sides need together, so no choice
of vmid could save it.

A 5-fin slvt footer gave the range (20 %), but put the local Kvco at ss −40 °C up to 4.65 to 4.9 GHz/V
across the middle of the window (band 3 near 4.6 GHz), over the 4.5 GHz/V the plan allows (R10). Moving
part of the tuning into lvt, which turns on later, spreads the gain over the window. With 2 slvt and 3 lvt
fins the slope at the window bottom fell to 0.91 GHz/V (band 8 at ss −40 °C), under 1.0 GHz/V.

Fix: 3 slvt and 2 lvt fins on vctrl beside the 4-fin always-on footer, and vmid at 0.475 vdd, the centre
of the curves. At ff 125 °C band 0 then reaches 9.5 % above and 9.6 % below vmid (8.4 % needed), and at ss
−40 °C the local Kvco over the bands in use lies between 1.22 and 4.27 GHz/V (slopes over 17 to 66 mV
steps; scratch runs sB_* of 2026-12-22). The full sweep of the final ring is in the note on ring speed.
