# pfd twin: delays 1 to 3 ps long

Seen in the first run of the behavioural refbuf and pfd in the pfd_pulse bench at tt, 2026-12-21: with
every XSPICE delay set to the transistor figure less half the output edge, the twin's refbuf delay came
out 0.9 ps long, ref to up 1.9 ps long and the reset pulse 2.7 ps wide of the transistor run's. Cause: the
analog-to-digital bridges find a threshold crossing at the next time point (1 ps maximum step), and each
trip through a bridge and the reset loop adds that latency again. Fix: a `.param` for each latency
(bridge_lag, edge_lag, reset_lag), measured in the twin's own run and taken off the gate delays; the twin
then matches to 0.1 ps (refbuf 13.0/13.9 ps, ref to up 37.9 ps, reset pulse 56.6 ps). At another
maximum step the latencies change.
