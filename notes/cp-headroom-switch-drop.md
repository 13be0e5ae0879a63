# cp: mismatch at the top of the window at ss

The first pump put a source switch under every trim segment and used 16-fin and 12-fin steering switches.
The pump characterisation bench (cp_dc, ss, 2026-12-21) showed 18 % UP/DN mismatch at vctrl = 0.4625 V at
trim 10 and 30 % at trim 11. At ss the 0.2 V left above vctrl went mostly into switch drops: 66 mV across the
replica's source switch and 110 mV across its steering switch at 20 uA, so the UP source left saturation and
the servo ran out of range. The segments are now switched at their gates (pass gates to the bias lines,
rail ties when off), which removes the series drop, and the steering switches are 40 and 30 fins. The same
bench then gave 1.3 % at trim 10 and at most 4.4 % at any trim over 0.20-0.465 V at ss.
