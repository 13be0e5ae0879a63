# Ring stages at 30 nm for the regulated rail

A rail 90 mV under vdd at ss (0.865·vdd) needs band 0 to reach about 20 % farther than the ring of
e7eb6bf does. With its stage devices at 40 nm, band 0 at ss 125 °C and the window's top runs 4.28 GHz at
0.585 V. The scratch runs pushL30 and pushL34 of 2026-12-23 shortened every stage device (NMOS and PMOS),
leaving the footers, latches, bank and start switches alone:

| stage length | band 0 top, ss 125 °C, rail 0.585 V | the same at 0.565 V | band 15 bottom, ff −40 °C, rail 0.647 V |
|---|---|---|---|
| 40 nm (as built) | 4.28 GHz | 4.03 GHz | not run |
| 34 nm | 4.87 GHz | 4.59 GHz | 2.90 GHz |
| 30 nm | 5.33 GHz | 5.03 GHz | 3.07 GHz |

30 nm keeps both range ends with margin on the regulated rail. The ring on design 4 of the regulator (note
*Regulator: four designs against the supply row*), with every ring deck on vreg's output, was then run on a
branch of 2026-12-23 (runs t1_*; the branch is not merged):

- `ring_start` at tt: starts in order from the latched state and from the supply ramp at both band ends.
- `osc` at ss: `range_high` 5.16 GHz, `band_overlap` 11.1 %, `osc_reach` 1.22 % at −40 °C. All are met.
  `osc_crossover_high` reached 16.2 MHz with 46.1° at 125 °C (287.5 MHz, band 0, trim 01). Both miss 14 MHz
  and 50°.
- `model` at tt: `crossover_high` 17.2 MHz with 48.8°. Both miss. The shorter stages raise the local Kvco.

So the move needs the filter and the trim table sized again for the new Kvco. It also needs a lower-noise
regulator, because its noise was taken into the ring's noise table (the note on the regulator has the jitter
figure). The ring and every deck were put back as they were, and the ring stays on vdd until both are done.
