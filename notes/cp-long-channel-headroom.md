# cp: longer sources and sinks at the same fins ran out of headroom at ss

Seen in the cp_dc characterisation deck (`signoff sim signoff/namskewring.toml cp_dc --corner ss`,
2026-12-22), on the first attempt against the static phase error with mismatch (design review R25): the
sources, sinks, replica and mirror diode went from 40 to 160 nm at their old fins, the replica to 40 uA. The
UP/DN mismatch at trim 10 rose to 10.1 % over the control window, and the span where it stays under 5 % shrank
from 0.140–0.544 V to 0.227–0.439 V, inside the window of 0.20–0.465 V at ss. The threshold-mismatch
spread had halved (quick deck, `notes/cp-offset-mismatch.md`, attempt 1).

Cause: at the same current a fin, four times the length raised each device's overdrive (a sink fin's gate
from 0.325 to 0.431 V at 2.5 uA, ss), and the saturation voltage with it, on both rails where only some
60 mV were left.

Fix: more fins at the longer length, so the current a fin falls with the length. At the same length the
fins alone buy nothing against mismatch (attempt 2: twice the fins at 160 nm left the spread at 2.70 ps
against 2.72 ps); the length does. The pump keeps 320 nm at four times the 40 nm fins, whose span at ss
is 0.166–0.520 V.
