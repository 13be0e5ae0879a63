* ring_start: ring start-up from the latched state (a high, b low) with vctrl rising from 0 V
* The ring drives phbuf. Each phase and the tap end in a capacitor equal to the pin they drive (a DFFHQNx1
* clock pin, 0.47 fF, and the div16 input, 0.22 fF, both measured at tt); the ring does not see them through
* phbuf, and the kit flip-flop makes the run four times longer.
* start_ok is 1 when, after vctrl has settled, the ten nodes rise in the order n0..n9 with even
* spacing in one period (fundamental mode); start_ns runs from vctrl crossing 0.2 V to the fifth
* rising edge of n0 after that crossing.

.param vmid={0.493*vdd}
.param dff_clk_cin=0.47f
.param div_cin=0.22f
.param code0=0 code1=0 code2=0 code3=0
.param thold=3n
.param tramp=20n
.param tcheck={thold+tramp+2n}
.param tsent={thold+tramp+4n}
.param tstop={tsent+1.2n}
.param tcross={thold+tramp*0.2/vmid}

* supplies and control
Vdd vdd 0 {vdd}
Vctrl vctrl 0 pwl(0 0 {thold} 0 {thold+tramp} {vmid})
Vband0 band0 0 {vdd*code0}
Vband1 band1 0 {vdd*code1}
Vband2 band2 0 {vdd*code2}
Vband3 band3 0 {vdd*code3}

* ring and its loads
Xring vctrl band0 band1 band2 band3 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring
Xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
Cph0 ph0 0 {dff_clk_cin}
Cph1 ph1 0 {dff_clk_cin}
Cph2 ph2 0 {dff_clk_cin}
Cph3 ph3 0 {dff_clk_cin}
Cph4 ph4 0 {dff_clk_cin}
Cph5 ph5 0 {dff_clk_cin}
Cph6 ph6 0 {dff_clk_cin}
Cph7 ph7 0 {dff_clk_cin}
Cph8 ph8 0 {dff_clk_cin}
Cph9 ph9 0 {dff_clk_cin}
Cdivclk divclk 0 {div_cin}

* latched state at power-up: rail A (n0 n2 n4 n6 n8) high, rail B low
.ic v(n0)={vdd} v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(n5)=0 v(n6)={vdd} v(n7)=0 v(n8)={vdd} v(n9)=0

* probes: each follows its node until tsent, then all ten swing together at 5 GHz, so every
* edge measure below finds its edge and a silent ring reads as out of order
Bprobe0 probe0 0 v=time<{tsent} ? v(n0) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe1 probe1 0 v=time<{tsent} ? v(n1) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe2 probe2 0 v=time<{tsent} ? v(n2) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe3 probe3 0 v=time<{tsent} ? v(n3) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe4 probe4 0 v=time<{tsent} ? v(n4) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe5 probe5 0 v=time<{tsent} ? v(n5) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe6 probe6 0 v=time<{tsent} ? v(n6) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe7 probe7 0 v=time<{tsent} ? v(n7) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe8 probe8 0 v=time<{tsent} ? v(n8) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))
Bprobe9 probe9 0 v=time<{tsent} ? v(n9) : 0.5*{vdd}*(1-cos(3.1416e10*(time-{tsent})))

.option method=trap
.tran 1p {tstop} 0 1p uic

* period and phase order after vctrl has settled
.meas tran edge0 when v(probe0)={vdd/2} rise=1 td={tcheck}
.meas tran edge0b when v(probe0)={vdd/2} rise=2 td={tcheck}
.meas tran edge1 when v(probe1)={vdd/2} rise=1 td={tcheck}
.meas tran edge2 when v(probe2)={vdd/2} rise=1 td={tcheck}
.meas tran edge3 when v(probe3)={vdd/2} rise=1 td={tcheck}
.meas tran edge4 when v(probe4)={vdd/2} rise=1 td={tcheck}
.meas tran edge5 when v(probe5)={vdd/2} rise=1 td={tcheck}
.meas tran edge6 when v(probe6)={vdd/2} rise=1 td={tcheck}
.meas tran edge7 when v(probe7)={vdd/2} rise=1 td={tcheck}
.meas tran edge8 when v(probe8)={vdd/2} rise=1 td={tcheck}
.meas tran edge9 when v(probe9)={vdd/2} rise=1 td={tcheck}
.meas tran period param='edge0b-edge0'
.meas tran lag1 param='(edge1-edge0)/period-floor((edge1-edge0)/period)'
.meas tran lag2 param='(edge2-edge0)/period-floor((edge2-edge0)/period)'
.meas tran lag3 param='(edge3-edge0)/period-floor((edge3-edge0)/period)'
.meas tran lag4 param='(edge4-edge0)/period-floor((edge4-edge0)/period)'
.meas tran lag5 param='(edge5-edge0)/period-floor((edge5-edge0)/period)'
.meas tran lag6 param='(edge6-edge0)/period-floor((edge6-edge0)/period)'
.meas tran lag7 param='(edge7-edge0)/period-floor((edge7-edge0)/period)'
.meas tran lag8 param='(edge8-edge0)/period-floor((edge8-edge0)/period)'
.meas tran lag9 param='(edge9-edge0)/period-floor((edge9-edge0)/period)'
.meas tran order_ok param='(abs(lag1-0.1)<0.03)*(abs(lag2-0.2)<0.03)*(abs(lag3-0.3)<0.03)*(abs(lag4-0.4)<0.03)*(abs(lag5-0.5)<0.03)*(abs(lag6-0.6)<0.03)*(abs(lag7-0.7)<0.03)*(abs(lag8-0.8)<0.03)*(abs(lag9-0.9)<0.03)'
.meas tran start_ok param='order_ok*(edge0b<tsent)*(period>100p)*(period<1n)'
.meas tran freq_ghz param='1e-9/period'

* start time, counted from vctrl crossing 0.2 V
.meas tran fifth_edge when v(probe0)={vdd/2} rise=5 td={tcross}
.meas tran start_ns param='(fifth_edge-tcross)*1e9'
.end
