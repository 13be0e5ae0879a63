* phbuf: behavioural phase buffers and divider tap

* Same ports as analog/phbuf.sp. Each output is a threshold at vdd/2, an ideal delay line and a one-pole edge.
* Fitted at tt to benches/phbuf_load.sp (transistor phbuf with 4+4-fin inputs and 8+8-fin phase outputs,
* 4.0 GHz, sampler loads; signoff sim phbuf_load --corner tt, 2026-12-24): 9.73 ps phase delay, 8.63 ps tap
* delay, 3.5 ps rise and 3.2 ps fall (10-90 %), 0.869 fF input charge a node, 104.9 uA from vdd (0.0734 mW);
* edge_tau gives about 3.4 ps 10-90 %.

.param phase_delay_fit=9.73p
.param tap_delay_fit=8.63p
.param edge_tau=1.55p
.param node_cin_fit=0.869f
.param supply_current_fit=104.9u

* one buffer: threshold, delay line, edge
* The delay line is matched at both ends, so the threshold source swings 2 vdd to give vdd at the far end.
* The one-pole edge adds 0.69 edge_tau of 50 % delay, taken out of the line. The 100 ohm output keeps
* the time step reasonable into the extracted flip-flop clock pins.
.subckt phbuf_beh_buffer in out vdd vss params: delay=10p
Bthreshold drive vss v = v(vdd,vss)*(1+tanh(40*(v(in,vss)-v(vdd,vss)/2)))
Rsource drive line_in 50
Tline line_in vss line_out vss z0=50 td={delay-0.69*edge_tau}
Rend line_out vss 50
Redge line_out edge 1k
Cedge edge vss {edge_tau/1k}
Bout drive_out vss v = v(edge,vss)
Rout drive_out out 100
.ends phbuf_beh_buffer

.subckt phbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd vss

* ring node loads, one buffer and one tap each
Cn0 n0 vss {node_cin_fit}
Cn1 n1 vss {node_cin_fit}
Cn2 n2 vss {node_cin_fit}
Cn3 n3 vss {node_cin_fit}
Cn4 n4 vss {node_cin_fit}
Cn5 n5 vss {node_cin_fit}
Cn6 n6 vss {node_cin_fit}
Cn7 n7 vss {node_cin_fit}
Cn8 n8 vss {node_cin_fit}
Cn9 n9 vss {node_cin_fit}

* phase buffers
Xphase0 n0 ph0 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase1 n1 ph1 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase2 n2 ph2 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase3 n3 ph3 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase4 n4 ph4 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase5 n5 ph5 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase6 n6 ph6 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase7 n7 ph7 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase8 n8 ph8 vdd vss phbuf_beh_buffer delay={phase_delay_fit}
Xphase9 n9 ph9 vdd vss phbuf_beh_buffer delay={phase_delay_fit}

* divider tap
Xtap0 n0 divclk vdd vss phbuf_beh_buffer delay={tap_delay_fit}

* supply current of the transistor block with its loads
Isupply vdd vss {supply_current_fit}
.ends phbuf
