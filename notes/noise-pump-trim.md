# Loop noise: the pump's noise taken at the reset trim

Seen in the design review's fourth round (R26): the loop noise bench took the pump's and bias's `.noise` at
the reset trim 10 (85 µA), while at ss and ff the logic picks trim 01 (70 µA) and 11 (100 µA) for the 250 MHz
lock band; the jitter figure's pump part was for a current the product doesn't run there. The model then used
that one spectrum unchanged at every lock point, whatever trim the logic had picked at each.

Cause: the bench took its trim from the characterisation's `reset_trim`, which the transistor loop runs use
(the static phase error row names the reset trim), and the model's noise table said nothing of the trim.

Fix: the bench asks the model for the trim that the logic picks for the lock band at the reference
(`nskmodel loopgain --trim auto`, which runs the RTL) and takes the pump, bias and detector decks there; the
table's comment line carries `pump_trim=` and `pump_icp_ua=`, the mean pump current of that trim at the lock
voltage. At each lock point the model scales the pump's and bias's spectra by the square of the point's
current over the table's. The transistor loop runs keep the reset trim.

Check of the square law (hand run, 2026-12-22): the tt model bench's pump deck run at all four trims, up
and dn on. The pump's noise at vctrl comes mostly from the replica sink and source (their servo sets the UP
gate, and their noise reaches vctrl through the trim's mirror ratio, power as Icp²), then from the base
sink and source (their own noise, fixed for every trim) and, at trims 10 and 11, segment b's gate switches.
Each trim's spectrum lay within −18 to +18 % of the square law's estimate from any other trim at 10 kHz,
1 MHz, 100 MHz and 1 GHz; the fitted exponents run from 1.8 to 2.7. The pump's jitter, which goes as the
square root of its spectrum over Icp, moves by at most 9 %, some 0.05 ps of its 0.3 to 0.5 ps.
