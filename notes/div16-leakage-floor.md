# div16: dynamic nodes lose their state below 100 MHz at ss, 125 C

benches/div16_range.sp at ss, 125 C (2026-12-21) with fin lowered in a copy counted right at 1 GHz, 300 MHz and
100 MHz, and failed at 50 MHz and 30 MHz (div_ok = 0, duty far from 50 %). The TSPC stages hold a and q on
gate and junction charge for half a stage clock period, which for the last stage is eight input periods;
leakage at 125 C discharges them first there. The operating range starts at 3.0 GHz, thirty times above the
failing point, so nothing was changed. The figure guards the divider against a stopped or very slow ring:
below about 100 MHz its count is not to be trusted, and the band search must not rely on it there.
