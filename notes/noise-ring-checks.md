# Ring noise: checks of the kicks and the bias points

The noise bench (`benches/noise_ring.sh`) measures the impulse sensitivity function (ISF) at one node, n0,
with charge kicks of one size, and takes `.noise` at 12 points of the cycle. These checks, run once outside CI
outside CI, test those choices. Each reran the bench's noise part in a copy of the folder of a tt model run
(`signoff sim ... model --corner tt`, 2026-12-22: band 7, vctrl 0.3471 V), as `make noise-check` does
(`scripts/noise-check.sh`), with 20 kicks 2 + 1/20 periods apart from 1.2 ns and 150 ps of settling: the
timing before the changes of the notes on the bias cycle and the run time, except where said.
ISF values are in rad/fC.

## Kick size (linearity)

A kick is a 4 ps triangle of current into n0. The node's cycle-mean capacitance is 9.3 fF, so its charge
swing is 6.5 fC.

| kick charge | share of the swing | ISF rms | ISF mean | largest shift | fit residual, rms / worst |
|---|---|---|---|---|---|
| 37.5 aC | 0.6 % | 0.04084 | −0.00948 | 0.15 ps | 0.18 / 0.90 fs |
| 75 aC (the bench's) | 1.2 % | 0.04110 | −0.01009 | 0.30 ps | 0.21 / 0.92 fs |
| 150 aC | 2.3 % | 0.04140 | −0.01055 | 0.59 ps | 0.23 / 2.0 fs |

The rms moves 1.4 % and the mean 11 % over the 4:1 range. The three fit h = d + e/q + a·q exactly, a
term that falls with the kick (a fixed timing error of the integration around each kick) and one that grows
with it (the ring's nonlinearity); its d, the ISF with neither, is 0.04100 rms and −0.01039 mean, within
0.3 % and 3 % of the 75 aC kicks. The flicker part goes with the square of the cycle mean, so the kick size
leaves it uncertain by about ±6 % (0.3 dB).

## A second node (symmetry)

Kicks of 150 aC into n3, the ISF timed from n3's own rising edge: rms 0.04142 and mean −0.01030, against
0.04140 and −0.01055 at n0 (0.05 % and 2.4 %). Again with the final bench (75 aC, kicks 1 + 13/20 periods
apart, 100 ps settling; `make noise-check ... NOISE_NODE=3` on the tt model run of 2026-12-22): rms
0.041017 and mean −0.009817 at n3, against 0.041085 and −0.009833 at n0 in that run (0.17 % and 0.16 %). The ten nodes are taken as alike, as the ring's symmetry
says (each lags the one before by a tenth of the period), and the bench measures n0 alone and multiplies
by ten.

## Settling after a kick

Edges within the settling time after a kick are left out of the fit. The 150 aC run analysed again:

| settling time | ISF rms | ISF mean | fit residual, worst |
|---|---|---|---|
| 50 ps | 0.041405 | −0.010385 | 112 fs |
| 100 ps (the bench's) | 0.041395 | −0.010499 | 12.6 fs |
| 150 ps | 0.041401 | −0.010549 | 2.0 fs |
| 200 ps | 0.041405 | −0.010557 | 0.8 fs |

From 100 ps on the rms holds to 0.02 % and the mean to 0.5 % of the 200 ps figures; the bench takes 100 ps,
which lets the kicks come 1 + 13/20 periods apart (note on the run time). The other checks here ran with
150 ps.

## Bias points

The phase noise at 1 MHz with 12 (the bench's), 16 and 20 points of the cycle, with the final bench
(`make noise-check ... NOISE_POINTS=16` and `=20` on the tt model run of 2026-12-22):

| points | total | thermal | flicker | flicker corner |
|---|---|---|---|---|
| 12 | −84.24 dBc/Hz | −85.00 | −92.20 | 190 kHz |
| 16 | −84.21 | −84.99 | −92.09 | 195 kHz |
| 20 | −84.06 | −84.84 | −91.88 | 198 kHz |

12 points read 0.2 dB low against 20, and flicker 0.3 dB, because h²·S is sharp at the node's two edges
and the points fall on or beside its peaks; the steps from 12 to 16 and 16 to 20 are not in order, so the
figure carries about ±0.3 dB from the sampling. The bench keeps 12 for its time budget (note on the run
time). The earlier timing gave the same picture (−84.30, −84.26 and −84.11 dBc/Hz).

## Which devices set the flicker part

From the tt model run's noise files (`signoff sim ... model --corner tt`, 2026-12-22, the final bench),
each device's share of ⟨h·√S⟩² at 1 kHz: the stage PMOS 67.5 %, the always-on footer 18.4 %, the latch
NMOS 8.7 %, the slvt tuning footer 2.6 %, the stage NMOS 2.2 %, the lvt tuning footer 0.4 %. The flicker
comes in through the ISF's mean, and the stage PMOS (l = 40 nm, 12 fins) is on while its node rises and
stays high, where the ISF is one-signed.
