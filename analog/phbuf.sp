* Ring phase buffers and divider tap

* phase buffer, one per ring node
.subckt phbuf_phase in out vdd vss
Nin_p mid in vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: threshold mismatch on the ring's own edges within the spacing budget (design review R14)
Nin_n mid in vss vss nmos_rvt l=20n nfin=4 $ 4 fins: as the PMOS
Nout_p out mid vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins: the rotator's mux inputs (1.3 fF a phase) and a sampler pin; a select change that joins a mux to this phase moves it half as far as with 4 fins
Nout_n out mid vss vss nmos_rvt l=20n nfin=8 $ 8 fins: same as the PMOS for a symmetric clock
Cw_mid mid vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
.ends phbuf_phase

* divider tap, one per ring node
.subckt phbuf_tap in out vdd vss
Nin_p mid in vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: same input as a phase buffer, so n0 carries no extra mismatch
Nin_n mid in vss vss nmos_rvt l=20n nfin=4 $ 4 fins: as the PMOS
Nout_p out mid vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: fan-out 1 into the div16 input inverter
Nout_n out mid vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same as the PMOS
Cw_mid mid vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
.ends phbuf_tap

* copy of the div16 input load, ends each dummy tap
* The div16 input inverter and the first-stage clock gate it drives, that gate's reset input held inactive.
.subckt phbuf_divload in vdd vss
Nload_p mid in vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: equal to the div16 input inverter
Nload_n mid in vss vss nmos_rvt l=20n nfin=2 $ 2 fins: equal to the div16 input inverter
Ngate_pa gate mid vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: equal to the div16 clock gate
Ngate_na gate mid stack vss nmos_rvt l=20n nfin=3 $ 3 fins: equal to the div16 clock gate
Ngate_nb stack vdd vss vss nmos_rvt l=20n nfin=3 $ 3 fins: equal to the div16 clock gate, reset inactive
Cw_mid mid vss {cwire*cscale}
Cw_gate gate vss {cwire*cscale}
Cw_stack stack vss {cwire*cscale}
.ends phbuf_divload

.subckt phbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd vss

* phase buffers
Xphase0 n0 ph0 vdd vss phbuf_phase
Xphase1 n1 ph1 vdd vss phbuf_phase
Xphase2 n2 ph2 vdd vss phbuf_phase
Xphase3 n3 ph3 vdd vss phbuf_phase
Xphase4 n4 ph4 vdd vss phbuf_phase
Xphase5 n5 ph5 vdd vss phbuf_phase
Xphase6 n6 ph6 vdd vss phbuf_phase
Xphase7 n7 ph7 vdd vss phbuf_phase
Xphase8 n8 ph8 vdd vss phbuf_phase
Xphase9 n9 ph9 vdd vss phbuf_phase

* divider tap
Xtap0 n0 divclk vdd vss phbuf_tap

* dummy taps, loaded like divclk
Xtap1 n1 dummy1 vdd vss phbuf_tap
Xtap2 n2 dummy2 vdd vss phbuf_tap
Xtap3 n3 dummy3 vdd vss phbuf_tap
Xtap4 n4 dummy4 vdd vss phbuf_tap
Xtap5 n5 dummy5 vdd vss phbuf_tap
Xtap6 n6 dummy6 vdd vss phbuf_tap
Xtap7 n7 dummy7 vdd vss phbuf_tap
Xtap8 n8 dummy8 vdd vss phbuf_tap
Xtap9 n9 dummy9 vdd vss phbuf_tap
Xload1 dummy1 vdd vss phbuf_divload
Xload2 dummy2 vdd vss phbuf_divload
Xload3 dummy3 vdd vss phbuf_divload
Xload4 dummy4 vdd vss phbuf_divload
Xload5 dummy5 vdd vss phbuf_divload
Xload6 dummy6 vdd vss phbuf_divload
Xload7 dummy7 vdd vss phbuf_divload
Xload8 dummy8 vdd vss phbuf_divload
Xload9 dummy9 vdd vss phbuf_divload
.ends phbuf
