* Pulse-width window: samples each detector pulse one window after it starts (wide), and in lock cuts
* the detector on a DN pulse that outlasts the window with no reference edge (design review R23, R24)
*
* any = up OR dn; anyd rises one window after any rises (any stretched to at least a window, then
* delayed by it). The window flip-flop samples any on anyd's rising edge: wide is high when the last
* pulse was still on one window after it started. The cut latch is set when anyd is high while dn is on
* alone (dn AND NOT up); set, it holds the detector reset (pfd_en low) until the next rising ref_clk
* edge, whose short pulse clears it. hold low holds the cut clear. The delay line is the detector's RC
* reset delay stage, with three times its resistance, repeated, so the window follows the reset pulse over
* the corners (the RC is slowest where the gates are fast). The window flip-flop is the kit's; the cut is
* a latch of hand gates, because the kit's flip-flop with asynchronous reset, first used there, with
* eleven short stages in the line, made the whole transistor loop deck a third slower (note *pwin: the
* window's cost in the loop decks*).
.subckt pwin up dn ref_clk en hold pfd_en wide vdd vss

* tap: up and dn each drive one inverter of the same size, so the detector sees the same load on both
Xtap_up up up_n vdd vss pwin_inv
Xtap_dn dn dn_n vdd vss pwin_inv
Xany up_n dn_n any vdd vss pwin_nand2
* dn alone: NOR of dn's complement and up restored from its complement
Xup_b up_n up_b vdd vss pwin_inv
Xdn_only dn_n up_b dn_only vdd vss pwin_nor2

* stretch: the line carries any held high for at least a window. A latch (two NORs) is set by any and
* cleared once anyd is high and any low, so its pulse is max(any, W) wide: a line of eleven short RC
* stages shrank a 43 ps pulse by 3 to 5 ps a stage and lost it at the eighth (ff), where the line needs
* only the rising edge W after the pulse starts.
Xlatch_qb any q qb vdd vss pwin_nor2
Xlatch_q clear qb q vdd vss pwin_nor2
Xanyd_n anyd anyd_n vdd vss pwin_inv
Xclear anyd_n any clear vdd vss pwin_nor2

* window delay: five inverting RC stages, each an inverter into three times the detector's reset delay
* resistance on the same gate, and an output inverter
Xd1 q a1 vdd vss pwin_stage_long
Xd2 a1 a2 vdd vss pwin_stage_long
Xd3 a2 a3 vdd vss pwin_stage_long
Xd4 a3 a4 vdd vss pwin_stage_long
Xd5 a4 a5 vdd vss pwin_stage_long
Xd_out a5 anyd vdd vss pwin_inv_fast

* window flip-flop: any sampled one window after the pulse started
Xwin vss vdd anyd any wide_qn DFFHQNx1_ASAP7_75t_R
Xwide wide_qn wide vdd vss pwin_inv_out

* cut latch: set when anyd is high while dn is alone (a DN pulse one window old with no reference edge);
* cleared, reset winning, by the pulse after each rising ref_clk edge and while hold is low
Xset anyd dn_only set_n vdd vss pwin_nand2
Xcut_q set_n cut_n cut vdd vss pwin_nand2
Xcut_qn rst_n cut cut_n vdd vss pwin_nand2

* reset of the cut: a pulse of about two RC stages after each rising ref_clk edge, or hold low
Xref_n ref_clk r1 vdd vss pwin_inv_min
Xref_d1 r1 r2 vdd vss pwin_stage
Xref_d2 r2 r3 vdd vss pwin_stage
Xref_d3 r3 r4 vdd vss pwin_inv
Xref_edge r1 r4 ref_edge vdd vss pwin_nor2
Xhold_n hold hold_n vdd vss pwin_inv
Xrst ref_edge hold_n rst_n vdd vss pwin_nor2

* gate the detector: pfd_en = en AND NOT cut
Xen_nand en cut_n en_n vdd vss pwin_nand2
Xen_out en_n pfd_en vdd vss pwin_inv

* add wire loads
Cw_up_n up_n vss {cwire*cscale}
Cw_dn_n dn_n vss {cwire*cscale}
Cw_any any vss {cwire*cscale}
Cw_up_b up_b vss {cwire*cscale}
Cw_dn_only dn_only vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
Cw_anyd_n anyd_n vss {cwire*cscale}
Cw_clear clear vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_a3 a3 vss {cwire*cscale}
Cw_a4 a4 vss {cwire*cscale}
Cw_a5 a5 vss {cwire*cscale}
Cw_anyd anyd vss {cwire*cscale}
Cw_wide_qn wide_qn vss {cwire*cscale}
Cw_wide wide vss {cwire*cscale}
Cw_cut_n cut_n vss {cwire*cscale}
Cw_cut cut vss {cwire*cscale}
Cw_set_n set_n vss {cwire*cscale}
Cw_r1 r1 vss {cwire*cscale}
Cw_r2 r2 vss {cwire*cscale}
Cw_r3 r3 vss {cwire*cscale}
Cw_r4 r4 vss {cwire*cscale}
Cw_ref_edge ref_edge vss {cwire*cscale}
Cw_hold_n hold_n vss {cwire*cscale}
Cw_rst_n rst_n vss {cwire*cscale}
Cw_en_n en_n vss {cwire*cscale}
Cw_pfd_en pfd_en vss {cwire*cscale}
.ends pwin

* One window delay stage, inverting: an inverter into the detector's reset delay RC
.subckt pwin_stage a y vdd vss
Xin a a_n vdd vss pwin_inv_fast
Rdelay a_n y {12k*rscale} $ 12 kohm as in the detector's reset delay, so the stage tracks it
Ncap vss y vss vss nmos_slvt l=100n nfin=4 $ 4 fins, long: the detector's delay gate, more charge where gates are fast
Cw_a_n a_n vss {cwire*cscale}
.ends pwin_stage

* One window delay stage, inverting: an inverter into three times that resistance, five of them in place
* of eleven short stages (fewer devices for the loop decks, the same RC on the same gate)
.subckt pwin_stage_long a y vdd vss
Xin a a_n vdd vss pwin_inv_fast
Rdelay a_n y {37k*rscale} $ 37 kohm: five stages give the window of eleven 12 kohm stages (tt 230.5 and 234.2 ps lagging and leading)
Ncap vss y vss vss nmos_slvt l=100n nfin=4 $ 4 fins, long: the detector's delay gate, more charge where gates are fast
Cw_a_n a_n vss {cwire*cscale}
.ends pwin_stage_long

* Inverter
.subckt pwin_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one or two gates in the window's own logic
Nn y a vss vss nmos_rvt l=20n nfin=1 $ 1 fin: equal to the PMOS
.ends pwin_inv

* Least load on ref_clk: the first gate of the reference edge pulse
.subckt pwin_inv_min a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: the smallest gate on the detector's reference input
Nn y a vss vss nmos_rvt l=20n nfin=1 $ 1 fin: equal to the PMOS
.ends pwin_inv_min

* Fast inverter of the delay stage
.subckt pwin_inv_fast a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins, slvt: as the detector's reset delay, which the window follows
Nn y a vss vss nmos_slvt l=20n nfin=2 $ 2 fins, slvt: equal to the PMOS
.ends pwin_inv_fast

* Output inverter
.subckt pwin_inv_out a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the wire to the logic's synchroniser
Nn y a vss vss nmos_rvt l=20n nfin=2 $ 2 fins: equal to the PMOS
.ends pwin_inv_out

* Two-input NAND
.subckt pwin_nand2 a b y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: light load on the tap and the enable
Npb y b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same as the other input
Nna y a mid vss nmos_rvt l=20n nfin=2 $ 2 fins: two in series, about one 1-fin pull-down
Nnb mid b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same as the other input
Cw_mid mid vss {cwire*cscale}
.ends pwin_nand2

* Two-input NOR
.subckt pwin_nor2 a b y vdd vss
Npa y a mid vdd pmos_rvt l=20n nfin=2 $ 2 fins: two in series, about one 1-fin pull-up
Npb mid b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: same as the other input
Nna y a vss vss nmos_rvt l=20n nfin=1 $ 1 fin: pull-down of a 1-fin inverter
Nnb y b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same as the other input
Cw_mid mid vss {cwire*cscale}
.ends pwin_nor2
