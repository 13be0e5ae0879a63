# Ring: speed of the skewed stage (design review R16)

Three rings that differ only in where the 12 PMOS fins of each stage take their gate, each with the same
loads (phbuf with 4+4-fin inputs, 0.47 fF on each phase output, 0.22 fF on the tap, the start switches and
the bank), the same footers and latches (the ring of 2026-12-22, bank unit 2 fins at l=140n):

- fully skewed: all 12 fins on n(j+3), the node one phase earlier (the specified stage);
- half skewed: 6 fins on n(j+3) and 6 on the stage's own input n(j+4) (the ring of 2026-12-21);
- conventional: all 12 fins on n(j+4).

Scratch runs sk_* of 2026-12-22 at ss (0.665 V, 125 °C, cscale 1.15, cwire 0.15 fF), vctrl at
0.326 V (0.49 vdd), one transient with the band code stepped, period of n0 over three cycles:

| band | fully skewed | half skewed | conventional | full / conventional | half / conventional |
|---|---|---|---|---|---|
| 0 | 4.789 GHz | 3.795 GHz | 3.265 GHz | 1.467 | 1.162 |
| 2 | 4.058 GHz | 3.236 GHz | 2.743 GHz | 1.479 | 1.180 |
| 8 | 2.787 GHz | 2.216 GHz | 1.886 GHz | 1.478 | 1.175 |

The fully skewed stage runs 47 to 48 % faster than the conventional one at equal load, in line with the
reference paper's 50 %; the half skew keeps 16 to 18 %, about a third of it. The speed goes into the bank:
with the full skew the same band-0 top at ss carries a bank with 1.33 times the on-state gate length.
