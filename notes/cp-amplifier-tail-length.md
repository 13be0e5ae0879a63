# cp: amplifier tails mirrored from a diode of another length

Seen in a hand run of bias and pump at tt (operating point, 2026-12-22) after the pump's mirror diode went
from 40 to 320 nm (`notes/cp-offset-mismatch.md`, attempt 3): the pump drew 214 uA from its supply against
173 uA before, where the replica's step from 20 to 40 uA explains 20 uA.

Cause: the servo's and follower's NMOS tails and the bias leg of their PMOS tails take their gate from the
mirror diode's line, and stayed 40 nm long. At the 320 nm diode's gate voltage (0.352 V against 0.326 V at
tt) a 40 nm fin carries more than the 2.5 uA its size assumed: the extra 21 uA puts the amplifiers' 70 uA
of tails and bias leg about 30 % high, by a ratio that moves with the corner.

Fix: the tails and the bias leg are 320 nm at four times their fins, the diode's length and current a fin:
the pump then draws 192 uA, the old 173 uA and the replica's 20 uA.
