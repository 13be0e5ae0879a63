* Nine-NAND tri-state phase-frequency detector
.subckt pfd ref fb pfd_en up upb dn dnb vdd vss
.param r_delay=12k

* The NAND core acts on falling edges, so each input passes one matched inverter and the detector
* compares rising edges of ref and fb.
Xinv_ref ref ref_n vdd vss pfd_inv
Xinv_fb fb fb_n vdd vss pfd_inv

* set up on ref
Xnand_ua ref_n up_n ua vdd vss pfd_nand2
Xnand_ub ua uc ub vdd vss pfd_nand2
Xnand_uc ub rst_n uc vdd vss pfd_nand2
Xnand_up ua ub rst_n up_n vdd vss pfd_nand3

* set dn on fb, mirroring the up side
Xnand_da fb_n dn_n da vdd vss pfd_nand2
Xnand_db da dc db vdd vss pfd_nand2
Xnand_dc db rst_n dc vdd vss pfd_nand2
Xnand_dn da db rst_n dn_n vdd vss pfd_nand3

* reset when both are set or disabled
* Put ua and da, the last inputs to arrive, nearest the output of the reset NAND.
Xnand_rst ua da ub db both_n vdd vss pfd_nand4
Xnand_en both_n pfd_en rst vdd vss pfd_nand2

* delay the reset for the narrowest pulse
* An RC stage sets much of the delay: the resistor follows rscale (1.15 at ss, 0.85 at ff) but the gate of
* an slvt NMOS, whose threshold is lowest at ff and -40 C, holds more charge there, so the stage is slowest
* where the gates are fast and the pulse spreads over the corners far less than a chain of inverters, which
* are about 2.2 times slower at ss than at ff.
Xdelay1 rst rst_d1 vdd vss pfd_inv_fast
Rdelay rst_d1 rst_rc {r_delay*rscale} $ 12 kohm: with the 4-fin gate, 41 ps at ff as before, over the 30 ps that turns the pump fully on
Ncap_delay vss rst_rc vss vss nmos_slvt l=100n nfin=4 $ 4 fins, long: 0.48, 0.62 and 0.86 fF at ss, tt, ff (charge over 0 to vdd)
Xdelay2 rst_rc rst_d2 vdd vss pfd_inv_fast
Xdelay3 rst_d2 rst_n vdd vss pfd_inv_fast

* drive up and upb, crossings aligned
Xpass_up up_n up_p vdd vss pfd_pass
Xmatch_up up_n up_m vdd vss pfd_inv
Xout_up up_p up vdd vss pfd_inv_out
Xout_upb up_m upb vdd vss pfd_inv_out

* drive dn and dnb, crossings aligned
Xpass_dn dn_n dn_p vdd vss pfd_pass
Xmatch_dn dn_n dn_m vdd vss pfd_inv
Xout_dn dn_p dn vdd vss pfd_inv_out
Xout_dnb dn_m dnb vdd vss pfd_inv_out

* add wire loads
Cw_ref_n ref_n vss {cwire*cscale}
Cw_fb_n fb_n vss {cwire*cscale}
Cw_ua ua vss {cwire*cscale}
Cw_ub ub vss {cwire*cscale}
Cw_uc uc vss {cwire*cscale}
Cw_up_n up_n vss {cwire*cscale}
Cw_da da vss {cwire*cscale}
Cw_db db vss {cwire*cscale}
Cw_dc dc vss {cwire*cscale}
Cw_dn_n dn_n vss {cwire*cscale}
Cw_both_n both_n vss {cwire*cscale}
Cw_rst rst vss {cwire*cscale}
Cw_rst_d1 rst_d1 vss {cwire*cscale}
Cw_rst_d2 rst_d2 vss {cwire*cscale}
Cw_rst_rc rst_rc vss {cwire*cscale}
Cw_rst_n rst_n vss {cwire*cscale}
Cw_up_p up_p vss {cwire*cscale}
Cw_up_m up_m vss {cwire*cscale}
Cw_dn_p dn_p vss {cwire*cscale}
Cw_dn_m dn_m vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
.ends pfd

* Inverter
.subckt pfd_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: FinFET PMOS about as strong as NMOS
Nn y a vss vss nmos_rvt l=20n nfin=2 $ 2 fins: fan-out about 2 into the NAND inputs
.ends pfd_inv

* Fast inverter for the reset delay
.subckt pfd_inv_fast a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins, slvt: the lowest threshold spreads least over the corners
Nn y a vss vss nmos_slvt l=20n nfin=2 $ 2 fins, slvt: equal to the PMOS
.ends pfd_inv_fast

* Output inverter
.subckt pfd_inv_out a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: drives a pump switch gate of up to 4 fins with sharp edges
Nn y a vss vss nmos_rvt l=20n nfin=4 $ 4 fins: equal rise and fall for the aligned crossing
.ends pfd_inv_out

* Always-on pass gate, delay equal to one pfd_inv
.subckt pfd_pass a y vdd vss
Nn a vdd y vss nmos_rvt l=20n nfin=1 $ 1 fin: on resistance sets the delay to match pfd_inv
Np a vss y vdd pmos_rvt l=20n nfin=1 $ 1 fin: passes the high level that the NMOS cannot
.ends pfd_pass

* Two-input NAND
.subckt pfd_nand2 a b y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pull-up as strong as the stacked pull-down
Npb y b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: same as the other input
Nna y a mid vss nmos_rvt l=20n nfin=2 $ 2 fins: two in series, about one inverter's pull-down
Nnb mid b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same as the other input
Cw_mid mid vss {cwire*cscale}
.ends pfd_nand2

* Three-input NAND
.subckt pfd_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: pull-up as strong as pfd_nand2
Npb y b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: same
Npc y c vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: same
Nna y a mid1 vss nmos_rvt l=20n nfin=3 $ 3 fins: three in series, close to pfd_nand2 pull-down
Nnb mid1 b mid2 vss nmos_rvt l=20n nfin=3 $ 3 fins: same
Nnc mid2 c vss vss nmos_rvt l=20n nfin=3 $ 3 fins: same
Cw_mid1 mid1 vss {cwire*cscale}
Cw_mid2 mid2 vss {cwire*cscale}
.ends pfd_nand3

* Four-input NAND
.subckt pfd_nand4 a b c d y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: reset path is meant to be slow, least load on the latch
Npb y b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Npc y c vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Npd y d vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nna y a mid1 vss nmos_rvt l=20n nfin=2 $ 2 fins: four in series, slow fall is part of the reset delay
Nnb mid1 b mid2 vss nmos_rvt l=20n nfin=2 $ 2 fins: same
Nnc mid2 c mid3 vss nmos_rvt l=20n nfin=2 $ 2 fins: same
Nnd mid3 d vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same
Cw_mid1 mid1 vss {cwire*cscale}
Cw_mid2 mid2 vss {cwire*cscale}
Cw_mid3 mid3 vss {cwire*cscale}
.ends pfd_nand4
