# sw: the unit tests took a status poll for the lock judgement

The first run of the bring-up unit tests (`make sw-test`, 2026-12-23) failed 45 checks of "lock judged after
a refusal" and one of "lock judged with CTRL wrong". Cause: the fake register device recorded the first
STATUS read that found lock, and the code reads STATUS while it waits for the reference count (for the
absent flag), after the device has locked at cycle 700 of 1026; the probe saw that read, not a judgement.
The code itself stopped at the right error in each case. Fix: the device records the last STATUS read that
found lock, the range write is checked to come before it, and a refusal is checked by the cycles the code
spent (it returns within the whole window after the first count).
