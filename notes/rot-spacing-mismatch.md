# Rotator: threshold mismatch moved the first cell's rising edge by 1.76 ps a sigma

Two seeds of the phases bench's rotator session at ss (a scratch run, 2026-12-24) read a worst spacing of
5.44 ps at code 0 against the 4 ps of `rot_spacing`. The rotator added 2.35 ps rms to a spacing, pr against ph
in the same runs. The cell's header had estimated 0.95 ps by hand.

Cause, by a scratch version of the rot_sens bench (`make bench B=rot_sens CORNER=ss` moves each FinFET's
threshold by one sigma in turn in one cell at code 0), on the first cell at ss: 1.76 ps a sigma on the rising edge, the edge
that clocks the samplers, so about 2.5 ps a spacing. The shares, each group's root sum of squares:
- the 2-fin pre-inverter's NMOS, 1.26 ps: it read the mux node, whose edge came through 30 kΩ and a 1-fin
  switch and was slow;
- the 8-fin driver's PMOS, whose current set the rising ramp, 0.75 ps;
- the first output inverter's 8-fin NMOS on the mixing node, 0.70 ps;
- the selected switch's NMOS and PMOS, 0.33 ps each.

The hand estimate had the pre-inverter at 0.3 ps; it missed that the pre-inverter's small current met a slow
input, so its threshold and its current both moved the edge.

Fix, tried on scratch copies of the cell with a scratch version of the sensitivity deck and a single-cell code
sweep on ideal phases (2026-12-24), then in the rot bench at tt, ss and ff:
- Each side's mux is five tri-state inverters onto one node. A phase then drives gates only, and its sharp
  edge switches the mux. An inverter after the node drives the driver. The 30 kΩ input resistors and the
  pre-inverter are gone, and so is the charge that a select change used to share with a phase line.
- Drivers, legs and the output were scaled together: 24 fF ramps, 50 kΩ legs, one 16-fin output inverter on
  the mixing node. The rising output now comes from the driver's falling ramp.
- The driver's fins set the ramp's length against its mismatch. With 24 fF on rvt, a single cell's codes at
  tt stood 1.33 and 1.07 ps from the line (end-point line) with 16 and 14 fins, and 1.90 ps with 20 fins and
  3-fin tri-states. The cell's sigma at ss was 0.57 ps with 16 fins and 0.63 ps with 14.
- The stages on the rising edge's path went to slvt, with 12/14-fin drivers for about the same ramp. The
  larger overdrive turns the same threshold sigma into less current and a smaller switching-point move.

| cell | sigma of the rising edge at ss (rot_sens, code 0) | rot bench at tt: dnl, inl, power |
|---|---|---|
| first cell | 1.76 ps | 0.544, 0.797 ps, 0.705 mW |
| tri-state mux, rvt, 16/20-fin drivers | 0.56 ps | 0.357, 0.875 ps, 1.34 mW |
| tri-state mux, slvt path, 12/14-fin drivers (built) | 0.41 ps | 0.405, 0.892 ps, 1.50 mW |

The rvt cell's shortest pulse at ss came to 0.400 of the period against the 0.4 that `rot_glitch` asks; the
slvt cell's was 0.427. The built cell's whole rot bench figures are in the datasheet, section *The phase
rotator*. `rot_spacing` itself, the phases bench's rotator session over 30 seeds at codes 0, 8, 16 and 24
(`make rot-spacing` on f27a419, 2026-12-24), read 2.53, 3.11 and 2.48 ps at tt, ss and ff against 4 ps, the
worst at code 16 at every corner; at code 0 the rotator added 0.44, 0.72 and 0.31 ps rms to a spacing (pr
against ph in the same runs), against the first cell's 2.35 ps at ss.
