* Reference input buffer, behavioural
.subckt refbuf ref_in ref_clk vdd vss
.param tpd_rise=13.0p $ ref_in to ref_clk at vdd/2, pfd_pulse bench at tt, 2026-12-21
.param tpd_fall=13.9p $ the same for the falling edge
.param edge_full=12.5p $ 10 ps 10-90 % output edge
.param step_min=0.1p $ least XSPICE delay
.param bridge_lag=0.9p $ threshold found one time step late, at a 1 ps maximum step

* detect vdd/2
Ain [ref_in] [in_d] refbuf_twin_adc
.model refbuf_twin_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay={step_min} fall_delay={step_min})

* delay to the fitted crossing
Adelay in_d out_d refbuf_twin_delay
.model refbuf_twin_delay d_buffer(rise_delay={tpd_rise-bridge_lag-step_min-edge_full/2}
+ fall_delay={tpd_fall-bridge_lag-step_min-edge_full/2} input_load=1e-15)

* drive ref_clk from ground
Aout [out_d] [ref_clk] refbuf_twin_dac
.model refbuf_twin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise={edge_full} t_fall={edge_full})
.ends refbuf
