* Phase-frequency detector, behavioural
.subckt pfd ref fb pfd_en up upb dn dnb vdd vss
.param td_up=38.1p $ ref to up at vdd/2, pfd_pulse bench at tt, 2026-12-22, the RC reset delay
.param td_dn=38.1p $ fb to dn, the same run
.param reset_pulse=49.9p $ up and dn width at zero skew, the same run
.param edge_full=12.5p $ 10 ps 10-90 % output edge
.param step_min=0.1p $ least XSPICE delay
.param edge_lag=1.9p $ bridge latency seen in the twin's own run, 1 ps maximum step
.param reset_lag=2.7p $ the same, around the reset loop

* detect vdd/2
Ain [ref fb pfd_en vdd] [ref_d fb_d en_d one] pfd_twin_adc
.model pfd_twin_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay={step_min} fall_delay={step_min})

* set up on ref and dn on fb
Aup one ref_d NULL rst q_up q_upb pfd_twin_dff_up
Adn one fb_d NULL rst q_dn q_dnb pfd_twin_dff_dn
.model pfd_twin_dff_up d_dff(clk_delay={td_up-edge_lag-2*step_min-edge_full/2} set_delay={step_min} reset_delay={step_min}
+ rise_delay={step_min} fall_delay={step_min} ic=0)
.model pfd_twin_dff_dn d_dff(clk_delay={td_dn-edge_lag-2*step_min-edge_full/2} set_delay={step_min} reset_delay={step_min}
+ rise_delay={step_min} fall_delay={step_min} ic=0)

* reset when both are set or disabled
* pfd_en resets at once, where the transistor detector takes its reset delay.
Aboth [q_up q_dn] both pfd_twin_and
.model pfd_twin_and d_and(rise_delay={reset_pulse-reset_lag-3*step_min} fall_delay={step_min} input_load=1e-15)
Aen_n en_d en_n pfd_twin_inv
.model pfd_twin_inv d_inverter(rise_delay={step_min} fall_delay={step_min} input_load=1e-15)
Arst [both en_n] rst pfd_twin_or
.model pfd_twin_or d_or(rise_delay={step_min} fall_delay={step_min} input_load=1e-15)

* drive the outputs from ground
Aout [q_up q_upb q_dn q_dnb] [up upb dn dnb] pfd_twin_dac
.model pfd_twin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise={edge_full} t_fall={edge_full})
.ends pfd
