# cp: static phase error under threshold mismatch, by device group (design review R25)

Seen in the design review's fourth round (R25): at ss, 14 seeds of threshold mismatch (12 mV over the root
of the fins) on pump, detector and reference buffer moved the closed loop's static phase error from −2.3 ps
to −23.1..+12.1 ps, one seed over the 20 ps row, and the pump's own sources, sinks and switches set most of
it.

## How it was measured

A quick deck, run by hand with ngspice 45 on 2026-12-22 and not kept: bias and pump at the spur bench's lock
voltage and trim (tt 0.3471 V, trim 10; ss 0.3055 V, trim 01; ff 0.3515 V, trim 11), vctrl held by a source.
Seeds 0 to 29; each device's draw is fixed by the seed and the device's instance name, so a group run
holds the same draws as the run with every group.

- DC: up and dn both steered to vctrl, the state of the reset pulse; the net current ΔI into vctrl gives
  the error t_rst·ΔI/I, with t_rst the pfd_pulse deck's reset pulse at that corner and I the cp_dc deck's
  current at that trim.
- Transient, ss only: reference buffer, detector and pump, ref and fb from one source through two
  reference buffers; the net charge Q into vctrl over one reference cycle gives Q/I. It agreed with the DC
  figure within 10 % for three seeds of the replica alone (−4.34, +13.1, −3.4 ps against −4.57, +12.0,
  −3.71 ps).

Sign: positive is net charge into vctrl. σ is over the 30 seeds; worst is the largest magnitude.

## Before: which devices set it (DC, ps)

| group | tt σ | tt worst | ss σ | ss worst | ff σ | ff worst |
|---|---|---|---|---|---|---|
| replica (source, sink, its two steering devices) | 4.98 | 11.71 | 5.12 | 12.03 | 4.48 | 10.77 |
| sinks | 1.80 | 3.78 | 2.26 | 7.44 | 1.55 | 3.00 |
| sources | 1.94 | 5.17 | 1.82 | 4.61 | 1.63 | 4.58 |
| amplifiers (servo, follower, their bias leg) | 0.46 | 1.25 | 1.00 | 2.97 | 0.30 | 0.80 |
| steering switches | 0.01 | 0.10 | 0.02 | 0.44 | 0.00 | 0.05 |
| mirror diode | 0.00 | 0.09 | 0.01 | 0.43 | 0.00 | 0.05 |
| decode and steering gates, segment gates | 0.00 | 0.09 | 0.00 | 0.42 | 0.00 | 0.05 |
| preset switch | 0.00 | 0.09 | 0.00 | 0.41 | 0.00 | 0.05 |
| bias block | 0.01 | 0.11 | 0.03 | 0.45 | 0.00 | 0.05 |
| every group | 4.48 | 12.23 | 5.18 | 15.76 | 4.42 | 12.56 |

t_rst was 60.2, 90.8 and 41.1 ps at tt, ss and ff; the matched figures were +0.09, +0.41 and +0.05 ps.
At ss the replica holds 74 % of the variance, the sinks 14 %, the sources 9 %, the amplifiers 3 %. The
transient at ss with every group of pump, bias, detector and reference buffer: σ 5.75 ps, −10.06 to
+17.88 ps (matched +0.90 ps).

Reading: the servo sets every UP current from one replica of 8 sink and 12 source fins (20 uA), so the
replica's mismatch reaches every trim whole; the mirror diode is common to the replica and the sinks and
cancels; the switches, gates, preset switch and bias move the current by nothing that shows. The 40 nm
sources and sinks ran at a gm/Id of 13.3 /V (sink fin, ss) to 22.4 /V (ff), so 1 mV of threshold moved the
current by 1.3 to 2.2 %.

## Attempts

For one lvt fin at ss, at the current a fin of the 40 nm design (hand runs of a one-fin deck): the
sink's gm/Id falls from 13.3 /V at 40 nm to 8.3 /V at 160 nm and 5.6 /V at 320 nm, its gate rising from
0.325 to 0.431 and 0.523 V; at half that current a fin it is 11.7 /V at 160 nm and 8.8 /V at 320 nm. At a
given current the fins alone change nothing in this regime (twice the fins at the same length raise gm/Id by
the root of two, which the root of two fewer millivolts cancels); the length does.

1. Sources, sinks, replica and diode 160 nm long at their old fins, replica 40 uA (16 sink, 24 source fins):
   σ at ss 5.18 → 2.72 ps (DC), but the cp_dc deck at ss read 10.1 % UP/DN mismatch and a span of
   0.227–0.439 V under 5 %, inside the 0.20–0.465 V window: failed (`notes/cp-long-channel-headroom.md`).
2. 160 nm at twice those fins: span 0.169–0.516 V at ss, σ 2.70 ps: the headroom back, no gain in σ.
3. 320 nm at four times the 40 nm fins (sinks 96 + 16/40/24, sources 144 + 24/60/36, diode 32, replica 64
   sink and 96 source fins at 40 uA): span 0.166–0.520 V at ss, σ 2.01 ps (DC, the old 90.8 ps pulse).
   Kept. The servo's offset is then the largest share after the replica and the sinks (0.82 ps of σ at
   ss with the old pulse).

The detector's reset pulse (pfd_pulse deck, hand runs on copies of the detector):

| detector | ss | ff | ss/ff | gain copy's error at ss |
|---|---|---|---|---|
| before: two long rvt and three rvt inverters | 90.8 ps | 41.1 ps | 2.21 | 0.40 ps |
| a. the five delay inverters slvt | 68.6 ps | 33.2 ps | 2.07 | 1.28 ps |
| b. as a, reset NAND4 and enable NAND slvt too | 52.9 ps | 27.5 ps | 1.92 | 3.07 ps |
| c. as b, delay an slvt inverter, 16 kohm, a 4-fin slvt gate, two slvt inverters | 53.9 ps | 41.0 ps | 1.31 | 2.98 ps |
| d. as c with rvt NAND4 and enable NAND, 12 kohm (kept) | 65.5 ps | 41.4 ps | 1.58 | 1.57 ps |

b and c bent the detector's gain at ss (`notes/pfd-narrow-pulse-gain.md`). In d the RC stage's resistor
follows rscale but the slvt gate holds 0.48, 0.62 and 0.86 fF at ss, tt and ff, so the stage is slowest where
the inverters are fast; ff keeps its 41 ps, over the 30 ps the pump needs to turn fully on, and tt goes from
60.2 to 49.9 ps.

## After (DC, ps; t_rst 49.9, 65.5 and 41.4 ps)

Quick deck on commit 22506ba, 2026-12-23 (the same figures within 0.01 ps as on 529bb14, before the
amplifier tails went back to 10 uA, `notes/cp-amplifier-tail-length.md`):

| group | tt σ | tt worst | ss σ | ss worst | ff σ | ff worst |
|---|---|---|---|---|---|---|
| replica | 1.28 | 2.88 | 1.16 | 2.59 | 1.41 | 3.25 |
| sinks | 0.68 | 1.43 | 0.76 | 2.42 | 0.72 | 1.42 |
| sources | 0.68 | 1.79 | 0.56 | 1.32 | 0.71 | 1.98 |
| amplifiers | 0.33 | 0.84 | 0.59 | 1.57 | 0.26 | 0.68 |
| switches, diode, gates, preset, bias | ≤ 0.02 | ≤ 0.09 | ≤ 0.02 | ≤ 0.09 | ≤ 0.01 | ≤ 0.03 |
| every group | 1.28 | 3.21 | 1.45 | 3.95 | 1.52 | 4.00 |

The transient at ss with every group of pump, bias, detector and reference buffer, on commit 529bb14: σ
2.49 ps, −4.02 to +6.13 ps (matched +0.41 ps), against σ 5.75 ps and a worst of 17.88 ps before. With the pump matched and
the old detector, the detector and reference buffers alone gave σ 1.28 ps, worst 2.83 ps.

The cp_dc deck's span of under 5 % UP/DN mismatch at trim 10 still holds the control window at every
corner and both temperature ends (hand runs of the deck, 2026-12-23): the least margin is at ss and
125 C, 0.497 V at the top against the window's 0.465 V (0.544 V before); at the bottom it is ff and 125 C,
0.163 V against 0.20 V.

The replica at 40 uA adds 20 uA to the pump's supply current. The pump currents at vmid moved by −1.2 % (ff)
to −2.7 % (ss) at trim 10 (tt: 87.7 against 89.1 uA); cp_dc deck, 2026-12-22.

## After, on the offset bench

`signoff sim signoff/namskewring.toml offset --corner X`, 2026-12-23, after merging the bench, on commit
22506ba (30 seeds, each from its operating point; before: the bench's runs on the pump and detector of
commit 40b8ea2, from the page *Detector offset: static phase error with mismatch*):

| corner | trim | matched | mean | sigma | worst (seed) | before: sigma, worst | bench time |
|---|---|---|---|---|---|---|---|
| tt | 2 | −1.15 ps | −1.70 ps | 2.56 ps | 6.79 ps (11) | 7.43 ps, 18.22 ps | 2.00 min |
| ss | 1 | −1.12 ps | −1.86 ps | 2.37 ps | 7.03 ps (10) | 7.05 ps, 16.95 ps | 1.62 min |
| ff | 3 | −0.93 ps | −1.58 ps | 2.55 ps | 6.32 ps (11) | 6.62 ps, 14.30 ps | 2.27 min |

The bench times are with one to three other ngspice runs on the machine. Its group run at ss
(`make offset-groups CORNER=ss`, 2026-12-23, the same commit):

| devices drawn | worst | mean | sigma | share of the variance | before: sigma, share |
|---|---|---|---|---|---|
| all | 7.03 ps | −1.86 ps | 2.37 ps | 100 % | 7.05 ps, 100 % |
| pump: mirror, sources, sinks, switches, replica, decode, switch drivers | 6.23 ps | −1.81 ps | 2.05 ps | 74.9 % | 6.94 ps, 96.9 % |
| pump's servo and follower with their bias leg | 2.92 ps | −1.70 ps | 0.54 ps | 5.2 % | 0.85 ps, 1.5 % |
| detector and reference buffer | 3.87 ps | −1.30 ps | 1.26 ps | 28.4 % | 1.25 ps, 3.1 % |
| bias | 1.66 ps | −1.52 ps | 0.07 ps | 0.1 % | 0.04 ps, 0.0 % |

Against the closed loop (`make offset-loop CORNER=ss`, 2026-12-23, the same commit: the spur bench's loop
with each seed's alter lines, the error averaged from 149 to 197 ns): seed 10 (worst) −7.03 ps on the bench
and −7.10 ps in the loop, seed 22 (median) −1.84 and −2.34 ps, seed 24 (best) +0.03 and −0.59 ps.

The shares are each group's variance over the whole run's and need not add to 100 %. Every corner
meets the 20 ps row by some 13 ps; the pump's own devices still set three quarters of the spread, the
detector and reference buffers most of the rest. Against the architecture's budget of 6 ps for pump
mismatch times the reset pulse, the pump group's sigma is 2.05 ps at ss and its worst seed 6.23 ps, just
over it.
