# Supply bench: how the free-running ring on vreg starts

Seen in hand runs at tt and in the supply bench at ss, 2026-12-23 (ring, vreg, phbuf, div16 and sampler
loads, band 7 at tt and band 2 at ss near 4.0 GHz):

- From 0 V with `uic` and `.ic` on vreg's reference, its filter node and vring, the ring's start drew its
  node charge from the decoupling: vring fell by 12 mV within 2 ns, vreg's pass gate was kicked to 1.03 V
  by its own device nodes starting at 0 V, and the ring's period still drifted by 0.1 % over 11 to 36 ns. A
  line fitted to the edges then left 0.8 to 1.5 ps rms, far above a supply tone's 0.1 to 0.5 ps.
- From an operating point (no `uic`) with the ring's and phase buffers' nodes held by `.ic` at a running
  state (a snapshot of the ring on a forced rail), vreg starts at its operating point with the ring held at
  that instant. At tt the period then held within 0.001 ps from 1 ns; at ss vring moved by 1.3 mV over 8 ns
  as vreg's pass current found the running ring's, and the tone fit left 0.48 ps rms.
- Fix: the bench runs ring and vreg free for 12 ns with vdd steady from that start, keeps every node of
  ring, phase buffers and vreg at the end, and starts the step and tone runs from it. vring then drifts by
  0.3 uV a nanosecond at tt and 6 uV at ss over the last nanosecond of the free run.
- The tone's own start moves vreg too: at ss the fit from 3 ns left 0.06 ps rms and read 2 % under its value
  from 8 ns (0.007 ps rms), so the fit starts at 8 ns.
- The held operating points of the `.ac` run use a 1 Gohm shunt, as the oscillator noise bench's do. The
  20 kHz reference node sits behind 2 Mohm, so a shunt there lowers vring: the `.ac` operating point read
  vring 0.6001 V at tt against 0.6028 V in the free run with the decks' 10 Gohm shunt.
