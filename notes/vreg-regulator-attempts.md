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

## Design 5: unity feedback, an NMOS pair at the rail's level, the pass gate driven directly

The sixth round of the design review (R36, R38, R48, R49) set new budgets: at most 2 ps rms from the rail
(about 7 nV/rtHz at the 30 nm ring's 14 GHz/V), 0.6 mW at tt, and the rejection that the pushing on the
rail asks for (note *The regulated rail's sums: floor, pushing on it, the phase buffers' path, rejection and
noise*: −34.4, −34.9 and −30.9 dB near 6 MHz at tt, ss and ff). The rail is 0.85·vdd, 28 mV above the 30 nm
ring's floor at ss. The sizes were searched in scratch runs of 2026-12-25 in ngspice, with the corner headers
that signoff writes, vreg driving a load that draws 0.5 (tt), 0.32 (ss) or 0.8 mA (ff) times (vring/0.6 V)^2.6
(band 0 of the 30 nm ring, its current and dynamic resistance); the loop gain by a 1 MH inductor that closes
the loop at DC and a 1 F capacitor that injects the test signal at the feedback input; `.ac` from vdd, `.noise`
at vring, and a 0.1 mA load step of 50 ps edges.

- First form: design 4's PMOS pair and drive stage, with vring and the reference shifted down to the pair by
  two matched NMOS source followers in place of the divider. With lvt followers of 8 fins the followers' gain
  was 0.62 and the pair ran in triode at ss (sources at 0.38 V, drains at 0.31 V), 3.9 dB of loop gain; slvt
  followers of 64 fins brought 29.7 dB, but the mirror then left the pair 0.1 V and the noise stayed at 12 to
  18 nV/rtHz. Dropped.
- An NMOS pair whose inputs sit at vring's level, a PMOS mirror from vdd, and the mirror's output on the pass
  gate: no level shift and no drive stage, and the gate follows vdd through the mirror. Its first netlist had
  the inputs swapped, a positive feedback that left the pass device full on (vring 0.65 V at ss).
- Sized: more tail current lowers the noise and raises the gate's pole, so the phase margin grows with it;
  the mirror at the tail's fins and 40 nm puts its diode's vsg within 40 mV of the pass device's, which
  took the rejection at 5 MHz from −38 to −43 dB at ss (mirror at three times the fins and 80 nm, against
  equal fins at 40 nm, pass 2400 fins); the pass device's fins trade rejection against margin:

| tail fins, pass fins | margin tt / ss / ff | vdd to vring at 5 MHz, tt / ss / ff | noise at 10 MHz, tt / ss / ff |
|---|---|---|---|
| 128, 800 | 58 / 66 / 58° | −31.5 / −31.7 / −28.4 dB | 3.8 / 5.3 / 2.9 nV/rtHz |
| 128, 1600 | 37 / 54 / 35° | −43.2 / −39.4 / −37.5 dB | 3.9 / 5.3 / 2.9 nV/rtHz |
| 192, 1200 (committed) | 51 / 65 / 49° | −37.7 / −36.3 / −33.5 dB | 3.2 / 4.4 / 2.4 nV/rtHz |
| 192, 1600 | 43 / 61 / 41° | −43.1 / −39.3 / −37.4 dB | 3.2 / 4.4 / 2.4 nV/rtHz |

Design 5 (`analog/vreg.sp`, tail 192 fins, pass 1200 fins, 27 pF of MOS decoupling at tt) in the same scratch
runs:

| corner | loop gain at 5 MHz, crossing, margin | vdd to vring at 1 / 5 / 30 / 100 MHz, largest above 1 MHz | noise at 1 / 10 / 100 MHz | 0.1 mA step | standing current |
|---|---|---|---|---|---|
| tt | 33.7 dB, 691 MHz, 51° | −33.6 / −37.7 / −37.9 / −37.7 dB, −30.6 dB | 5.0 / 3.2 / 3.1 nV/rtHz | 0.62 mV, rebound 7 % | 0.70 mA |
| ss | 28.1 dB, 410 MHz, 65° | −34.0 / −36.3 / −36.4 / −35.9 dB, −31.5 dB | 5.9 / 4.4 / 4.3 nV/rtHz | 1.56 mV, rebound 2 % | 0.53 mA |
| ff | 35.5 dB, 903 MHz, 49° | −30.2 / −33.5 / −33.7 / −33.7 dB, −29.6 dB | 4.8 / 2.4 / 2.3 nV/rtHz | 0.33 mV, rebound 7 % | 0.95 mA |

At tt it adds 0.49 mW of standing current and 0.05 mW across the pass device: 0.54 mW against the 0.6 mW
budget. Its rejection meets the sums' −34.4, −34.9 and −30.9 dB by 3.3, 1.4 and 2.6 dB; its noise is under
the 7 nV/rtHz from 1 to 100 MHz at every corner; its margin and step meet the plan's 45° and 10 %. Below 1 MHz
the reference's 2 Mohm filter resistor sets the noise (35 to 38 nV/rtHz at 100 kHz), where the PLL's loop
takes it out. What it does not show yet: the rail carrying the transistor ring (below, `make vreg-char`), the
model's full integral of its noise, and the supply row with the phase buffers' path moved onto vring.

### Design 5 with the ring (make vreg-char)

`signoff sim ... vreg_char` at each corner, 2026-12-25, design 5 carrying the ring as built (40 nm stages,
on vring here) with phbuf and the sampler pins. The bench's small-signal load had been the whole supply current
over the rail, which with design 4's 40 uA of standing current was the ring's; with design 5's 0.5 to 0.95 mA
it would be three times the ring's, so the bench now measures the ring's own current through a 0 V source and
sizes the resistor from it:

| corner | vring, band 0 top / band 15 bottom | dip at ring_start's release | ring's band-0 current | vdd to vring at 1 / 5 / 100 MHz, largest above 1 MHz | noise at 1 / 10 / 100 MHz |
|---|---|---|---|---|---|
| tt | 0.5974 / 0.5977 V | 2.0 mV | 0.256 mA | −35.4 / −49.7 / −52.3 dB, −35.8 dB | 5.1 / 3.2 / 3.2 nV/rtHz |
| ss | 0.5710 / 0.5716 V | 2.0 mV | 0.168 mA | −36.1 / −41.3 / −40.8 dB, −36.8 dB | 6.0 / 4.5 / 4.3 nV/rtHz |
| ff | 0.6259 / 0.6262 V | 2.0 mV | 0.419 mA | −32.5 / −44.2 / −47.2 dB, −33.5 dB | 4.9 / 2.4 / 2.4 nV/rtHz |

A resistor at the ring's static V/I has 2.6 times the ring's dynamic resistance and the 40 nm ring draws a
half to two thirds of the 30 nm ring's current, so these transfers are kinder than the scratch runs' load
above (−37.7, −36.3 and −33.5 dB at 5 MHz); the ring's own transfer comes from the `.ac` with the ring held at
its bias points (benches/supply_lib.sh) once the 30 nm ring is on vring. The dip at the release is a tenth of
the plan's 20 mV, and band 0 to band 15 moves the rail by under 1 mV.
