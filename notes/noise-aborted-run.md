# Loop noise: a noise run that stopped read as finished

Seen in the loop noise bench run outside CI at tt, 2026-12-22: the filter's `.noise` named its held vctrl source
as the input, which had no AC value. ngspice printed "Noise input source vc has no AC value", "noise
simulation(s) aborted" and "no such plot named noise1", wrote no sweep, and exited with status 0.

Cause: ngspice's batch mode reports a failed analysis only in its log.

Fix: every input source of a `.noise` carries `ac 1`, and the bench reads each log for "aborted", "no AC
value", "no such plot", "zero length", a failed `meas` and any error line, and stops with the deck's name.
