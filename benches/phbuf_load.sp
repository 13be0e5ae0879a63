* phbuf_load: phase buffer delay, edge, spacing and power at 4.0 GHz into sampler clock pins
* Ten 0-vdd pulses with 15 ps edges, 25 ps apart, stand in for the ring nodes. Each phase drives the CLK pin
* of a DFFHQNx1 with D low; divclk drives a running div16. phbuf alone is on vdd_buf.

.param period=250p
.param spacing=25p
.param edge=15p
.param start=100p
.param cycle=6
.param tstop={start+10*period}
.param tref={start+(cycle-1)*period-5p}

* supplies
Vdd_buf vdd_buf 0 {vdd}
Vdd_dff vdd_dff 0 {vdd}
Vdd_div vdd_div 0 {vdd}

* ring node stand-ins
Vn0 n0 0 pulse(0 {vdd} {start+0*spacing} {edge} {edge} {period/2-edge} {period})
Vn1 n1 0 pulse(0 {vdd} {start+1*spacing} {edge} {edge} {period/2-edge} {period})
Vn2 n2 0 pulse(0 {vdd} {start+2*spacing} {edge} {edge} {period/2-edge} {period})
Vn3 n3 0 pulse(0 {vdd} {start+3*spacing} {edge} {edge} {period/2-edge} {period})
Vn4 n4 0 pulse(0 {vdd} {start+4*spacing} {edge} {edge} {period/2-edge} {period})
Vn5 n5 0 pulse(0 {vdd} {start+5*spacing} {edge} {edge} {period/2-edge} {period})
Vn6 n6 0 pulse(0 {vdd} {start+6*spacing} {edge} {edge} {period/2-edge} {period})
Vn7 n7 0 pulse(0 {vdd} {start+7*spacing} {edge} {edge} {period/2-edge} {period})
Vn8 n8 0 pulse(0 {vdd} {start+8*spacing} {edge} {edge} {period/2-edge} {period})
Vn9 n9 0 pulse(0 {vdd} {start+9*spacing} {edge} {edge} {period/2-edge} {period})

* block under test
Xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd_buf 0 phbuf

* sampler clock pins
Xdff0 0 vdd_dff ph0 0 qn0 DFFHQNx1_ASAP7_75t_R
Xdff1 0 vdd_dff ph1 0 qn1 DFFHQNx1_ASAP7_75t_R
Xdff2 0 vdd_dff ph2 0 qn2 DFFHQNx1_ASAP7_75t_R
Xdff3 0 vdd_dff ph3 0 qn3 DFFHQNx1_ASAP7_75t_R
Xdff4 0 vdd_dff ph4 0 qn4 DFFHQNx1_ASAP7_75t_R
Xdff5 0 vdd_dff ph5 0 qn5 DFFHQNx1_ASAP7_75t_R
Xdff6 0 vdd_dff ph6 0 qn6 DFFHQNx1_ASAP7_75t_R
Xdff7 0 vdd_dff ph7 0 qn7 DFFHQNx1_ASAP7_75t_R
Xdff8 0 vdd_dff ph8 0 qn8 DFFHQNx1_ASAP7_75t_R
Xdff9 0 vdd_dff ph9 0 qn9 DFFHQNx1_ASAP7_75t_R

* divider on the tap, out of reset after two cycles
Vrst div_rst 0 pwl(0 {vdd} {start+2*period} {vdd} {start+2*period+20p} 0)
Xdiv divclk div_rst fdiv vdd_div 0 div16
Nfb_p fbb fdiv vdd_div vdd_div pmos_rvt l=20n nfin=2
Nfb_n fbb fdiv 0 0 nmos_rvt l=20n nfin=2
Cw_fbb fbb 0 {cwire*cscale}

.option method=trap
.tran 0.25p {tstop} 0 0.5p uic

* delay and edge of phase 0
.meas tran ph_delay trig v(n0) val={vdd/2} td={tref} rise=1 targ v(ph0) val={vdd/2} td={tref} rise=1
.meas tran ph_delay_ps param='ph_delay*1e12'
.meas tran ph_rise trig v(ph0) val={0.1*vdd} td={tref} rise=1 targ v(ph0) val={0.9*vdd} td={tref} rise=1
.meas tran ph_rise_ps param='ph_rise*1e12'
.meas tran ph_fall trig v(ph0) val={0.9*vdd} td={tref} fall=1 targ v(ph0) val={0.1*vdd} td={tref} fall=1
.meas tran ph_fall_ps param='ph_fall*1e12'

* delay of the divider tap
.meas tran tap_delay trig v(n0) val={vdd/2} td={tref} rise=1 targ v(divclk) val={vdd/2} td={tref} rise=1
.meas tran tap_delay_ps param='tap_delay*1e12'

* adjacent rising-edge spacings, ph9 to the next ph0 included, each edge looked for after its own node edge
.meas tran t0 when v(ph0)={vdd/2} td={tref} rise=1
.meas tran t1 when v(ph1)={vdd/2} td={tref+1*spacing} rise=1
.meas tran t2 when v(ph2)={vdd/2} td={tref+2*spacing} rise=1
.meas tran t3 when v(ph3)={vdd/2} td={tref+3*spacing} rise=1
.meas tran t4 when v(ph4)={vdd/2} td={tref+4*spacing} rise=1
.meas tran t5 when v(ph5)={vdd/2} td={tref+5*spacing} rise=1
.meas tran t6 when v(ph6)={vdd/2} td={tref+6*spacing} rise=1
.meas tran t7 when v(ph7)={vdd/2} td={tref+7*spacing} rise=1
.meas tran t8 when v(ph8)={vdd/2} td={tref+8*spacing} rise=1
.meas tran t9 when v(ph9)={vdd/2} td={tref+9*spacing} rise=1
.meas tran t10 when v(ph0)={vdd/2} td={tref} rise=2
.meas tran spacing_sys_ps param='1e12*max(max(max(max(abs(t1-t0-spacing), abs(t2-t1-spacing)), max(abs(t3-t2-spacing), abs(t4-t3-spacing))), max(max(abs(t5-t4-spacing), abs(t6-t5-spacing)), max(abs(t7-t6-spacing), abs(t8-t7-spacing)))), max(abs(t9-t8-spacing), abs(t10-t9-spacing)))'

* input charge of n0 over one rising edge, as a capacitance
.meas tran qin integ i(Vn0) from={tref} to={tref+105p}
.meas tran ph_input_cap_ff param='-qin/vdd*1e15'

* supply power of phbuf over six cycles
.meas tran ibuf avg i(Vdd_buf) from={start+4*period} to={start+10*period}
.meas tran phbuf_power_mw param='-ibuf*vdd*1e3'

.end
