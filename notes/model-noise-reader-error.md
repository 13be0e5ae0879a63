# Model: a negative noise value was caught by the wrong check

Planted slips in a copy of the model, each run through the unit tests (2026-12-22), showed what the noise
tests catch. The noise transfer to the detector without N, the oscillator's phase integral 2π·Kvco/s without its 2π, the
oscillator's table not scaled to the lock frequency, the worst lock point picked as the best, the rms phase
turned into time at the reference instead of the output, the detector's timing not squared into phase,
R1's divider taken as 1, the trapezoid doubled, the oscillator low-passed instead of high-passed, and
spectra interpolated linearly instead of as power laws: each failed one or more tests.

One slip passed: the reader's own test for a negative value loosened to −1. The value was still refused, by
the spectrum's constructor, but as a `std::invalid_argument` with no file or line in it, which the generic
"throws" test accepted. Cause: a refusal deeper down reached the caller as another kind of error than the
table errors, and the test did not tell the kinds apart. Fix: the reader turns the constructor's refusal into
a `TableError` naming the file and column, and the garbled-table tests now require a `TableError`. With the fix,
a loosened reader check is still caught by the constructor, now as a `TableError`: the constructor is a second
check on purpose.
