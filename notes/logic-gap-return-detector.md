# logic: the detector ran on the divider's stale phase after a gap's return

Seen in the logic bench on scratch tables with the window at 220 ps (tt shape), 2026-12-23: after gaps of
0.5, 1 and 3 µs the ring's mean frequency over two reference periods moved 1.01 to 1.29 % from its locked
value between the return and the new lock (1.38 to 1.87 % with a 300 ps window), against 0.48 to 0.62 %
through the gap itself. Cause: the sequencer takes the gap three reference edges after the reference
returns (two synchroniser stages and its own edge), and until then it still reads locked, so the detector
and pump ran for about three cycles on a divider anywhere within its period: pulses led by dn ended at the
window by the cut, but each still kicked vctrl by Idn·W/C2, and pulses led by up ran on. Fix: pfd_en is also
held from the gap's detection in the fdiv domain until the first falling reference edge after the gap has
been taken and acknowledged. The divider has by then restarted from the re-arm's falling-edge release, so
the detector comes on between edges, as at start (R15). The same cases then moved 0.09 to 0.65 %, with a
worst of 1.01 % (ff shape, 1 µs at reg_clk 10 MHz) at the nominal windows and 1.20 % (ff shape) at 300 ps.
What is left is the loop pulling back the holdover's own offset.
