# Loop gain sizing from the measured oscillator gain

The open-loop gain is Icp·Z(s)·Kvco/(16·s)·exp(−s·T/2), with Z(s) the filter (R1 in series with C1, C2
across both) and T the reference period, whose half is the detector's sampling lag. Kvco is the local slope
of the band's tuning curve at the control voltage that gives 16 times the reference, from the osc bench's
tuning table (monotone cubic through about ten points a band), and Icp the mean of the pump's UP and DN
currents there, from the same bench's pump sweep, so the bias current of each condition is in it. The
figures below are those of the osc bench (`nskmodel loopgain` with the trim the logic picks), for every band
that the search can keep at 212.5, 250 and 287.5 MHz at each process corner and temperature end.

## First filter and pump

With the first filter (5.6 kΩ, 11 pF, 0.7 pF) and trims of 50, 75, 100 and 150 µA, the osc bench on the
final ring (2026-12-22, vmid at half the supply, each condition run alone) gave at the reset trim crossovers
of 12.7 to 22.4 MHz and margins of 41.2 to 51.2°: at ss 125 °C, 287.5 MHz, band 0, 19.5 MHz and 41.2°. The
filter had been sized for 1.8 GHz/V at 100 µA; the measured Kvco at lock is 1.9 to 4.3 GHz/V, and the pump
current follows the bias, which runs from 70 µA at ss −40 °C to 172 µA at ff 125 °C for the 100 µA trim
(see "bias: ibias outside 30 % at the temperature ends").

## Sizing

The pump's sinks and sources are 2.5 µA a fin at the nominal bias, so each trim is a fin count and its
current at any condition is that count times the unit current measured there. The filter (R1 from 2.4 to
9.1 kΩ, C1 from 6 to 22 pF, C1/C2 from 10 to 36) and the four fin counts (8 to 52 sink fins, rising with the
code) were searched on the tables of the seven conditions (ss, tt and ff at −40 and 125 °C, tt at 25 °C),
with vmid at 0.48 of the supply. For each pair of reference range and band, the trim was taken that keeps
the crossover and the margin furthest inside 7 to 14 MHz and 50° at every point of that pair, scored as
log2 of the distance to the nearer crossover limit and a twentieth of the margin above 50°. The points are
the rows' references at all seven conditions, and every reference from 212.5 to 287.5 MHz in 2.5 MHz steps
and the midway references of the model bench at tt 25 °C, ss 125 °C and ff −40 °C. The reset code 10 had to
keep 50° at every reference and condition, and the references in between at the other four conditions were
held to within 0.15 of that score. A wider search (C1 to 33 pF, up to 60 fins), stopped after R1 = 3.6 kΩ,
had found the same design. The chosen design:

| part | value | reason |
|---|---|---|
| R1 | 3.6 kΩ | crossover near 10 MHz with the trims below |
| C1 | 18 pF | zero at 2.5 MHz |
| C2 | 1.125 pF | C1/16, pole at 42 MHz |
| trim 00, 01, 10, 11 | 24, 28, 34, 40 sink fins: 60, 70, 85, 100 µA at the nominal bias | steps of 15 to 20 % |
| vmid | 0.48 of the supply | largest worst per-side reach over the seven conditions |

TRIM_TABLE (rtl/nsk_pkg.sv), trim by band 0 to 15:

| reference range | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| under 237.5 MHz | 10 | 10 | 10 | 10 | 10 | 10 | 01 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 11 |
| 237.5 to 262.5 MHz | 10 | 10 | 01 | 01 | 01 | 11 | 11 | 10 | 10 | 11 | 11 | 11 | 11 | 10 | 10 | 10 |
| over 262.5 MHz | 01 | 01 | 10 | 10 | 10 | 01 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |

Bands that no condition's search keeps in a range hold the reset code.

## Result

Osc bench with the new filter, pump, vmid and table, one condition a run through a private configuration
(2026-12-22, wall times 161 to 211 s):

| condition | reference | band | lock vctrl | Kvco | trim | Icp | crossover | margin |
|---|---|---|---|---|---|---|---|---|
| ff, -40 °C | 212.5 MHz | 14 | 0.3317 V | 2.965 GHz/V | 11 | 104.93 µA | 9.361 MHz | 52.91° |
| ff, -40 °C | 212.5 MHz | 15 | 0.3864 V | 2.799 GHz/V | 11 | 106.51 µA | 9.019 MHz | 52.84° |
| ff, -40 °C | 250 MHz | 11 | 0.3530 V | 3.530 GHz/V | 11 | 105.58 µA | 10.981 MHz | 54.13° |
| ff, -40 °C | 287.5 MHz | 9 | 0.3863 V | 3.748 GHz/V | 10 | 90.61 µA | 10.110 MHz | 55.16° |
| ff, -40 °C | 287.5 MHz | 8 | 0.3127 V | 3.775 GHz/V | 10 | 88.76 µA | 9.992 MHz | 55.15° |
| ff, 125 °C | 212.5 MHz | 9 | 0.3224 V | 2.385 GHz/V | 11 | 169.85 µA | 11.829 MHz | 52.38° |
| ff, 125 °C | 250 MHz | 7 | 0.3733 V | 2.570 GHz/V | 10 | 146.95 µA | 11.111 MHz | 54.11° |
| ff, 125 °C | 287.5 MHz | 5 | 0.3626 V | 3.076 GHz/V | 01 | 121.00 µA | 10.966 MHz | 55.17° |
| ss, -40 °C | 212.5 MHz | 9 | 0.3191 V | 3.135 GHz/V | 11 | 70.50 µA | 8.469 MHz | 55.44° |
| ss, -40 °C | 250 MHz | 6 | 0.3272 V | 3.820 GHz/V | 11 | 70.66 µA | 10.128 MHz | 54.53° |
| ss, -40 °C | 287.5 MHz | 3 | 0.2831 V | 3.431 GHz/V | 10 | 59.32 µA | 7.864 MHz | 57.80° |
| ss, -40 °C | 287.5 MHz | 4 | 0.3515 V | 4.290 GHz/V | 10 | 60.52 µA | 9.784 MHz | 55.91° |
| ss, 125 °C | 212.5 MHz | 4 | 0.2762 V | 2.502 GHz/V | 10 | 96.68 µA | 9.184 MHz | 54.57° |
| ss, 125 °C | 212.5 MHz | 5 | 0.3653 V | 2.374 GHz/V | 10 | 99.96 µA | 9.027 MHz | 54.77° |
| ss, 125 °C | 250 MHz | 2 | 0.3038 V | 3.092 GHz/V | 01 | 80.92 µA | 9.467 MHz | 55.39° |
| ss, 125 °C | 287.5 MHz | 0 | 0.2694 V | 3.387 GHz/V | 01 | 79.65 µA | 10.122 MHz | 55.49° |
| tt, -40 °C | 212.5 MHz | 12 | 0.3124 V | 2.911 GHz/V | 11 | 81.69 µA | 8.209 MHz | 55.27° |
| tt, -40 °C | 212.5 MHz | 13 | 0.3649 V | 2.994 GHz/V | 11 | 82.90 µA | 8.529 MHz | 55.17° |
| tt, -40 °C | 250 MHz | 9 | 0.3331 V | 3.645 GHz/V | 11 | 82.19 µA | 10.100 MHz | 55.46° |
| tt, -40 °C | 287.5 MHz | 7 | 0.3644 V | 4.134 GHz/V | 10 | 70.53 µA | 9.855 MHz | 56.56° |
| tt, -40 °C | 287.5 MHz | 6 | 0.2922 V | 3.486 GHz/V | 10 | 69.06 µA | 8.299 MHz | 57.08° |
| tt, 125 °C | 212.5 MHz | 7 | 0.3072 V | 2.441 GHz/V | 11 | 138.74 µA | 11.276 MHz | 53.05° |
| tt, 125 °C | 250 MHz | 5 | 0.3514 V | 2.818 GHz/V | 11 | 140.82 µA | 12.997 MHz | 52.65° |
| tt, 125 °C | 287.5 MHz | 3 | 0.3360 V | 3.313 GHz/V | 10 | 119.47 µA | 12.968 MHz | 53.90° |
| tt, 25 °C | 212.5 MHz | 10 | 0.3481 V | 2.777 GHz/V | 11 | 104.97 µA | 9.854 MHz | 54.38° |
| tt, 25 °C | 250 MHz | 7 | 0.3486 V | 3.229 GHz/V | 10 | 89.36 µA | 9.764 MHz | 55.69° |
| tt, 25 °C | 287.5 MHz | 5 | 0.3640 V | 3.645 GHz/V | 01 | 74.00 µA | 9.190 MHz | 56.87° |

Crossover 7.86 to 13.00 MHz and margin at least 52.4°, the detector's lag included. With the reset code 10
at every reference from 212.5 to 287.5 MHz in 2.5 MHz steps, the least margin is 52.2° (ff −40 °C,
212.5 MHz, band 15, 7.85 MHz), from `nskmodel loopgain --trim 2` on the same runs' tables. With the table's
trim at those references the crossover spans 6.77 MHz (ss −40 °C, 285 MHz, band 3) to 14.18 MHz (ff 125 °C,
262.5 MHz, band 6), so between the rows' references ss −40 °C and ff 125 °C can sit
just outside the window; the bias current's temperature slope is the cause.

With every wire load doubled (cwire 0.3 fF, osc bench at tt 25 °C, ss 125 °C and ff −40 °C, 2026-12-22) the
same design gave 8.73 to 13.50 MHz and at least 50.56° (ss 125 °C, 287.5 MHz, band 0, trim 01): the slower
ring locks band 0 higher on its curve, where the gain is larger.
