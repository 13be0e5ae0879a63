# pfd: NAND stack nodes carried no wire load

Seen in a review of the detector netlist, 2026-12-21: the series nodes inside the NAND gates (mid in the
2-input, mid1 and mid2 in the 3-input, mid1 to mid3 in the 4-input) had no `{cwire*cscale}` load, against the
rule that every local net carries one. Fix: a wire load on each. In the pfd_pulse bench at tt the reset pulse
went from 56.6 ps to 60.2 ps and ref to up from 38.0 ps to 38.1 ps (hand runs of the bench before and after,
2026-12-21); the wider pulse is the slower 4-input NAND fall in the reset path, still far above the 30 ps
floor. The loads alone did not make the detector converge at large steps in the preset bench (see the
cp preset step note).
