# Ring: local Kvco peaks above 4.5 GHz/V near vmid

The plan allows a Kvco of 1.0 to 4.5 GHz/V. The slvt footer on vctrl turns on across the middle of the window,
so each band's f–vctrl curve is S-shaped, and its local slope peaks near vmid. In the frequency table runs
of 2026-12-21 the peak local slope of a band that covers part of 3.4–4.6 GHz reached 4.83 GHz/V at ss −40 °C
and 4.52 GHz/V at ff −40 °C (slopes over 66 mV and 84 mV steps, in bands whose top lies above the range).
Every other in-use slope lies between 1.26 and 4.4 GHz/V. Not fixed yet. The likely fix is to spread the
footer's turn-on over the window (part of the vctrl footer in lvt, or a smaller slvt share with a larger
always-on footer), which flattens the curve while keeping the per-side reach.
