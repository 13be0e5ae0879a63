# Benches: batch ngspice ran each transient twice

Seen in the preset bench's logs (`signoff sim signoff/namskewring.toml preset --corner tt`, 2026-12-22):
each count-window deck printed its data rows and its eight measures twice and took 134 s, and the bench
took 5.0 min against its planned 3. A two-line RC deck with the same form ran its transient twice as well
(1.8 s, against 0.8 s once).

Cause: in batch mode ngspice runs a deck's `.tran` once more after the `.control` section has ended when
the deck holds a `.meas` of a waveform. The preset and ring_start decks run their transient from
`.control` and measure waveforms, so every run was made twice; the release deck, whose only `.meas` is a
parameter, ran once. The other benches end their `.control` in `quit`.

Fix: every `.control` of the preset, release and ring_start decks ends in `quit`. Preset's figures stayed
the same to the last digit (preset_error_mv 0.1024, 1.5106 and 0.0361 at tt, ss and ff), and the bench
took 2.42, 2.35 and 2.75 min (`signoff sim` runs of 2026-12-22, four to six other simulator runs on the
machine). The planted preset fault on a patched copy still read 28.71 mV at ss, in 2.43 min. The ring_start
bench read start_ok 1 at every corner and took 3.13, 2.82 and 3.00 min, against 5.9 to 6.4 min in the
clean-clone CI run of 49a3c0f.
