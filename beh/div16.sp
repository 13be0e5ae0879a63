* div16: behavioural divide-by-16
* Same ports as analog/div16.sp: an XSPICE ripple of four toggle flip-flops with asynchronous reset.
* Fitted at tt to benches/div16_range.sp (tt, transistor div16, fin = 4.0 GHz).

.param bridge_delay=1p
.param edge_ramp=12.5p
* fitted so that div_delay_ps reads 91.1, as on transistors
.param stage_delay=19.9p
* half the n0 input charge of phbuf_load at tt, which drives two inputs of this size
.param divclk_cin_fit=0.22f
* div_power_mw at 4.0 GHz over vdd
.param supply_current_fit=9.9u

.subckt div16 divclk div_rst fdiv vdd vss

* input load and supply current of the transistor block
Cdivclk divclk vss {divclk_cin_fit}
Isupply vdd vss {supply_current_fit}

* inputs to digital, thresholds at vdd/2
Bclk clk_level vss v = v(divclk,vss)/v(vdd,vss)
Brst rst_level vss v = v(div_rst,vss)/v(vdd,vss)
Ain [clk_level rst_level] [clk_digital rst_digital] div16_beh_adc

* four toggle stages, each clocked by the previous stage's inverted output
Astage1 q1b clk_digital NULL rst_digital q1 q1b div16_beh_toggle
Astage2 q2b q1b NULL rst_digital q2 q2b div16_beh_toggle
Astage3 q3b q2b NULL rst_digital q3 q3b div16_beh_toggle
Astage4 q4b q3b NULL rst_digital q4 q4b div16_beh_toggle

* output with a linear edge, scaled to the supply
Aout [q4] [fdiv_level] div16_beh_dac
Bfdiv fdiv vss v = v(vdd,vss)*v(fdiv_level,vss)

.model div16_beh_adc adc_bridge(in_low=0.49 in_high=0.51 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model div16_beh_toggle d_dff(clk_delay={stage_delay} set_delay={stage_delay} reset_delay={stage_delay}
+ rise_delay=1e-15 fall_delay=1e-15 ic=0)
.model div16_beh_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge_ramp} t_fall={edge_ramp})
.ends div16
