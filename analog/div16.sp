* div16: divide-by-16 of four TSPC stages
* Counts the ring's divider tap down to the detector's feedback clock.
* divclk  in   from the phbuf tap, 3.0-5.2 GHz, rail to rail
* div_rst in   1 holds every stage in reset and fdiv low; asynchronous
* fdiv    out  divclk/16, 50 % duty, into the detector's fb input inverter
* The first fdiv rising edge follows the eighth divclk rising edge after div_rst falls.
* Budget at tt: 0.5 mW at 4.0 GHz input.

* TSPC toggle stage, q toggles on each rising clk and clkout = not q clocks the next stage.
* Reset needs clk held high: a and q are pulled low and b high, which every device agrees with.
.subckt div16_stage clk rst rstb clkout vdd vss

* p-latch, transparent while clk is low
Nlatch_p1 x1 q vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: two-stack, pulls a up within half a 5.2 GHz cycle at ss
Nlatch_p2 a clk x1 vdd pmos_rvt l=20n nfin=2 $ 2 fins: in series with the data PMOS
Nlatch_n a q vss vss nmos_rvt l=20n nfin=2 $ 2 fins: keeps a low against leakage at ss 125 C

* precharged stage
Npre_p b clk vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: precharges b in the low half cycle
Npre_n1 b a x2 vss nmos_rvt l=20n nfin=2 $ 2 fins: two-stack discharge of b sets the stage speed
Npre_n2 x2 clk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: in series with the data NMOS

* output stage
Nq_p q b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives q, the latch gates and the output inverter
Nq_n1 q clk x3 vss nmos_rvt l=20n nfin=2 $ 2 fins: two-stack discharge of q
Nq_n2 x3 b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: in series with the clock NMOS

* reset
Nrst_a a rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds a, no device opposes it in reset
Nrst_b b rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: only holds b, no device opposes it in reset
Nrst_q q rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds q, no device opposes it in reset

* next stage clock
Nclk_p clkout q vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the 8 fins of clock gates in the next stage
Nclk_n clkout q vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same as the PMOS

* wire loads
Cw_x1 x1 vss {cwire*cscale}
Cw_a a vss {cwire*cscale}
Cw_b b vss {cwire*cscale}
Cw_x2 x2 vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_x3 x3 vss {cwire*cscale}
Cw_clkout clkout vss {cwire*cscale}
.ends div16_stage

.subckt div16 divclk div_rst fdiv vdd vss

* input inverter, the load copied by each phbuf dummy tap
Nin_p divclkb divclk vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: the tap's fan-out 1 load, copied in phbuf
Nin_n divclkb divclk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: the tap's fan-out 1 load, copied in phbuf

* reset polarity
Nrstb_p rstb div_rst vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static logic level
Nrstb_n rstb div_rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static logic level

* first stage clock, held high in reset so only a divclk rising edge after release counts
Ngate_pa clk1 divclkb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: rising clk1 edge into 8 fins of clock gates
Ngate_pb clk1 rstb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static reset path
Ngate_na clk1 divclkb x1 vss nmos_rvt l=20n nfin=3 $ 3 fins: two-stack falling edge close to the rising one
Ngate_nb x1 rstb vss vss nmos_rvt l=20n nfin=3 $ 3 fins: in series with the clock NMOS

* ripple of four toggle stages
Xstage1 clk1 div_rst rstb clk2 vdd vss div16_stage
Xstage2 clk2 div_rst rstb clk3 vdd vss div16_stage
Xstage3 clk3 div_rst rstb clk4 vdd vss div16_stage
Xstage4 clk4 div_rst rstb q4b vdd vss div16_stage

* output inverter
Nout_p fdiv q4b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the detector's 2+2 fin input inverter
Nout_n fdiv q4b vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same as the PMOS

* wire loads
Cw_divclkb divclkb vss {cwire*cscale}
Cw_rstb rstb vss {cwire*cscale}
Cw_clk1 clk1 vss {cwire*cscale}
Cw_x1 x1 vss {cwire*cscale}
Cw_clk2 clk2 vss {cwire*cscale}
Cw_clk3 clk3 vss {cwire*cscale}
Cw_clk4 clk4 vss {cwire*cscale}
Cw_q4b q4b vss {cwire*cscale}
Cw_fdiv fdiv vss {cwire*cscale}
.ends div16
