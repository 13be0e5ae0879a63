* Phase rotator: ten outputs pr0..pr9 moved together in 1.5625 ps steps, without end

* Ten identical cells. Cell j mixes side A, ph(j+2m) chosen by the one-hot select sa[m], and side B,
* ph(j+2n+1) chosen by sb[n]. Each side's mux (a resistor and a switch an input) feeds a small pre-inverter
* and a driver inverter whose ramp a fixed capacitor slows to about 60 ps, so that the two sides' ramps
* overlap across the 25 ps between them. Sixteen unit legs, one a bit of the thermometer word w[15:0], join
* the drivers to the mixing node: leg k is a resistor from each driver and a switch that puts the one from
* driver B on the mixing node where w[k] = 1 and the one from driver A where w[k] = 0. The mixing node is then
* the conductance-weighted mean of the two ramps, (16 - k)/16 of A and k/16 of B, through the same sixteen
* resistors at every code, so its time constant and slope are the same at every code. Two inverters drive
* the sampler: pr(j) rises c * 1.5625 ps (c the code) plus the rotator's delay (about 110 ps at tt) after
* ph(j).
*
* Ports (all 0 to vdd, CMOS levels):
*   ph0..ph9   in   the ring's ten phases from phbuf, 25 ps apart at 4.0 GHz; about 1.1 fF each over a
*                   rising edge (rot bench)
*   w0..w15    in   thermometer word from the logic (fdiv domain): w[k] = 1 puts leg k on side B
*   sa0..sa4   in   one-hot select of side A: sa[m] = 1 gives A = ph(j + 2m) in cell j
*   sb0..sb4   in   one-hot select of side B: sb[n] = 1 gives B = ph(j + 2n + 1) in cell j
*   pr0..pr9   out  rotated phases, each into a sampler's clock pin (kit DFF CLK and its wire)
*   vdd, vss        supply, 0.7 V +-5 %
* The logic changes a select only on a side with no leg on, and one leg an update, so a change that lands
* mid-edge moves that edge by at most one step (architecture, "The phase rotator").
*
* Budgets (architecture, "The phase rotator"): step error <= 0.78 ps, deviation from the straight line <=
* 3.1 ps (stretch 1.56 ps), every period within T +- 2.6 ps through a ramp, added jitter <= 0.5 ps rms
* (10 kHz to 125 MHz), <= 2 mW at 4.0 GHz at tt with the samplers, spacing error <= 4 ps over 30 seeds of
* threshold mismatch together with the ring and phbuf (whose part is 2.12 ps worst at ss).
* Spacing by hand, 12 mV on one fin over sqrt(nfin): a cell's delay moves with its driver's current (8 to 10
* fins, about 1.3 % a sigma of the 28 ps to mid-ramp, 0.36 ps) and with the first output inverter's threshold
* (8 fins, about 3 mV over the mixing node's 6.3 mV/ps, 0.48 ps); the pre-inverter (2 fins, about 6 mV of
* threshold on the mux node's edge, which the 30 kohm input resistor slows) adds perhaps 0.3 ps. About
* 0.67 ps a cell, 0.95 ps a spacing; with the ring's and phbuf's 0.7 ps, about 1.2 ps a spacing, so the worst
* of 300 spacings would come near 3.5 ps against the 4 ps row. Slopes from the rot bench's noise decks at tt;
* an estimate, which two seeds of the phases bench's rotator session at ss (2026-12-24) did not bear out:
* 5.44 ps worst, the rotator adding 2.35 ps rms a spacing (signoff/pending, row rot_spacing).
*
* Device count: 96 FinFETs a cell and 72 in the word and select lines, 1032 in all, with 420 resistors and
* 20 capacitors; the resistors are ideal parts, as the kit has no resistor.

* transmission gate: a switch that passes both rails, on when en is high (en_n low)
.subckt rot_tg a b en en_n vdd vss
Nn a en b vss nmos_rvt l=20n nfin=1 $ 1 fin: the smallest switch; its kilohms are nothing against a leg's resistor or a driver's gate
Np a en_n b vdd pmos_rvt l=20n nfin=1 $ 1 fin: as the NMOS, so the switch passes both edges alike
.ends rot_tg

* complement of a word line
.subckt rot_word_line w w_n vdd vss
Nn w_n w vss vss nmos_rvt l=20n nfin=2 $ 2 fins: twenty 1-fin gates of ten cells switch in about 15 ps, long before the next update
Np w_n w vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as the NMOS
Cw_n w_n vss {cwire*cscale}
.ends rot_word_line

* true and complement of a select line, break before make
* Both turn a mux switch off fast and on slowly, so the switch leaving opens before the one arriving closes
* and two phases 50 ps apart are never joined through a cell's mux.
.subckt rot_select_line s s_p s_n vdd vss
Nn_n s_n s vss vss nmos_rvt l=20n nfin=1 $ 1 fin: s_n falls slowly, so the PMOS switches turn on late
Nn_p s_n s vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: s_n rises fast, so the PMOS switches turn off at once
Np_n s_p s_n vss vss nmos_rvt l=20n nfin=4 $ 4 fins: s_p falls fast, so the NMOS switches turn off one stage after the PMOS ones
Np_p s_p s_n vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: s_p rises slowly, so the NMOS switches turn on late
Cw_p s_p vss {cwire*cscale}
Cw_n s_n vss {cwire*cscale}
.ends rot_select_line

* one unit leg: a resistor from each driver, and a switch that puts one of the two on the mixing node
* The resistors sit on the drivers' side, so each driver always carries sixteen of them whatever the word,
* and its ramp is the same at every code; the switches put sixteen resistors on the mixing node at every code.
.subckt rot_leg da db mix w_p w_n vdd vss
.param r_leg=100k
Rleg_a da ya {r_leg*rscale} $ 100 kohm: sixteen in parallel (6.3 kohm) with the mixing node's 5 fF make about 30 ps, so the node swings 0.07 to 0.65 V
Rleg_b db yb {r_leg*rscale} $ 100 kohm: as on side A
Xto_a ya mix w_n w_p vdd vss rot_tg
Xto_b yb mix w_p w_n vdd vss rot_tg
Cw_ya ya vss {cwire*cscale}
Cw_yb yb vss {cwire*cscale}
.ends rot_leg

* one cell: two 5:1 muxes, two pre-inverters and drivers, 16 legs, two output inverters
.subckt rot_cell a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w_p0 w_p1 w_p2 w_p3 w_p4 w_p5 w_p6 w_p7 w_p8 w_p9 w_p10 w_p11 w_p12 w_p13 w_p14 w_p15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr vdd vss
.param c_ramp=12f r_in=30k

* side A: one-hot mux into the driver
Rin_a0 a0 ia0 {r_in*rscale} $ 30 kohm: a phase line feeds a mux node that joins it at another level through this, so a select change barely moves the line that other cells use
Cw_ia0 ia0 vss {cwire*cscale}
Xma0 ia0 ma sa_p0 sa_n0 vdd vss rot_tg
Rin_a1 a1 ia1 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ia1 ia1 vss {cwire*cscale}
Xma1 ia1 ma sa_p1 sa_n1 vdd vss rot_tg
Rin_a2 a2 ia2 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ia2 ia2 vss {cwire*cscale}
Xma2 ia2 ma sa_p2 sa_n2 vdd vss rot_tg
Rin_a3 a3 ia3 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ia3 ia3 vss {cwire*cscale}
Xma3 ia3 ma sa_p3 sa_n3 vdd vss rot_tg
Rin_a4 a4 ia4 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ia4 ia4 vss {cwire*cscale}
Xma4 ia4 ma sa_p4 sa_n4 vdd vss rot_tg
Cw_ma ma vss {cwire*cscale}
Npa_n ma_n ma vss vss nmos_rvt l=20n nfin=2 $ 2 fins: the mux's load is this small gate, not the driver's; a selected phase then charges about 0.5 fF when a select changes, not 2.5 fF, and the phase line it joins barely moves
Npa_p ma_n ma vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as the NMOS
Cw_ma_n ma_n vss {cwire*cscale}
Nda_n da ma_n vss vss nmos_rvt l=20n nfin=10 $ 10 fins: falls a little faster than it rises, which takes out most of what the mixing node adds to the ring's 55 % duty
Nda_p da ma_n vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: about 2 kohm, a third of the sixteen legs' 6.3 kohm, so the legs' current bends the ramps little
Cramp_a da vss {c_ramp*cscale} $ 12 fF: with the driver, a ramp of about 60 ps full swing, straight enough across the 25 ps between A's and B's (0.5 ps from the line), and short, since the driver's current mismatch moves the edge by its share of the time to mid-ramp
Cw_da da vss {cwire*cscale}

* side B: the same
Rin_b0 b0 ib0 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ib0 ib0 vss {cwire*cscale}
Xmb0 ib0 mb sb_p0 sb_n0 vdd vss rot_tg
Rin_b1 b1 ib1 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ib1 ib1 vss {cwire*cscale}
Xmb1 ib1 mb sb_p1 sb_n1 vdd vss rot_tg
Rin_b2 b2 ib2 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ib2 ib2 vss {cwire*cscale}
Xmb2 ib2 mb sb_p2 sb_n2 vdd vss rot_tg
Rin_b3 b3 ib3 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ib3 ib3 vss {cwire*cscale}
Xmb3 ib3 mb sb_p3 sb_n3 vdd vss rot_tg
Rin_b4 b4 ib4 {r_in*rscale} $ 30 kohm: as Rin_a0
Cw_ib4 ib4 vss {cwire*cscale}
Xmb4 ib4 mb sb_p4 sb_n4 vdd vss rot_tg
Cw_mb mb vss {cwire*cscale}
Npb_n mb_n mb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as on side A
Npb_p mb_n mb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as on side A
Cw_mb_n mb_n vss {cwire*cscale}
Ndb_n db mb_n vss vss nmos_rvt l=20n nfin=10 $ 10 fins: as driver A
Ndb_p db mb_n vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: as driver A
Cramp_b db vss {c_ramp*cscale} $ 12 fF: as driver A
Cw_db db vss {cwire*cscale}

* sixteen unit legs on the thermometer word
Xleg0 da db mix w_p0 w_n0 vdd vss rot_leg
Xleg1 da db mix w_p1 w_n1 vdd vss rot_leg
Xleg2 da db mix w_p2 w_n2 vdd vss rot_leg
Xleg3 da db mix w_p3 w_n3 vdd vss rot_leg
Xleg4 da db mix w_p4 w_n4 vdd vss rot_leg
Xleg5 da db mix w_p5 w_n5 vdd vss rot_leg
Xleg6 da db mix w_p6 w_n6 vdd vss rot_leg
Xleg7 da db mix w_p7 w_n7 vdd vss rot_leg
Xleg8 da db mix w_p8 w_n8 vdd vss rot_leg
Xleg9 da db mix w_p9 w_n9 vdd vss rot_leg
Xleg10 da db mix w_p10 w_n10 vdd vss rot_leg
Xleg11 da db mix w_p11 w_n11 vdd vss rot_leg
Xleg12 da db mix w_p12 w_n12 vdd vss rot_leg
Xleg13 da db mix w_p13 w_n13 vdd vss rot_leg
Xleg14 da db mix w_p14 w_n14 vdd vss rot_leg
Xleg15 da db mix w_p15 w_n15 vdd vss rot_leg
Cw_mix mix vss {cwire*cscale}

* two output inverters into the sampler
Nout1_n mix_n mix vss vss nmos_rvt l=20n nfin=8 $ 8 fins: reads the mixing node's 6.3 mV/ps; threshold sigma about 3 mV, 0.5 ps
Nout1_p mix_n mix vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: as the NMOS
Cw_mix_n mix_n vss {cwire*cscale}
Nout_n pr mix_n vss vss nmos_rvt l=20n nfin=4 $ 4 fins: a 6 ps edge into the sampler pin
Nout_p pr mix_n vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: as the NMOS
Cw_pr pr vss {cwire*cscale}
.ends rot_cell

.subckt rot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 pr0 pr1 pr2 pr3 pr4 pr5 pr6 pr7 pr8 pr9 vdd vss

* word and select lines' true and complement, shared by the ten cells
Xw_line0 w0 w_n0 vdd vss rot_word_line
Xw_line1 w1 w_n1 vdd vss rot_word_line
Xw_line2 w2 w_n2 vdd vss rot_word_line
Xw_line3 w3 w_n3 vdd vss rot_word_line
Xw_line4 w4 w_n4 vdd vss rot_word_line
Xw_line5 w5 w_n5 vdd vss rot_word_line
Xw_line6 w6 w_n6 vdd vss rot_word_line
Xw_line7 w7 w_n7 vdd vss rot_word_line
Xw_line8 w8 w_n8 vdd vss rot_word_line
Xw_line9 w9 w_n9 vdd vss rot_word_line
Xw_line10 w10 w_n10 vdd vss rot_word_line
Xw_line11 w11 w_n11 vdd vss rot_word_line
Xw_line12 w12 w_n12 vdd vss rot_word_line
Xw_line13 w13 w_n13 vdd vss rot_word_line
Xw_line14 w14 w_n14 vdd vss rot_word_line
Xw_line15 w15 w_n15 vdd vss rot_word_line
Xsa_line0 sa0 sa_p0 sa_n0 vdd vss rot_select_line
Xsa_line1 sa1 sa_p1 sa_n1 vdd vss rot_select_line
Xsa_line2 sa2 sa_p2 sa_n2 vdd vss rot_select_line
Xsa_line3 sa3 sa_p3 sa_n3 vdd vss rot_select_line
Xsa_line4 sa4 sa_p4 sa_n4 vdd vss rot_select_line
Xsb_line0 sb0 sb_p0 sb_n0 vdd vss rot_select_line
Xsb_line1 sb1 sb_p1 sb_n1 vdd vss rot_select_line
Xsb_line2 sb2 sb_p2 sb_n2 vdd vss rot_select_line
Xsb_line3 sb3 sb_p3 sb_n3 vdd vss rot_select_line
Xsb_line4 sb4 sb_p4 sb_n4 vdd vss rot_select_line

* cell j: A from ph(j), ph(j+2), .. ph(j+8); B from ph(j+1), ph(j+3), .. ph(j+9), indices mod 10
Xcell0 ph0 ph2 ph4 ph6 ph8 ph1 ph3 ph5 ph7 ph9 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr0 vdd vss rot_cell
Xcell1 ph1 ph3 ph5 ph7 ph9 ph2 ph4 ph6 ph8 ph0 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr1 vdd vss rot_cell
Xcell2 ph2 ph4 ph6 ph8 ph0 ph3 ph5 ph7 ph9 ph1 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr2 vdd vss rot_cell
Xcell3 ph3 ph5 ph7 ph9 ph1 ph4 ph6 ph8 ph0 ph2 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr3 vdd vss rot_cell
Xcell4 ph4 ph6 ph8 ph0 ph2 ph5 ph7 ph9 ph1 ph3 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr4 vdd vss rot_cell
Xcell5 ph5 ph7 ph9 ph1 ph3 ph6 ph8 ph0 ph2 ph4 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr5 vdd vss rot_cell
Xcell6 ph6 ph8 ph0 ph2 ph4 ph7 ph9 ph1 ph3 ph5 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr6 vdd vss rot_cell
Xcell7 ph7 ph9 ph1 ph3 ph5 ph8 ph0 ph2 ph4 ph6 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr7 vdd vss rot_cell
Xcell8 ph8 ph0 ph2 ph4 ph6 ph9 ph1 ph3 ph5 ph7 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr8 vdd vss rot_cell
Xcell9 ph9 ph1 ph3 ph5 ph7 ph0 ph2 ph4 ph6 ph8 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr9 vdd vss rot_cell
.ends rot
