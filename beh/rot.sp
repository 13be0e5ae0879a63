* rot: behavioural phase rotator

* Same ports as analog/rot.sp. Each phase is slowed by one pole, as the transistor drivers' ramps are; each
* cell takes the mean of its selected A and B phases weighted by the word's legs, (16 - k)/16 of A and k/16
* of B with k the number of word lines above vdd/2, and a threshold at vdd/2, an ideal delay line and a
* one-pole edge make its output. The selects and the word weigh by their voltage, so a line in mid-swing
* gives a weight in between, as a switch in mid-swing does.
* Fitted at tt to the rot bench on the transistor rotator with its tri-state muxes and slvt stages (signoff
* sim rot --corner tt, 2026-12-24): 56.6 ps from ph0's rising edge to pr0's at code 0 in the sweep run,
* 4.17 fF input charge a phase over a rising edge, 1.50 mW; the slowing pole's 30 ps is about the drivers'
* ramps. Not checked against the transistor rotator on ideal phases since this fit.

.param rot_ramp_tau=30p
.param rot_delay_fit={56.6p-0.69*rot_ramp_tau}
.param rot_edge_tau=2.0p
.param rot_cin_fit=4.17f
.param rot_supply_fit={1.50m/0.7}

* one output: threshold, delay line, edge, as in beh/phbuf.sp
.subckt rot_beh_buffer in out vdd vss params: delay=10p
Bthreshold drive vss v = v(vdd,vss)*(1+tanh(40*(v(in,vss)-v(vdd,vss)/2)))
Rsource drive line_in 50
Tline line_in vss line_out vss z0=50 td={delay-0.69*rot_edge_tau}
Rend line_out vss 50
Redge line_out edge 1k
Cedge edge vss {rot_edge_tau/1k}
Bout drive_out vss v = v(edge,vss)
Rout drive_out out 100
.ends rot_beh_buffer

* one cell: a0..a4 and b0..b4 are the slowed phases it can select
.subckt rot_beh_cell a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr vdd vss
Bmix mix vss v = (1-v(legs,vss))*(v(sa0,vss)*v(a0,vss)+v(sa1,vss)*v(a1,vss)+v(sa2,vss)*v(a2,vss)+v(sa3,vss)*v(a3,vss)+v(sa4,vss)*v(a4,vss))/v(vdd,vss) + v(legs,vss)*(v(sb0,vss)*v(b0,vss)+v(sb1,vss)*v(b1,vss)+v(sb2,vss)*v(b2,vss)+v(sb3,vss)*v(b3,vss)+v(sb4,vss)*v(b4,vss))/v(vdd,vss)
Xout mix pr vdd vss rot_beh_buffer delay={rot_delay_fit}
.ends rot_beh_cell

.subckt rot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 pr0 pr1 pr2 pr3 pr4 pr5 pr6 pr7 pr8 pr9 vdd vss

* input charge of each phase
Cin0 ph0 vss {rot_cin_fit}
Cin1 ph1 vss {rot_cin_fit}
Cin2 ph2 vss {rot_cin_fit}
Cin3 ph3 vss {rot_cin_fit}
Cin4 ph4 vss {rot_cin_fit}
Cin5 ph5 vss {rot_cin_fit}
Cin6 ph6 vss {rot_cin_fit}
Cin7 ph7 vss {rot_cin_fit}
Cin8 ph8 vss {rot_cin_fit}
Cin9 ph9 vss {rot_cin_fit}

* the phases slowed as by the drivers' ramps
Bslow0 d0 vss v = v(ph0,vss)
Bslow1 d1 vss v = v(ph1,vss)
Bslow2 d2 vss v = v(ph2,vss)
Bslow3 d3 vss v = v(ph3,vss)
Bslow4 d4 vss v = v(ph4,vss)
Bslow5 d5 vss v = v(ph5,vss)
Bslow6 d6 vss v = v(ph6,vss)
Bslow7 d7 vss v = v(ph7,vss)
Bslow8 d8 vss v = v(ph8,vss)
Bslow9 d9 vss v = v(ph9,vss)
Rslow0 d0 s0 1k
Rslow1 d1 s1 1k
Rslow2 d2 s2 1k
Rslow3 d3 s3 1k
Rslow4 d4 s4 1k
Rslow5 d5 s5 1k
Rslow6 d6 s6 1k
Rslow7 d7 s7 1k
Rslow8 d8 s8 1k
Rslow9 d9 s9 1k
Cslow0 s0 vss {rot_ramp_tau/1k}
Cslow1 s1 vss {rot_ramp_tau/1k}
Cslow2 s2 vss {rot_ramp_tau/1k}
Cslow3 s3 vss {rot_ramp_tau/1k}
Cslow4 s4 vss {rot_ramp_tau/1k}
Cslow5 s5 vss {rot_ramp_tau/1k}
Cslow6 s6 vss {rot_ramp_tau/1k}
Cslow7 s7 vss {rot_ramp_tau/1k}
Cslow8 s8 vss {rot_ramp_tau/1k}
Cslow9 s9 vss {rot_ramp_tau/1k}

* the share of the legs on side B, 0 to 1, each word line counted by its threshold at vdd/2
Blegs legs vss v = (u(v(w0,vss)-v(vdd,vss)/2)+u(v(w1,vss)-v(vdd,vss)/2)+u(v(w2,vss)-v(vdd,vss)/2)+u(v(w3,vss)-v(vdd,vss)/2)+u(v(w4,vss)-v(vdd,vss)/2)+u(v(w5,vss)-v(vdd,vss)/2)+u(v(w6,vss)-v(vdd,vss)/2)+u(v(w7,vss)-v(vdd,vss)/2)+u(v(w8,vss)-v(vdd,vss)/2)+u(v(w9,vss)-v(vdd,vss)/2)+u(v(w10,vss)-v(vdd,vss)/2)+u(v(w11,vss)-v(vdd,vss)/2)+u(v(w12,vss)-v(vdd,vss)/2)+u(v(w13,vss)-v(vdd,vss)/2)+u(v(w14,vss)-v(vdd,vss)/2)+u(v(w15,vss)-v(vdd,vss)/2))/16

* ten cells, wired as in analog/rot.sp
Xcell0 s0 s2 s4 s6 s8 s1 s3 s5 s7 s9 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr0 vdd vss rot_beh_cell
Xcell1 s1 s3 s5 s7 s9 s2 s4 s6 s8 s0 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr1 vdd vss rot_beh_cell
Xcell2 s2 s4 s6 s8 s0 s3 s5 s7 s9 s1 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr2 vdd vss rot_beh_cell
Xcell3 s3 s5 s7 s9 s1 s4 s6 s8 s0 s2 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr3 vdd vss rot_beh_cell
Xcell4 s4 s6 s8 s0 s2 s5 s7 s9 s1 s3 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr4 vdd vss rot_beh_cell
Xcell5 s5 s7 s9 s1 s3 s6 s8 s0 s2 s4 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr5 vdd vss rot_beh_cell
Xcell6 s6 s8 s0 s2 s4 s7 s9 s1 s3 s5 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr6 vdd vss rot_beh_cell
Xcell7 s7 s9 s1 s3 s5 s8 s0 s2 s4 s6 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr7 vdd vss rot_beh_cell
Xcell8 s8 s0 s2 s4 s6 s9 s1 s3 s5 s7 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr8 vdd vss rot_beh_cell
Xcell9 s9 s1 s3 s5 s7 s0 s2 s4 s6 s8 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 legs pr9 vdd vss rot_beh_cell

* supply current of the transistor block with its loads
Isupply vdd vss {rot_supply_fit}
.ends rot
