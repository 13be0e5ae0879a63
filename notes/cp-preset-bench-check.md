# cp: preset bench check read its own figure as an error

Seen in the preset bench through the sign-off tool at tt, 2026-12-21: every count-window case reached 320 ns,
yet the bench exited 1 with "count_low_0.log failed". Cause: the check searched each log for "rror" to catch
ngspice errors, which also matches the figure it then requires, window2_error_mv; the NaN check on the saved
node voltages likewise matched the node names xnand_*. Fix: the check looks for lines starting with "error",
"fatal error", "timestep too small" and "aborted", requires the last time point at the end time, and looks for
"= nan" in the saved node voltages.
