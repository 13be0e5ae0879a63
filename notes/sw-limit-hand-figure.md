# sw: a hand figure of the count limit at 100 MHz

The same first run of the bring-up unit tests (2026-12-23) failed the check of the count limits at reg_clk
100 MHz: the code gave 2172 to 2948, the test expected 2172 to 2947. Cause: the test's figure was worked by
hand from 1024 x 287.5 / 100 = 2944 instead of the refused 288.0 MHz: H = ceil(1024 x 288.0 / 100) - 2 =
ceil(2949.12) - 2 = 2948. The code was right; the sweep over every reg_clk from 10 to 200 MHz in 1 kHz steps
had passed. Fix: the test holds 2948.
