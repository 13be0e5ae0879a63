* refbuf: reference input buffer
* Squares the reference pad signal into ref_clk for the phase-frequency detector.
* ref_in  in   0..vdd, 20 ps edges behind a 1 kohm source resistance (212.5-287.5 MHz)
* ref_clk out  0..vdd, edges <= 15 ps 10-90 % into the detector's ref input
* Budget at tt: 0.05 mW at 250 MHz.
.subckt refbuf ref_in ref_clk vdd vss

* input inverter
Nin_p mid ref_in vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: 0.1 fF input keeps the 1 kohm source pole under 1 ps
Nin_n mid ref_in vss vss nmos_rvt l=20n nfin=2 $ 2 fins: matches the PMOS, threshold near vdd/2

* output inverter
Nout_p ref_clk mid vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: fan-out 2 from the input stage, edge well under 15 ps
Nout_n ref_clk mid vss vss nmos_rvt l=20n nfin=4 $ 4 fins: equal rise and fall into the detector input

* wire loads
Cw_mid mid vss {cwire*cscale}
Cw_ref_clk ref_clk vss {cwire*cscale}
.ends refbuf
