# Regulator: four designs against the supply row

The supply row asks for at most 1 ps of output edge movement per mV of supply tone. Through the loop's error
transfer this means vring may pass at most about −30 dB of vdd near 5 MHz at tt and −37 dB at ss (note *The
ring's supply pushing and the headroom it leaves*). Each design below was run into a behavioural load that
draws the ring's current as 0.18 mA (ss), 0.3 mA (tt) or 0.5 mA (ff) times (vring/0.6 V)^2.6, which is the
ring's dynamic resistance near 600 Ω. Each run did a `.ac` from vdd, a 30 % load step and, for the last two
designs, a `.noise` at vring. These were scratch runs of 2026-12-23 in ngspice, with the corner headers that
signoff writes.

| design | pass device and drop | vdd to vring near 5 MHz | what limited it |
|---|---|---|---|
| 1: NMOS-input amplifier with a PMOS mirror, reference 0.945·vdd | slvt, 300 to 600 fins, about 40 mV | −7 to −11 dB (tt) | The pass device is in triode (gm/gds about 1). The amplifier's PMOS loads left its inputs, near vdd, no headroom. |
| 2: PMOS-input amplifier on halved inputs (feedback divider 0.5), reference 0.4325·vdd | rvt, 150 fins, 90 mV | −25 dB (tt), −16 dB (ss), −28 dB (ff) | The pass gate is referred to vss, so all of vdd's ripple reaches the pass device's vsg. The loop gain (about 50) then leaves −25 dB. |
| 3: as 2, with a drive stage: an NMOS copying the amplifier's output pulls a PMOS diode from vdd that mirrors 1:20 into the pass device | rvt, 1600 fins, 90 mV | −27 dB (tt), −17 dB (ss), −29 dB (ff) | The amplifier's gain falls at 125 °C. |
| 4 (committed): as 3, with the mirror and drive at 24 fins | rvt, 1600 fins, 90 mV | −34 dB (tt), −25 dB (ss), −40 dB (ff) | The amplifier's gain at ss is one limit. Its noise is the other (below). |

Design 4 is `analog/vreg.sp`. With 27 pF of MOS decoupling at tt it has no peaking above −21 dB up to 1 GHz.
It settles from a band change within 0.5 mV and a few nanoseconds.

## Noise

Design 4 with a 0.2 pF feedback divider put 50 nV/√Hz on vring at 1 MHz, most of it the divider's 25 kΩ. The
divider is now held flat by 10 pF, which leaves the amplifier's pair and mirror: 29 nV/√Hz at tt and
43 nV/√Hz at ss, flat to about 100 MHz. Above the loop's crossover, the output's phase is the integral of
K_push·v_n. Above 8 MHz that gives σφ² ≈ (K_push·v_n)² / 8 MHz, about 2.5 ps rms at tt (K_push 6 GHz/V) and
5 to 6 ps at ss (K_push 8 to 11 GHz/V). That is a hand estimate, and it would break the specification's jitter
row at ss. The model bench at tt, with the ring held at its bias points on vring, took the regulator's noise
into its table and printed a jitter of 264 ps. That run used the 0.2 pF divider (`signoff sim ... model`,
scratch run t1_model_tt of 2026-12-23). A figure that far above the hand estimate has not been explained; one
possible cause is the noise tool taking a source that all ten nodes share as if each node had its own.

Four times the amplifier's current (tail 100 µA, pair 48 fins) lowers the noise to 15 to 20 nV/√Hz. It also
lowers the amplifier's gain, and the rejection falls to −24 dB at tt and −14 dB at ss. Half that current is in
between. So, within the power budget, this amplifier cannot meet the supply row and keep the jitter row. A
lower-noise amplifier, or a reference and feedback that need no divider, is the next step. It is not built.

## Design 4 with the ring (make vreg-char)

`benches/vreg_char.sh` runs the committed vreg carrying the ring as it is built today (40 nm stages), with
phbuf and the sampler pins. The rail is 90 mV under vdd, so band 0 at ss reaches only 4.0 GHz on it. The
transfer and noise come from vreg driving a resistor that draws the ring's band-0 current at the settled rail.
These are the runs of `signoff sim ... vreg_char` at each corner, 2026-12-23, with the bench and vreg as
committed:

| corner | vring, band 0 top / band 15 bottom | dip at ring_start's release | vdd to vring at 5 MHz | at 100 MHz | largest above 1 MHz | noise at 10 MHz |
|---|---|---|---|---|---|---|
| tt | 0.6044 / 0.6048 V | 15.9 mV | −33.6 dB | −31.3 dB | −20.8 dB | 29.1 nV/√Hz |
| ss | 0.5745 / 0.5755 V | 18.7 mV | −22.9 dB | −22.8 dB | −22.8 dB | 43.9 nV/√Hz |
| ff | 0.6346 / 0.6349 V | 14.6 mV | −39.7 dB | −37.3 dB | −18.3 dB | 19.9 nV/√Hz |

Load regulation from band 0 to band 15 is under 1 mV, and the dip at ring start is within the plan's 20 mV.
The rejection at ss is 14 dB short of the −37 dB that the supply row needs there.
