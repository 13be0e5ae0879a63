* Current-steering charge pump
.subckt cp up upb dn dnb vctrl ibias trim0 trim1 preset vmid vdd vss
.param c_gate_up=1p c_dummy=0.5p

* trim decode
Xinv_trim0 trim0 trim0_n vdd vss cp_inv nfin=1 $ 1 fin: static decode, drives two gates
Xinv_trim1 trim1 trim1_n vdd vss cp_inv nfin=1 $ 1 fin: static decode, drives two gates
Xnor_a trim0_n trim1 enable_a vdd vss cp_nor2 nfin=1 $ 1 fin: static decode
Xinv_a enable_a enable_a_n vdd vss cp_inv nfin=1 $ 1 fin: static decode
Xnor_c trim0_n trim1_n enable_c vdd vss cp_nor2 nfin=1 $ 1 fin: static decode

* DN unit mirror: 0.625 uA a fin in every sink
* Sources, sinks, replica and diode are 320 nm long: at a given overdrive a longer channel carries less
* current a fin, so the same current takes more fins, and the threshold mismatch (12 mV over the root of the
* fins) moves the current less. Four times the fins of a 40 nm design at eight times its length cost some
* 25 mV of the control window's headroom at ss.
Ndiode ibias ibias vss vss nmos_lvt l=320n nfin=32 $ 32 fins: 20 uA at 0.625 uA a fin, the density of every sink

* segment gates: on joins the mirror line, off ties the gate to its rail
Xgate_a ibias gate_dn_a gate_up gate_up_a enable_a enable_a_n vdd vss cp_segment_gate
Xgate_b ibias gate_dn_b gate_up gate_up_b trim1 trim1_n vdd vss cp_segment_gate
Xgate_c ibias gate_dn_c gate_up gate_up_c enable_c enable_c_n vdd vss cp_segment_gate

* DN sinks: base 60 uA (00), segment a 10 uA (01), b 25 uA (1x), c 15 uA (11)
Nsink_base dn_sink ibias vss vss nmos_lvt l=320n nfin=96 $ 96 fins: 60 uA, trim 00 alone
Nsink_a dn_sink gate_dn_a vss vss nmos_lvt l=320n nfin=16 $ 16 fins: 10 uA, with the base trim 01
Nsink_b dn_sink gate_dn_b vss vss nmos_lvt l=320n nfin=40 $ 40 fins: 25 uA, with the base trim 10
Nsink_c dn_sink gate_dn_c vss vss nmos_lvt l=320n nfin=24 $ 24 fins: 15 uA, with base and b trim 11

* UP sources, the same segments, gate from the servo
Np_src_base up_source gate_up vdd vdd pmos_lvt l=320n nfin=144 $ 144 fins: 1.5 a sink fin, low overdrive, saturated with 0.2 V headroom at ss
Np_src_a up_source gate_up_a vdd vdd pmos_lvt l=320n nfin=24 $ 24 fins: 10 uA
Np_src_b up_source gate_up_b vdd vdd pmos_lvt l=320n nfin=60 $ 60 fins: 25 uA
Np_src_c up_source gate_up_c vdd vdd pmos_lvt l=320n nfin=36 $ 36 fins: 15 uA
Xinv_c enable_c enable_c_n vdd vss cp_inv nfin=1 $ 1 fin: static decode

* steering drivers, gated by preset
Xinv_preset preset preset_n vdd vss cp_inv nfin=2 $ 2 fins: drives the four steering gates
Xgate_up_v up preset_n gate_up_v vdd vss cp_nand2 nfin=4 $ 4 fins: switches the 40-fin gate within the narrowest pulse
Xgate_up_d upb preset gate_up_d vdd vss cp_nor2 nfin=4 $ 4 fins: equal to its pair
Xgate_dn_v dnb preset gate_dn_v vdd vss cp_nor2 nfin=4 $ 4 fins: switches the 30-fin gate within the narrowest pulse
Xgate_dn_d dn preset_n gate_dn_d vdd vss cp_nand2 nfin=4 $ 4 fins: equal to its pair

* steering switches
Np_sw_up_v vctrl gate_up_v up_source vdd pmos_slvt l=20n nfin=40 $ 40 fins: under 50 mV at 150 uA, ss, window bottom
Np_sw_up_d dummy gate_up_d up_source vdd pmos_slvt l=20n nfin=40 $ 40 fins: equal to its pair
Nsw_dn_v vctrl gate_dn_v dn_sink vss nmos_slvt l=20n nfin=30 $ 30 fins: under 50 mV at 150 uA, ss, window top
Nsw_dn_d dummy gate_dn_d dn_sink vss nmos_slvt l=20n nfin=30 $ 30 fins: equal to its pair

* replica of two 20 uA units, drains joined at replica
* Its own sink and source set the UP current of every trim against the DN current, so its mismatch counts in
* full: 40 uA gives it two thirds of the base segments' fins.
Np_rep_src rep_up gate_up vdd vdd pmos_lvt l=320n nfin=96 $ 96 fins: 40 uA, the fin density and length of every source segment
Np_rep_steer replica vss rep_up vdd pmos_slvt l=20n nfin=16 $ 16 fins: 2.5 uA a fin, about the steering switch's density
Nrep_steer replica vdd rep_dn vss nmos_slvt l=20n nfin=12 $ 12 fins: 3.3 uA a fin, about the steering switch's density
Nrep_sink rep_dn ibias vss vss nmos_lvt l=320n nfin=64 $ 64 fins: 40 uA, the fin density and length of every sink segment

* amplifier bias
Nbias_leg bias_p ibias vss vss nmos_lvt l=320n nfin=16 $ 16 fins, 320 nm like the diode: 10 uA leg for the PMOS tails
Np_bias_diode bias_p bias_p vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: 2.5 uA a fin like the amplifier tails

* servo: replica node to vctrl through the UP gate
Xservo replica vctrl gate_up ibias bias_p vdd vss cp_ota size=1 $ size 1: a slow servo, 10 uA tails
Cgate_up gate_up vdd {c_gate_up*cscale} $ 1 pF: dominant pole of the servo, holds the UP gate through switching

* dummy-node follower
Xfollower vctrl dummy dummy ibias bias_p vdd vss cp_ota size=2 $ size 2: follows vctrl within a reference cycle
Cdummy dummy vss {c_dummy*cscale} $ 0.5 pF: holds the dummy node while a pulse steers into it

* preset switch to vmid
Npreset vctrl preset vmid vss nmos_lvt l=20n nfin=24 $ 24 fins: with the PMOS, under 1 kohm at ss and at -40 C
Np_preset vctrl preset_n vmid vdd pmos_lvt l=20n nfin=24 $ 24 fins: carries the upper half of the window

* wire loads
Cw_trim0_n trim0_n vss {cwire*cscale}
Cw_trim1_n trim1_n vss {cwire*cscale}
Cw_enable_a enable_a vss {cwire*cscale}
Cw_enable_a_n enable_a_n vss {cwire*cscale}
Cw_enable_c enable_c vss {cwire*cscale}
Cw_enable_c_n enable_c_n vss {cwire*cscale}
Cw_dn_sink dn_sink vss {cwire*cscale}
Cw_up_source up_source vss {cwire*cscale}
Cw_gate_up gate_up vss {cwire*cscale}
Cw_gate_dn_a gate_dn_a vss {cwire*cscale}
Cw_gate_dn_b gate_dn_b vss {cwire*cscale}
Cw_gate_dn_c gate_dn_c vss {cwire*cscale}
Cw_gate_up_a gate_up_a vss {cwire*cscale}
Cw_gate_up_b gate_up_b vss {cwire*cscale}
Cw_gate_up_c gate_up_c vss {cwire*cscale}
Cw_preset_n preset_n vss {cwire*cscale}
Cw_gate_up_v gate_up_v vss {cwire*cscale}
Cw_gate_up_d gate_up_d vss {cwire*cscale}
Cw_gate_dn_v gate_dn_v vss {cwire*cscale}
Cw_gate_dn_d gate_dn_d vss {cwire*cscale}
Cw_dummy dummy vss {cwire*cscale}
Cw_rep_up rep_up vss {cwire*cscale}
Cw_replica replica vss {cwire*cscale}
Cw_rep_dn rep_dn vss {cwire*cscale}
Cw_bias_p bias_p vss {cwire*cscale}
Cw_vctrl vctrl vss {cwire*cscale}
.ends cp

* complementary-input transconductance amplifier, input range rail to rail
.subckt cp_ota inp inn out bias_n bias_p vdd vss size=1
Ntail tail_n bias_n vss vss nmos_lvt l=320n nfin={16*size} $ 16 fins a size, 320 nm like the diode: 10 uA from its 20 uA
Nin_p load_p inp tail_n vss nmos_slvt l=20n nfin={2*size} $ 2 fins a size: slvt keeps the pair on down to 0.3 V
Nin_n out inn tail_n vss nmos_slvt l=20n nfin={2*size} $ 2 fins a size: equal to its pair
Np_load_d load_p load_p vdd vdd pmos_lvt l=40n nfin={2*size} $ 2 fins a size: long mirror for gain and matching
Np_load_o out load_p vdd vdd pmos_lvt l=40n nfin={2*size} $ 2 fins a size: equal to its diode
Np_tail tail_p bias_p vdd vdd pmos_lvt l=40n nfin={4*size} $ 4 fins a size: 10 uA from the PMOS bias diode
Np_in_p load_n inp tail_p vdd pmos_slvt l=20n nfin={2*size} $ 2 fins a size: slvt keeps the pair on up to 0.4 V
Np_in_n out inn tail_p vdd pmos_slvt l=20n nfin={2*size} $ 2 fins a size: equal to its pair
Nload_d load_n load_n vss vss nmos_lvt l=40n nfin={2*size} $ 2 fins a size: long mirror for gain and matching
Nload_o out load_n vss vss nmos_lvt l=40n nfin={2*size} $ 2 fins a size: equal to its diode
Cw_tail_n tail_n vss {cwire*cscale}
Cw_load_p load_p vss {cwire*cscale}
Cw_tail_p tail_p vss {cwire*cscale}
Cw_load_n load_n vss {cwire*cscale}
.ends cp_ota

* segment gate switch: pass gates to the bias lines when on, rails when off
.subckt cp_segment_gate bias_dn gate_dn bias_up gate_up enable enable_n vdd vss
Npass_dn bias_dn enable gate_dn vss nmos_lvt l=20n nfin=1 $ 1 fin: carries only gate charge
Np_pass_dn bias_dn enable_n gate_dn vdd pmos_lvt l=20n nfin=1 $ 1 fin: carries only gate charge
Noff_dn gate_dn enable_n vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds an unused sink off
Npass_up bias_up enable gate_up vss nmos_lvt l=20n nfin=1 $ 1 fin: carries only gate charge
Np_pass_up bias_up enable_n gate_up vdd pmos_lvt l=20n nfin=1 $ 1 fin: carries only gate charge
Np_off_up gate_up enable vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holds an unused source off
.ends cp_segment_gate

* inverter
.subckt cp_inv a y vdd vss nfin=1
Np y a vdd vdd pmos_rvt l=20n nfin={nfin} $ sized per instance
Nn y a vss vss nmos_rvt l=20n nfin={nfin} $ sized per instance
.ends cp_inv

* 2-input NAND
.subckt cp_nand2 a b y vdd vss nfin=1
Npa y a vdd vdd pmos_rvt l=20n nfin={nfin} $ sized per instance
Npb y b vdd vdd pmos_rvt l=20n nfin={nfin} $ same as the other input
Nna y a mid vss nmos_rvt l=20n nfin={2*nfin} $ twice: two in series
Nnb mid b vss vss nmos_rvt l=20n nfin={2*nfin} $ twice: two in series
Cw_mid mid vss {cwire*cscale}
.ends cp_nand2

* 2-input NOR
.subckt cp_nor2 a b y vdd vss nfin=1
Npa mid a vdd vdd pmos_rvt l=20n nfin={2*nfin} $ twice: two in series
Npb y b mid vdd pmos_rvt l=20n nfin={2*nfin} $ twice: two in series
Nna y a vss vss nmos_rvt l=20n nfin={nfin} $ sized per instance
Nnb y b vss vss nmos_rvt l=20n nfin={nfin} $ same as the other input
Cw_mid mid vss {cwire*cscale}
.ends cp_nor2
