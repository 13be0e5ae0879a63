* refbuf: behavioural twin
* Same ports as analog/refbuf.sp. A threshold at vdd/2, a fitted delay and a linear output edge.
* ref_in in, ref_clk out, vdd, vss (output levels are referred to ground).
* Fitted at tt to the transistor refbuf in the pfd_pulse bench (ref_in after its 1 kohm source to ref_clk,
* both at vdd/2), run at tt on 2026-12-21.
.subckt refbuf ref_in ref_clk vdd vss
.param tpd_rise=13.0p
.param tpd_fall=13.9p
.param edge_full=12.5p
.param step_min=0.1p
.param bridge_lag=0.9p $ threshold found one time step late, at a 1 ps maximum step

* threshold
Ain [ref_in] [in_d] refbuf_twin_adc
.model refbuf_twin_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay={step_min} fall_delay={step_min})

* delay, less the threshold step and half the output edge
Adelay in_d out_d refbuf_twin_delay
.model refbuf_twin_delay d_buffer(rise_delay={tpd_rise-bridge_lag-step_min-edge_full/2}
+ fall_delay={tpd_fall-bridge_lag-step_min-edge_full/2} input_load=1e-15)

* output edge: 10 ps 10-90 % is 12.5 ps full swing
Aout [out_d] [ref_clk] refbuf_twin_dac
.model refbuf_twin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise={edge_full} t_fall={edge_full})
.ends refbuf
