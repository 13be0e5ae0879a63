# bias: ibias outside 30 % at the temperature ends

The plan gives ibias 20 uA within 30 % over corners. The osc bench's pump sweeps of 2026-12-22 (final ring,
first pump and filter, each condition run alone) put the trim 10 current, 40 sink fins on the pump's 8-fin
diode, at these values, which scale to ibias as 8/40:

| condition | trim 10 current at vmid | ibias |
|---|---|---|
| tt, 25 °C | 105.0 uA | 21.0 uA |
| ss, 125 °C | 115.9 uA | 23.2 uA |
| ff, -40 °C | 106.1 uA | 21.2 uA |
| tt, -40 °C | 82.6 uA | 16.5 uA |
| tt, 125 °C | 140.8 uA | 28.2 uA |
| ss, -40 °C | 70.7 uA | 14.1 uA |
| ff, 125 °C | 171.9 uA | 34.4 uA |

At the three corners ibias stays within 30 %, but the beta multiplier's current rises with temperature
(about 1.7 times from -40 °C to 125 °C on each process), so at ss -40 °C it is 33 % low and at ff 125 °C
64 % high. The local oscillator gain at lock falls as the current rises (hot rings lock lower in their S
curve), which takes back part of it, yet a pump trim chosen from band and reference alone still sees the
same cell at ss -40 °C and ff 125 °C with loop gains 1.6 apart. The reference is not changed here; the
loop was sized with this spread counted (see "Loop gain sizing from the measured oscillator gain"), which
leaves the crossover within 7.8 to 13.0 MHz at 212.5, 250 and 287.5 MHz, but at ss -40 °C and ff 125 °C
only within about 6.9 to 14.2 MHz at references between those (loop gain computed from the same tables, not
a bench figure). A reference with a flatter temperature curve would widen that margin; none was tried.
