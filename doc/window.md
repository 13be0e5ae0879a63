# Pulse-width window: the lock's narrow pulses and the cut on a lone DN pulse

Design review R24 asks that lock be read from a run of narrow detector pulses, a pulse being narrow when it
has ended one window after it started; R23 asks that, in lock, a DN pulse that outlasts the window with no
reference edge turn the pump off until the next reference edge. The leaf `pwin` (`analog/pwin.sp`) does
both; the `window` bench (`benches/window.sh`) judges it at every corner. The project rows are
`window_margin` (min 0 ps), `window_slip` (max 64 cycles) and `window_cut` (min 1). The slip row's 64 cycles is the
design review's bound on one side of lock; a slip sweeps the error through the whole window, fdiv lagging
then leading, so its pulses read narrow for up to twice that, and the logic's lock needs a run of 160 narrow
pulses (note *logic: a run of 64 narrow pulses let a 0.1 % slip read lock*).

## The circuit

`.subckt pwin up dn ref_clk en hold pfd_en wide vdd vss`, wired in `analog/pll.sp` between the detector's
outputs and its enable (`pfd_en = en AND NOT cut`).

- **Tap.** up and dn each drive one 1-fin inverter, so the detector sees the same load on both; a NAND gives
  any = up OR dn, and a NOR gives dn alone (dn AND NOT up).
- **Window.** A latch of two NORs, set by any and cleared once anyd is high and any low, holds any high for at
  least a window; five inverting stages, each a 2-fin slvt inverter into three times the detector's reset
  delay resistance (37 kΩ into the same 4-fin, 100 nm slvt gate), and an output inverter delay it to anyd. The RC is slowest where
  the gates are fast, so the window follows the reset pulse over the corners as the detector's reset
  delay does. The latch is there because the line loses a 40 ps pulse (note *pwin: the window line still
  lost the reset pulse at ff*).
- **Window flip-flop** (`DFFHQNx1_ASAP7_75t_R`): CLK = anyd, D = any; wide = NOT QN through a 2-fin inverter.
- **Cut latch** (three hand NAND gates): set when anyd is high while dn is on alone; cleared, reset winning,
  for about 40 ps after each rising ref_clk edge (ref_clk against a copy delayed by two short RC stages) and
  while hold is low. Its complement gates the detector's enable. The first design used the kit's
  `DFFASRHQNx1_ASAP7_75t_R` here and eleven 12 kΩ stages in the line; with them the whole transistor loop
  deck ran a third slower (note *pwin: the window's cost in the loop decks*).

A DN pulse that is still on one window after it started, with no reference edge, sets the cut: the
detector is held reset (up and dn low, pump off) until the next rising ref_clk edge clears it, and that
edge is lost to the detector. On the first design (the kit's flip-flop for the cut) the path from anyd to
the detector's reset took about 115 ps at ff, 155 ps at tt and 215 ps at ss (the cut DN pulses of the window
runs, 2026-12-23), so such a pulse ended about that long after the window; that path was not measured again
with the latch, which has fewer stages in it. A pulse whose reference edge comes within a few ps of the window may set the cut
after that edge; the cut then holds until the next reference edge, and that cycle's edges are lost (seen
at ss in a hand run of a 250 ps lead on the first design, 2026-12-23; not run again on the latch).

## What the bench runs

`benches/window.sh`, one run a corner, with `benches/window_deck.sh` (shared with the model bench's
characterisation, which writes the mean of the two windows as `pfd_window_ps` to `blocks.csv`):

- **Deck.** refbuf, pfd and pwin as `analog/pll.sp` wires them, each detector output loaded by a 4+4-fin
  inverter (the pump's largest switch gate), en high from 0.3 ns, hold high. ref_in comes through 1 kΩ and
  fb from a kit `INVx1_ASAP7_75t_R`, both with 25 ps 0–100 % edges, as in the offset bench. One offset a
  reference cycle of 1 ns; 5 ps maximum step (note *Window bench: timestep too small at the reference buffer*).
- **Thresholds.** fb lags ref by 110 to 270 ps in 40 ps steps; across the pair where wide flips, three fine
  lag cycles 10 ps apart, and a lead deck of the pair and the same three steps. A window is the mean pulse
  width (up OR dn at vdd/2) of the last narrow and the first wide cycle, placed within 5 ps. The offset-0
  cycle that opens the lag deck gives the reset pulse (the shorter of up and dn).
- **Cut.** 600 ps lead at hold high and at hold low, then an offset-0 cycle (1.25 ns cycles). cut_ok is 1
  when the pulse at hold high has no UP pulse and a DN pulse at least 20 ps shorter than at hold low, the
  hold-low cycle has its UP pulse, and the last narrow lead cycle keeps both pulses; the offset-0 cycle
  after the wide one must read narrow (the lock's pulse clocks the window flip-flop).
- **Figures.** reset_pulse_ps, window_lead_ps, window_lag_ps, widest_lock_ps (reset pulse + 20 ps, the
  static phase error limit, + 100 ps, the reference step in lock), lock_margin_ps (least window less
  widest_lock), slip_cycles ((widest window − reset pulse) / 4 ps, the growth a cycle of a 0.1 % slip at
  250 MHz), cut_ok. A sweep with no threshold prints slip_cycles = 1000 and lock_margin_ps = −1000.

## Figures

`signoff sim signoff/namskewring.toml window --corner tt|ss|ff`, 2026-12-23, on the circuit as it is (five
37 kΩ stages, the cut latch):

| corner | reset pulse | window lead | window lag | widest in lock | margin | slip cycles | cut_ok | run |
|---|---|---|---|---|---|---|---|---|
| tt | 45.6 ps | 234.2 ps | 230.5 ps | 165.6 ps | 64.9 ps | 47.2 | 1 | 0.47 min |
| ss | 57.3 ps | 268.6 ps | 265.1 ps | 177.3 ps | 87.8 ps | 52.8 | 1 | 0.40 min |
| ff | 39.3 ps | 226.3 ps | 223.2 ps | 159.3 ps | 63.9 ps | 46.8 | 1 | 0.67 min |

The first design (eleven 12 kΩ stages, the kit's flip-flop for the cut) read 234.1 / 230.8, 278.7 / 275.0
and 216.5 / 213.1 ps at tt, ss and ff (same bench, 2026-12-23).

The reset pulse here is the overlap of up and dn with this bench's sources and loads; the pfd_pulse bench's
49.9 ps (tt) is the up width between two matched reference buffers.

The model bench's characterisation (the same decks, the reset pulse from its own timing deck) writes the
mean of the two windows as `pfd_window_ps`: 232.37, 266.86 and 224.76 ps at tt, ss and ff, its
characterisation taking 4.1, 3.8 and 4.3 min in all (`signoff sim signoff/namskewring.toml model --corner
tt|ss|ff`, 2026-12-23, three at once). The model's detector samples each pulse at that window and cuts a lone
DN pulse there while hold_en is high, and the logic bench's tables (`make logic-tables`) carry the same
values.

The planted fault `tests/faults/window_undelayed_clock.patch` (the window flip-flop clocked by any) found no
threshold at tt: slip_cycles = 1000, lock_margin_ps = −1000, cut_ok = 0 (`signoff sim ... window --corner
tt` on a patched copy of the circuit as it is, 2026-12-23).
