# div16: the retiming flip-flop dipped at each clock edge while it held high

The first retimed divider used a plain TSPC stage as the retiming flip-flop. In div16_range at tt
(2026-12-22) its output fell below vdd/2 for about 4 ps at every clk1 rising edge during the eight cycles
in which it held high, so fdiv carried a pulse at each divclk edge that the detector could take for a
feedback edge.

Cause: on a rising clock the output stage's clocked pull-down turns on at once, while b is still
precharged high. When the data keeps q high, b discharges a few picoseconds later and q recovers. A toggle
stage never holds q across an edge, so the ripple stages don't show it.

Fix: q's pull-down is clocked through two 1-fin inverters, which outlast the discharge of b. In
div16_range at tt, ss and ff, at 3.0, 4.0 and 5.2 GHz (2026-12-22), fdiv stays within 3 mV of its rail
between edges. The delay adds about 10 ps to div_delay_ps at tt (26.3 to 36.6 ps).
