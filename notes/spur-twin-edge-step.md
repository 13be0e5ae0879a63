# Spur: the twin's edges and the time step

At a 25 ps maximum step the spur bench's loop run stopped at 1.02 ns with "timestep too small" (trouble
reported at xrefbuf.mid), and ngspice still exited 0 (hand run of the tt deck, 2026-12-22). Cause: the
twin of ring and divider is a behavioural source with no breakpoints; its first falling edge came at
1.01 ns, two nanoseconds before the reference's first edge, where no source corner cut the step. (The
loop bench's settling run met the same edge at 10 ps; see *Settling run stopped at the twin's first edge
at ff*.)

Fix: the reference now rises at 0.2 ns and falls half a period before its first active edge, at the
twin's first falling edge, so every twin edge follows a corner of the reference source within the
buffer's delay. With that the 25 ps run went through in 36 s, but the twin's rising edges moved by up to
1 ps from cycle to cycle and the ripple's fundamental read 3.9 µV against 6.2 µV at 5 ps. At 10 ps it
read 5.9 µV for the same cycles in 61 s, against 95 s at 5 ps, so the bench runs at 10 ps. The bench
checks every run's end time, since the stopped run exited 0. At ff the 10 ps step lets the twin's rising edges move by up to
0.3 ps from cycle to cycle (under 0.05 ps at 5 ps), but over the bench's 8 Hann-windowed cycles the
fundamental read 2.50 µV against 2.40 µV in a 5 ps hand run of the same deck (−95.2 against −95.5 dBc,
2026-12-22).
