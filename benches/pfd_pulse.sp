* pfd_pulse: detector pulses behind the reference buffers, 250 MHz, fb skewed by skew_ps
* Two refbuf instances give ref and fb identical edges. A second detector, fb 50 ps late, checks the gain.
* Each detector output drives an inverter of 4+4 fins, standing in for a pump switch gate.

* fb's first edge must follow the supply ramp: skew_ps above -800
.param skew_ps=0
.param period=4n
* 25 ps full swing is 20 ps 10-90 %
.param edge=25p
.param start=1n
.param tmeas=8.8n

* supplies, ramped: the detector's operating point does not converge at ff and -40 C
Vdd_src vdd_src 0 pwl(0 0 200p {vdd})
Vdd_pfd vdd_pfd 0 pwl(0 0 200p {vdd})
Vdd_ref vdd_ref 0 pwl(0 0 200p {vdd})
Vdd_gain vdd_gain 0 pwl(0 0 200p {vdd})
Ven pfd_en 0 pwl(0 0 200p {vdd})

* 0-vdd pulses, 20 ps 10-90 % edges, behind 1 kohm
Vref_pad ref_pad 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vfb_pad fb_pad 0 pulse(0 {vdd} {start+skew_ps*1p} {edge} {edge} {period/2-edge} {period})
Vfb50_pad fb50_pad 0 pulse(0 {vdd} {start+50p} {edge} {edge} {period/2-edge} {period})
Rref ref_pad ref_in 1k
Rfb fb_pad fb_in 1k
Rfb50 fb50_pad fb50_in 1k

* buffers
Xrefbuf ref_in ref_clk vdd_ref 0 refbuf
Xfbbuf fb_in fb_clk vdd_src 0 refbuf
Xrefbuf2 ref_in ref_clk2 vdd_src 0 refbuf
Xfbbuf2 fb50_in fb_clk2 vdd_src 0 refbuf

* detector under test, and the gain copy
Xpfd ref_clk fb_clk pfd_en up upb dn dnb vdd_pfd 0 pfd
Xpfd2 ref_clk2 fb_clk2 pfd_en up2 upb2 dn2 dnb2 vdd_gain 0 pfd

* pump switch gate loads
Nup_p up_l up vdd_src vdd_src pmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Nup_n up_l up 0 0 nmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Nupb_p upb_l upb vdd_src vdd_src pmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Nupb_n upb_l upb 0 0 nmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Ndn_p dn_l dn vdd_src vdd_src pmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Ndn_n dn_l dn 0 0 nmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Ndnb_p dnb_l dnb vdd_src vdd_src pmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Ndnb_n dnb_l dnb 0 0 nmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Nup2_p up2_l up2 vdd_src vdd_src pmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Nup2_n up2_l up2 0 0 nmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Nupb2_p upb2_l upb2 vdd_src vdd_src pmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Nupb2_n upb2_l upb2 0 0 nmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Ndn2_p dn2_l dn2 vdd_src vdd_src pmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Ndn2_n dn2_l dn2 0 0 nmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Ndnb2_p dnb2_l dnb2 vdd_src vdd_src pmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate
Ndnb2_n dnb2_l dnb2 0 0 nmos_rvt l=20n nfin=4 $ 4 fins: the largest pump switch gate

.option method=trap
.tran 1p 13.5n

* edges in the third cycle
.meas tran t_ref when v(ref_clk)={vdd/2} rise=1 td={tmeas}
.meas tran t_fb when v(fb_clk)={vdd/2} rise=1 td={tmeas}
.meas tran t_up_r when v(up)={vdd/2} rise=1 td={tmeas}
.meas tran t_up_f when v(up)={vdd/2} fall=1 td={tmeas}
.meas tran t_upb_f when v(upb)={vdd/2} fall=1 td={tmeas}
.meas tran t_upb_r when v(upb)={vdd/2} rise=1 td={tmeas}
.meas tran t_dn_r when v(dn)={vdd/2} rise=1 td={tmeas}
.meas tran t_dn_f when v(dn)={vdd/2} fall=1 td={tmeas}
.meas tran t_dnb_f when v(dnb)={vdd/2} fall=1 td={tmeas}
.meas tran t_dnb_r when v(dnb)={vdd/2} rise=1 td={tmeas}

* pulse widths, overlap, delays
.meas tran reset_pulse_ps param='(t_up_f-t_up_r)/1p'
.meas tran dn_pulse_ps param='(t_dn_f-t_dn_r)/1p'
.meas tran up_dn_overlap_ps param='(min(t_up_f,t_dn_f)-max(t_up_r,t_dn_r))/1p'
.meas tran up_dn_rise_skew_ps param='(t_up_r-t_dn_r)/1p'
.meas tran ref_to_up_ps param='(t_up_r-t_ref)/1p'
.meas tran fb_to_dn_ps param='(t_dn_r-t_fb)/1p'
.meas tran ref_to_up_off_ps param='(t_up_f-t_ref)/1p'

* complementary pairs, worst crossing misalignment
.meas tran updn_skew_ps param='max(max(abs(t_up_r-t_upb_f),abs(t_up_f-t_upb_r)),max(abs(t_dn_r-t_dnb_f),abs(t_dn_f-t_dnb_r)))/1p'

* output and reference buffer edges, 10-90 %
.meas tran t_up_10 when v(up)={0.1*vdd} rise=1 td={tmeas}
.meas tran t_up_90 when v(up)={0.9*vdd} rise=1 td={tmeas}
.meas tran up_rise_ps param='(t_up_90-t_up_10)/1p'
.meas tran t_ref_r10 when v(ref_clk)={0.1*vdd} rise=1 td={tmeas}
.meas tran t_ref_r90 when v(ref_clk)={0.9*vdd} rise=1 td={tmeas}
.meas tran t_ref_f90 when v(ref_clk)={0.9*vdd} fall=1 td={tmeas}
.meas tran t_ref_f10 when v(ref_clk)={0.1*vdd} fall=1 td={tmeas}
.meas tran refbuf_rise_ps param='(t_ref_r90-t_ref_r10)/1p'
.meas tran refbuf_fall_ps param='(t_ref_f10-t_ref_f90)/1p'

* power over one whole cycle
.meas tran i_pfd avg i(Vdd_pfd) from={tmeas} to={tmeas+period}
.meas tran i_refbuf avg i(Vdd_ref) from={tmeas} to={tmeas+period}
.meas tran pfd_power_mw param='-i_pfd*vdd*1e3'
.meas tran refbuf_power_mw param='-i_refbuf*vdd*1e3'

* gain copy: fb 50 ps late
.meas tran t_up2_r when v(up2)={vdd/2} rise=1 td={tmeas}
.meas tran t_up2_f when v(up2)={vdd/2} fall=1 td={tmeas}
.meas tran t_dn2_r when v(dn2)={vdd/2} rise=1 td={tmeas}
.meas tran t_dn2_f when v(dn2)={vdd/2} fall=1 td={tmeas}
.meas tran updn_diff_ps param='((t_up2_f-t_up2_r)-(t_dn2_f-t_dn2_r))/1p'
.meas tran gain_err_ps param='((t_up2_f-t_up2_r)-(t_dn2_f-t_dn2_r))/1p-50'

.end
