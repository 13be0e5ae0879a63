* Reference input buffer
.subckt refbuf ref_in ref_clk vdd vss

* square the pad signal
Nin_p mid ref_in vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: 0.1 fF input keeps the 1 kohm source pole under 1 ps
Nin_n mid ref_in vss vss nmos_rvt l=20n nfin=2 $ 2 fins: matches the PMOS, threshold near vdd/2

* drive ref_clk
Nout_p ref_clk mid vdd vdd pmos_rvt l=20n nfin=4 $ 4 fins: fan-out 2 from the input stage, edge well under 15 ps
Nout_n ref_clk mid vss vss nmos_rvt l=20n nfin=4 $ 4 fins: equal rise and fall into the detector input

* add wire loads
Cw_mid mid vss {cwire*cscale}
Cw_ref_clk ref_clk vss {cwire*cscale}
.ends refbuf
