# pfd: up and upb crossings 4 ps apart

Seen in the first pfd_pulse run at tt, 2026-12-21: up rose 4.2 ps before upb fell (2.5 ps on the other
edge), against a budget of a few ps for the pump's differential switches. Cause: the always-on pass gate
(2 + 2 fins) that feeds up's output inverter was faster than the matching inverter that feeds upb's.
Fix: the pass gate cut to 1 + 1 fins, raising its on resistance; worst pair misalignment then 0.8 ps at tt
and 1.4 ps at ss.
