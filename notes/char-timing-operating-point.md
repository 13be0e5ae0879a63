# Characterisation: the detector and divider run found no operating point

Seen in the model bench through the sign-off tool at ff, 2026-12-22, with the pump's mirror fault applied
(tests/faults/circuit_pump_diode_fins.patch): the run of reference buffer, detector, pump, filter, bias and
divider stopped before its first time point with "Transient op failed, timestep too small; trouble with
node xrefbuf.mid" after gmin and source stepping failed. The same deck had started at tt, ss and ff without
the fault, so the run measured nothing at ff and the model's rows were not measured, for a reason unrelated
to the fault.

Cause: the detector's latches and the divider's dynamic stages give the operating point more than one
solution, and whether Newton's method finds one depends on small changes elsewhere in the circuit.

Fix: the run starts from 0 V (`uic`) with the supply ramped in 0.1 ns, the detector held by pfd_en and the
divider by div_rst until 0.3 ns, as the ring runs do. At ff with the fault it then ran in 18 s and gave the
same reset pulse and delays as the operating-point start without the fault, within 0.05 ps.
