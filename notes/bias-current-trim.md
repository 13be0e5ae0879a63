# bias: ibias twice its target

The first beta multiplier (Rcore = 3.3 kohm) gave 45 uA at tt and 38 uA at ss in the start-up run (bias with
pump and filter, 2026-12-21), so the pump drew 0.69 mW at trim 10. The core runs in moderate inversion,
where the current falls faster than 1/R, and the first value came from the weak-inversion formula.
Rcore is now 6.0 kohm, which gives about 20 uA at tt, ss and ff.
