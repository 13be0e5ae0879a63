* Divide-by-16 with retimed output, behavioural
.subckt div16 divclk div_rst fdiv vdd vss
.param bridge_delay=1p $ threshold delay, inside the fitted total
.param edge_ramp=12.5p $ 10 ps 10-90 % output edge
.param stage_delay=20p $ ripple stage, about a transistor stage at tt; no output edge depends on it
.param retime_delay=28.1p $ fitted so that div_delay_ps reads 36.6 as on transistors, div16_range at tt, 2026-12-22
.param divclk_cin_fit=0.22f $ half the n0 input charge of phbuf_load at tt, which drives two such inputs
.param supply_current_fit=13.6u $ div_power_mw at 4.0 GHz over vdd, div16_range at tt, 2026-12-22

* load the input and the supply
Cdivclk divclk vss {divclk_cin_fit}
Isupply vdd vss {supply_current_fit}

* detect vdd/2
Bclk clk_level vss v = v(divclk,vss)/v(vdd,vss)
Brst rst_level vss v = v(div_rst,vss)/v(vdd,vss)
Ain [clk_level rst_level] [clk_digital rst_digital] div16_beh_adc

* count from 9 in four toggle stages
Astage1 q1b clk_digital rst_digital NULL q1 q1b div16_beh_toggle
Astage2 q2b q1b NULL rst_digital q2 q2b div16_beh_toggle
Astage3 q3b q2b NULL rst_digital q3 q3b div16_beh_toggle
Astage4 q4b q3b rst_digital NULL q4 q4b div16_beh_toggle

* retime on the next edge: fdiv rises on the eighth
Aretime q4 clk_digital rst_digital NULL q_retime fdiv_digital div16_beh_retime

* drive fdiv, scaled to the supply
Aout [fdiv_digital] [fdiv_level] div16_beh_dac
Bfdiv fdiv vss v = v(vdd,vss)*v(fdiv_level,vss)

.model div16_beh_adc adc_bridge(in_low=0.49 in_high=0.51 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model div16_beh_toggle d_dff(clk_delay={stage_delay} set_delay={stage_delay} reset_delay={stage_delay}
+ rise_delay=1e-15 fall_delay=1e-15 ic=0)
.model div16_beh_retime d_dff(clk_delay={retime_delay} set_delay={retime_delay} reset_delay={retime_delay}
+ rise_delay=1e-15 fall_delay=1e-15 ic=1)
.model div16_beh_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge_ramp} t_fall={edge_ramp})
.ends div16
