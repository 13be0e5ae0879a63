# Rotator spacing: the first cycle after a seed's start against the second

Design review R45 asked whether the rotator session's seeds, each started from the no-mismatch run's state
with its own mismatch switched on at the start, could be read on their first cycle. The full transient of
`make rot-spacing` (2026-12-24, seeds 1 to 10 at tt, ss and ff, the design of aa5396b) holds code 0 for the
first four periods of every seed and reads the ten rotated outputs' spacings on the first whole cycle after
the start and again one period later; the figures are read on the second.

| corner | largest difference on one spacing, first cycle against second | rms over the 100 spacings | worst \|spacing − T/10\|, first cycle | the same, second cycle |
|---|---|---|---|---|
| tt | 0.014 ps | 0.005 ps | 2.007 ps | 2.014 ps |
| ss | 0.009 ps | 0.003 ps | 2.580 ps | 2.579 ps |
| ff | 0.021 ps | 0.006 ps | 2.148 ps | 2.143 ps |

The first cycle is within 0.021 ps of the second on every spacing, against the pr period 3 to 4 ps short on
the first cycle that the first cell's session recorded at ss (note *Phases bench's rotator session: seeds that
started inside the rotator's own transient*): the start from every node's voltage at code 0 (`wrnodev`) and
the read from a quarter period before the edge that the first n0 edge makes, after the rotator's lag, leave
no start transient that the figure can see. The session still reads every code after its first cycle.

In CI the session's figure (`rot_spacing`) comes from per-device sensitivities (`benches/rot_spacing.sh`),
whose cell deck reads code 0 on its second cycle, and each seed's ring node edges from the phases bench's own
seed run, read on its first cycle within 0.03 ps of the cycles after it (note *Phases: the first cycle of a
seed run started too close to the start*).
