* Phase rotator: ten outputs pr0..pr9 moved together in 1.5625 ps steps, without end

* Ten identical cells. Cell j mixes side A, ph(j+2m) chosen by the one-hot select sa[m], and side B,
* ph(j+2n+1) chosen by sb[n]. Each side's mux is five tri-state inverters onto one node, so a phase line
* only ever carries gates, whatever the selects; an inverter after it drives a driver whose ramp a fixed
* capacitor slows to about 60 ps, so that the two sides' ramps overlap across the 25 ps between them.
* Sixteen unit legs, one a bit of the thermometer word w[15:0], join the drivers to the mixing node: leg k is
* a resistor from each driver and a switch that puts the one from driver B on the mixing node where w[k] = 1
* and the one from driver A where w[k] = 0. The mixing node is then the conductance-weighted mean of the two
* ramps, (16 - k)/16 of A and k/16 of B, through the same sixteen resistors at every code, so its time
* constant and slope are the same at every code. One inverter reads it and drives the sampler: pr(j) rises
* c * 1.5625 ps (c the code) plus the rotator's delay (about 65 ps at tt on ideal phases) after ph(j), on driver A's falling
* ramp at code 0.
*
* Ports (all 0 to vdd, CMOS levels):
*   ph0..ph9   in   the ring's ten phases from phbuf, 25 ps apart at 4.0 GHz; ten tri-state inverters' gates
*                   each (rot bench, rot_cin_ff)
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
* Spacing: the samplers take pr's rising edge, so a cell's rising-edge delay is what mismatch must not move.
* The rot_sens bench moves each FinFET's threshold by one sigma (12 mV over sqrt(nfin)) in turn in one cell at
* code 0 and sums the squares of the edge's moves. The first cell (a 2-fin pre-inverter behind a 30 kohm
* transmission-gate mux, 12 fF ramps of 10/8-fin drivers, 100 kohm legs, 8- and 4-fin output inverters) read
* 1.76 ps at ss in a scratch version of the bench, 1.26 ps of it the pre-inverter reading the mux node's slow
* edge; two seeds of the phases bench's rotator session at ss had put the rotator's share at 2.35 ps rms a
* spacing and the worst at 5.44 ps against 4 (note rot-spacing-mismatch). Here a phase meets only a tri-state
* inverter's gate, each later stage reads a brisk edge, and the stages on the rising edge's path are slvt:
* their larger overdrive turns the same threshold sigma into a smaller share of current and of switching
* point. At these sizes on rvt (16/20-fin drivers for the same ramp) the cell read 0.56 ps at ss, on slvt 0.41
* ps (rot_sens, 2026-12-24), the driver's ramp current the largest share in both.
*
* Device count: 114 FinFETs a cell (50 of them slvt) and 72 in the word and select lines, 1212 in all, with
* 320 resistors and 20 capacitors; the resistors are ideal parts, as the kit has no resistor.

* transmission gate: a switch that passes both rails, on when en is high (en_n low)
.subckt rot_tg a b en en_n vdd vss
Nn a en b vss nmos_rvt l=20n nfin=1 $ 1 fin: the smallest switch; its kilohms are nothing against a leg's resistor
Np a en_n b vdd pmos_rvt l=20n nfin=1 $ 1 fin: as the NMOS, so the switch passes both edges alike
.ends rot_tg

* tri-state inverter: out is the complement of in while s_p is high (s_n low), and floats otherwise
* The select transistors sit at the output, so a phase that is not selected moves only the inner nodes.
.subckt rot_tsinv in out s_p s_n vdd vss
Nd_n x_n in vss vss nmos_slvt l=20n nfin=4 $ 4 fins: the phase's sharp edge switches it, and its threshold moves pr's rising edge by 0.13 ps a sigma at ss (rot_sens); slvt, as every stage on that edge's path
Ns_n out s_p x_n vss nmos_slvt l=20n nfin=4 $ 4 fins: as the data device, whose current it carries (0.06 ps a sigma at ss)
Nd_p x_p in vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: as the NMOS, so the mux node rises as fast as it falls
Ns_p out s_n x_p vdd pmos_slvt l=20n nfin=4 $ 4 fins: as the data device
.ends rot_tsinv

* complement of a word line
.subckt rot_word_line w w_n vdd vss
Nn w_n w vss vss nmos_rvt l=20n nfin=2 $ 2 fins: twenty 1-fin gates of ten cells switch in about 15 ps, long before the next update
Np w_n w vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as the NMOS
Cw_n w_n vss {cwire*cscale}
.ends rot_word_line

* true and complement of a select line, break before make
* Both turn a tri-state inverter off fast and on slowly, so the one leaving floats its output before the one
* arriving drives it, and two phases 50 ps apart never fight on a mux node.
.subckt rot_select_line s s_p s_n vdd vss
Nn_n s_n s vss vss nmos_rvt l=20n nfin=1 $ 1 fin: s_n falls slowly, so the PMOS select devices turn on late
Nn_p s_n s vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: s_n rises fast, so the PMOS select devices turn off at once
Np_n s_p s_n vss vss nmos_rvt l=20n nfin=4 $ 4 fins: s_p falls fast, so the NMOS select devices turn off one stage after the PMOS ones
Np_p s_p s_n vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: s_p rises slowly, so the NMOS select devices turn on late
Cw_p s_p vss {cwire*cscale}
Cw_n s_n vss {cwire*cscale}
.ends rot_select_line

* one unit leg: a resistor from each driver, and a switch that puts one of the two on the mixing node
* The resistors sit on the drivers' side, so each driver always carries sixteen of them whatever the word,
* and its ramp is the same at every code; the switches put sixteen resistors on the mixing node at every code.
.subckt rot_leg da db mix w_p w_n vdd vss
.param r_leg=50k
Rleg_a da ya {r_leg*rscale} $ 50 kohm: sixteen in parallel (3.1 kohm) charge the mixing node, which carries the reading inverter's 32 fins and the switches' junctions, from 0.01 to 0.69 V at tt (single-cell run); 100 kohm legs would slow it under the larger inverter
Rleg_b db yb {r_leg*rscale} $ 50 kohm: as on side A
Xto_a ya mix w_n w_p vdd vss rot_tg
Xto_b yb mix w_p w_n vdd vss rot_tg
Cw_ya ya vss {cwire*cscale}
Cw_yb yb vss {cwire*cscale}
.ends rot_leg

* one cell: two 5:1 tri-state muxes, two inverters and drivers, 16 legs, one output inverter
.subckt rot_cell a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4 w_p0 w_p1 w_p2 w_p3 w_p4 w_p5 w_p6 w_p7 w_p8 w_p9 w_p10 w_p11 w_p12 w_p13 w_p14 w_p15 w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr vdd vss
.param c_ramp=24f

* side A: one-hot mux of tri-state inverters, an inverter, the driver and its ramp
Xma0 a0 ma_n sa_p0 sa_n0 vdd vss rot_tsinv
Xma1 a1 ma_n sa_p1 sa_n1 vdd vss rot_tsinv
Xma2 a2 ma_n sa_p2 sa_n2 vdd vss rot_tsinv
Xma3 a3 ma_n sa_p3 sa_n3 vdd vss rot_tsinv
Xma4 a4 ma_n sa_p4 sa_n4 vdd vss rot_tsinv
Cw_ma_n ma_n vss {cwire*cscale}
Npa_n ma ma_n vss vss nmos_slvt l=20n nfin=6 $ 6 fins: with the PMOS a small load on the mux node (these 14 fins and five outputs' junctions) that drives the driver's 36 fins
Npa_p ma ma_n vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: its rise turns the driver's NMOS on, the rising output's path; 0.09 ps a sigma at ss (rot_sens)
Cw_ma ma vss {cwire*cscale}
Nda_n da ma vss vss nmos_slvt l=20n nfin=12 $ 12 fins: the falling ramp, which makes pr's rising edge; its current's mismatch moves that edge by 0.23 ps a sigma at ss (rot_sens), the cell's largest share; fewer fins make a longer ramp that moves it more, more fins a shorter one that bends the code's line
Nda_p da ma vdd vdd pmos_slvt l=20n nfin=14 $ 14 fins: the rising ramp, pr's falling edge, near the falling ramp's rate, so pr's shortest pulse stays over 0.4 of the period (0.43 at ss, rot bench)
Cramp_a da vss {c_ramp*cscale} $ 24 fF: with the driver, a ramp long enough that A's and B's overlap across the 25 ps between them; its length sets how straight the crossing moves with the code (a single cell 1.42 ps from its end-point line at tt on ideal phases)
Cw_da da vss {cwire*cscale}

* side B: the same
Xmb0 b0 mb_n sb_p0 sb_n0 vdd vss rot_tsinv
Xmb1 b1 mb_n sb_p1 sb_n1 vdd vss rot_tsinv
Xmb2 b2 mb_n sb_p2 sb_n2 vdd vss rot_tsinv
Xmb3 b3 mb_n sb_p3 sb_n3 vdd vss rot_tsinv
Xmb4 b4 mb_n sb_p4 sb_n4 vdd vss rot_tsinv
Cw_mb_n mb_n vss {cwire*cscale}
Npb_n mb mb_n vss vss nmos_slvt l=20n nfin=6 $ 6 fins: as on side A
Npb_p mb mb_n vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: as on side A
Cw_mb mb vss {cwire*cscale}
Ndb_n db mb vss vss nmos_slvt l=20n nfin=12 $ 12 fins: as driver A
Ndb_p db mb vdd vdd pmos_slvt l=20n nfin=14 $ 14 fins: as driver A
Cramp_b db vss {c_ramp*cscale} $ 24 fF: as driver A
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

* the output inverter into the sampler
Nout_n pr mix vss vss nmos_slvt l=20n nfin=16 $ 16 fins: reads the mixing node; its threshold moves pr's rising edge by 0.21 ps a sigma at ss (rot_sens)
Nout_p pr mix vdd vdd pmos_slvt l=20n nfin=16 $ 16 fins: pulls pr up as the mixing node falls; its threshold moves that edge by 0.18 ps a sigma at ss (rot_sens)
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
