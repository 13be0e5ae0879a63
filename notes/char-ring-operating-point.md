# Characterisation: the ring run found no operating point

Seen in the model bench through the sign-off tool at tt, 2026-12-22, on the ring of 2026-12-21: the first
two ring transients of the characterisation (starting in band 15 and in band 0) ran, and the third, starting
in band 4 with ring_start high, stopped before its first time point with "Transient op failed, timestep too
small; trouble with node xring.bandb0". ngspice exited 0; the bench stopped on the message in the log.

Cause: the ring with ring_start high is a latch whose other nodes have more than one DC solution, so the
operating point that the transient starts from converges or not depending on the band code.

Fix: the ring runs no operating point. Each run starts from 0 V (`uic`), ramps the supply and the band lines
in 0.1 ns with ring_start high, and releases ring_start at 0.3 ns, as a power-up with the start switches
held. The first span begins at 0.7 ns.
