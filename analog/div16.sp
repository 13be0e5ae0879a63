* Divide-by-16 with retimed output

* Toggle stage: q toggles on each rising clk, reset to q low with clk held high
.subckt div16_stage clk rst rstb clkout vdd vss

* latch not q while clk is low
Nlatch_p1 x1 q vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: two-stack, pulls a up within half a 5.2 GHz cycle at ss
Nlatch_p2 a clk x1 vdd pmos_rvt l=20n nfin=2 $ 2 fins: in series with the data PMOS
Nlatch_n a q vss vss nmos_rvt l=20n nfin=2 $ 2 fins: keeps a low against leakage at ss 125 C

* precharge and evaluate b
Npre_p b clk vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: precharges b in the low half cycle
Npre_n1 b a x2 vss nmos_rvt l=20n nfin=2 $ 2 fins: two-stack discharge of b sets the stage speed
Npre_n2 x2 clk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: in series with the data NMOS

* drive q from b
Nq_p q b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives q, the latch gates and the output inverter
Nq_n1 q clk x3 vss nmos_rvt l=20n nfin=2 $ 2 fins: two-stack discharge of q
Nq_n2 x3 b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: in series with the clock NMOS

* hold the reset state
Nrst_a a rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds a, no device opposes it in reset
Nrst_b b rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: only holds b, no device opposes it in reset
Nrst_q q rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds q, no device opposes it in reset

* clock the next stage
Nclk_p clkout q vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the 8 fins of clock gates in the next stage
Nclk_n clkout q vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same as the PMOS

* add wire loads
Cw_x1 x1 vss {cwire*cscale}
Cw_a a vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_clkout clkout vss {cwire*cscale}
.ends div16_stage

* Toggle stage set to q high in reset, clk held high
.subckt div16_stage_set clk rst rstb clkout vdd vss

* latch, evaluate and drive as div16_stage
Nlatch_p1 x1 q vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nlatch_p2 a clk x1 vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nlatch_n a q vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Npre_p b clk vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Npre_n1 b a x2 vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Npre_n2 x2 clk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nq_p q b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nq_n1 q clk x3 vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nq_n2 x3 b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage

* hold q high, a and b low
Nrst_a a rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds a, the latch pulls the same way
Nrst_b b rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds b, nothing opposes it with clk high
Nrst_q q rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: only holds q, the pull-up agrees
Nrst_x x1 rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: defines x1, left floating by both latch PMOS

* clock the next stage
Nclk_p clkout q vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nclk_n clkout q vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage

* add wire loads
Cw_x1 x1 vss {cwire*cscale}
Cw_a a vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_clkout clkout vss {cwire*cscale}
.ends div16_stage_set

* Toggle stage reset to q low with clk held low, behind a stage set high
.subckt div16_stage_low clk rst rstb clkout vdd vss

* latch, evaluate and drive as div16_stage
Nlatch_p1 x1 q vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nlatch_p2 a clk x1 vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nlatch_n a q vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Npre_p b clk vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Npre_n1 b a x2 vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Npre_n2 x2 clk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nq_p q b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nq_n1 q clk x3 vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nq_n2 x3 b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage

* hold q low, a and b high
Nrst_a a rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: only holds a, the open latch pulls the same way
Nrst_b b rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: only holds b, the precharge agrees
Nrst_q q rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds q, which floats with clk low

* clock the next stage
Nclk_p clkout q vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage
Nclk_n clkout q vss vss nmos_rvt l=20n nfin=2 $ 2 fins: as div16_stage

* add wire loads
Cw_x1 x1 vss {cwire*cscale}
Cw_a a vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_clkout clkout vss {cwire*cscale}
.ends div16_stage_low

* Retiming flip-flop: q takes not d on each rising clk, set to q high in reset
.subckt div16_retime d clk rst rstb q vdd vss

* latch not d while clk is low
Nlatch_p1 x1 d vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: loads the last stage like its own latch
Nlatch_p2 a clk x1 vdd pmos_rvt l=20n nfin=2 $ 2 fins: in series with the data PMOS
Nlatch_n a d vss vss nmos_rvt l=20n nfin=2 $ 2 fins: loads the last stage like its own latch

* precharge and evaluate b
Npre_p b clk vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: precharges b in the low half cycle
Npre_n1 b a x2 vss nmos_rvt l=20n nfin=2 $ 2 fins: two-stack discharge of b
Npre_n2 x2 clk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: in series with the data NMOS

* drive q from b
Nq_p q b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives q into the output inverter
Nq_n1 q clkd x3 vss nmos_rvt l=20n nfin=2 $ 2 fins: two-stack discharge of q, sets the fdiv rise
Nq_n2 x3 b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: in series with the clock NMOS

* Delay q's pull-down until b has discharged, so a q held high does not dip at each clock edge.
Ndelay1_p clkn clk vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: two inverters outlast one b discharge
Ndelay1_n clkn clk vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same as the PMOS
Ndelay2_p clkd clkn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives one 2-fin gate
Ndelay2_n clkd clkn vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same as the PMOS

* hold q high, a and b low
Nrst_a a rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds a, d is low in reset
Nrst_b b rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds b, nothing opposes it with clk high
Nrst_q q rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: only holds q, the pull-up agrees

* add wire loads
Cw_x1 x1 vss {cwire*cscale}
Cw_a a vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_clkn clkn vss {cwire*cscale}
Cw_clkd clkd vss {cwire*cscale}
.ends div16_retime

.subckt div16 divclk div_rst fdiv vdd vss

* buffer divclk
Nin_p divclkb divclk vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: the tap's fan-out 1 load, copied in phbuf
Nin_n divclkb divclk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: the tap's fan-out 1 load, copied in phbuf

* invert the reset
Nrstb_p rstb div_rst vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static logic level
Nrstb_n rstb div_rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static logic level

* gate clk1 high in reset
Ngate_pa clk1 divclkb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: rising clk1 edge into 16 fins of clock gates
Ngate_pb clk1 rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static reset path
Ngate_na clk1 divclkb x1 vss nmos_rvt l=20n nfin=3 $ 3 fins: two-stack falling edge close to the rising one
Ngate_nb x1 rstb vss vss nmos_rvt l=20n nfin=3 $ 3 fins: in series with the clock NMOS

* The ripple starts at count 9, so the last stage falls on the seventh counted edge. The retiming stage
* turns that into an fdiv rise on the eighth edge, one flip-flop delay after divclk instead of four
* stage delays.
Xstage1 clk1 div_rst rstb clk2 vdd vss div16_stage_set
Xstage2 clk2 div_rst rstb clk3 vdd vss div16_stage_low
Xstage3 clk3 div_rst rstb clk4 vdd vss div16_stage
Xstage4 clk4 div_rst rstb q4b vdd vss div16_stage_set
Xretime q4b clk1 div_rst rstb fdivb vdd vss div16_retime

* drive fdiv
Nout_p fdiv fdivb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the detector's 2+2 fin input inverter
Nout_n fdiv fdivb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same as the PMOS

* add wire loads
Cw_divclkb divclkb vss {cwire*cscale}
Cw_rstb rstb vss {cwire*cscale}
Cw_clk1 clk1 vss {cwire*cscale}
Cw_x1 x1 vss {cwire*cscale}
Cw_clk2 clk2 vss {cwire*cscale}
Cw_clk3 clk3 vss {cwire*cscale}
Cw_clk4 clk4 vss {cwire*cscale}
Cw_q4b q4b vss {cwire*cscale}
Cw_fdivb fdivb vss {cwire*cscale}
Cw_fdiv fdiv vss {cwire*cscale}
.ends div16
