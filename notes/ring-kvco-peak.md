# Ring: local Kvco peaks above 4.5 GHz/V near vmid

The plan allows a Kvco of 1.0 to 4.5 GHz/V. The slvt footer on vctrl turns on across the middle of the window,
so each band's f–vctrl curve is S-shaped, and its local slope peaks near vmid. In the frequency table runs
of 2026-12-21 the peak local slope of a band that covers part of 3.4–4.6 GHz reached 4.83 GHz/V at ss −40 °C
and 4.52 GHz/V at ff −40 °C (slopes over 66 mV and 84 mV steps, in bands whose top lies above the range).
Every other in-use slope lay between 1.26 and 4.4 GHz/V.

Fix (2026-12-22): the vctrl footer is split into 3 slvt fins, which turn on low in the window, and 2 lvt
fins, which turn on later, beside the 4-fin always-on rvt footer. The gain is spread over the window, and
at ss −40 °C the local slope over the bands in use lies between 1.22 and 4.27 GHz/V (scratch runs of
2026-12-22; the other splits tried are in the note on reach at ff, 125 °C).
