# Offset: nskmeas mismatch could not read the netlist with the window in

Seen in `signoff sim signoff/namskewring.toml offset --corner tt` (2026-12-23), the first run with pwin on
the detector, twice. First: "subcircuit 'pm_dffhqnx1_asap7_75t_r%clk' defined twice". pwin's netlist brings
the kit flip-flops DFFHQNx1 and DFFASRHQNx1 with it, and the bench's `cell` list named DFFHQNx1 again
(ngspice only warns and keeps the first). Second: "instance xpwin.xd1 of pwin_stage: '12k' ... is not a
whole number": the delay stage took its resistor as an instance parameter, and nskmeas reads every
instance parameter as a fin count.

Fix: the benches that carry pwin no longer list the two kit flip-flops (a comment in
signoff/namskewring.toml says why), and pwin_stage writes its 12 kohm inside, with no parameter. nskmeas
mismatch then counted 345 FinFETs in refbuf, pfd, pwin, cp and bias, against 197 without pwin.
