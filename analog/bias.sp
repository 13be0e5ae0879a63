* Beta-multiplier bias and vmid buffer
.subckt bias bias_en ibias vmid vdd vss
.param r_core=6.0k r_string=200k vmid_fraction=0.48 c_miller=0.3p c_core=0.2p

* enable
Xinv_enable bias_en enable_n vdd vss bias_inv

* beta multiplier, 10 uA a branch, lines decoupled to slow the start-up edge
Ncore_diode core_n core_n vss vss nmos_lvt l=40n nfin=4 $ 4 fins: 2.5 uA a fin, moderate inversion
Ncore_wide core_p core_n core_r vss nmos_lvt l=40n nfin=16 $ 16 fins: four times the diode sets the Vgs step
Rcore core_r vss {r_core*rscale} $ 6 kohm: 10 uA a branch at tt
Ccore_p core_p vdd {c_core*cscale} $ 0.2 pF: slows the start-up kick to nanoseconds
Ccore_n core_n vss {c_core*cscale} $ 0.2 pF: as Ccore_p, and filters the NMOS bias line
Np_core_a core_n core_p vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: 1:1 mirror, long for output resistance
Np_core_b core_p core_p vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: diode of the 1:1 mirror

* off state
Np_core_off core_p bias_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: only holds the PMOS gate high
Ncore_off core_n enable_n vss vss nmos_rvt l=20n nfin=1 $ 1 fin: only holds the NMOS gate low

* start-up: kicks core_p low while core_n is low and bias_en is high
Np_start_a start_mid enable_n vdd vdd pmos_rvt l=40n nfin=1 $ 1 fin, long: weak pull-up the sense device overrides
Np_start_b start enable_n start_mid vdd pmos_rvt l=40n nfin=1 $ 1 fin, long: stacked for a weaker pull-up
Nstart_sense start core_n vss vss nmos_lvt l=20n nfin=4 $ 4 fins: pulls start low once core_n is up
Nstart_off start enable_n vss vss nmos_rvt l=20n nfin=1 $ 1 fin: no kick while disabled
Nstart_kick core_p start vss vss nmos_rvt l=20n nfin=1 $ 1 fin: enough to pull core_p into conduction

* ibias output
Np_ibias ibias core_p vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: twice a branch, 20 uA

* vmid tap: a string switched at both ends, so the switch drops cancel
Np_string_on string_top enable_n vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: under 1 kohm against 200 kohm
Rstring_top string_top tap {r_string*(1-vmid_fraction)*rscale} $ 200 kohm string: 3.5 uA, switch drops negligible
Rstring_bottom tap string_foot {r_string*vmid_fraction*rscale} $ lower part of the string sets the tap
Nstring_on string_foot bias_en vss vss nmos_lvt l=20n nfin=2 $ 2 fins: under 1 kohm against 200 kohm

* vmid buffer, first stage
Nbuf_tail buf_tail core_n vss vss nmos_lvt l=40n nfin=4 $ 4 fins: 10 uA from the core diode
Nbuf_fb buf_load vmid buf_tail vss nmos_slvt l=20n nfin=2 $ 2 fins: slvt keeps the tail in saturation at vmid 0.33 V
Nbuf_ref buf_out tap buf_tail vss nmos_slvt l=20n nfin=2 $ 2 fins: equal to its pair
Np_buf_load buf_load buf_load vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: long mirror for gain and matching
Np_buf_mirror buf_out buf_load vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: equal to its diode
Np_buf_off buf_out bias_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: output device off while disabled

* vmid buffer, output stage
Np_vmid vmid buf_out vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: sources the filter's charging current
Nvmid vmid core_n vss vss nmos_lvt l=40n nfin=16 $ 16 fins: 40 uA standing, sets the output gm
Nvmid_off vmid enable_n vss vss nmos_rvt l=20n nfin=1 $ 1 fin: vmid to 0 V while disabled
Cmiller buf_out vmid {c_miller*cscale} $ 0.3 pF: compensates the two-stage buffer

* wire loads
Cw_enable_n enable_n vss {cwire*cscale}
Cw_core_n core_n vss {cwire*cscale}
Cw_core_p core_p vss {cwire*cscale}
Cw_core_r core_r vss {cwire*cscale}
Cw_start_mid start_mid vss {cwire*cscale}
Cw_start start vss {cwire*cscale}
Cw_ibias ibias vss {cwire*cscale}
Cw_string_top string_top vss {cwire*cscale}
Cw_tap tap vss {cwire*cscale}
Cw_string_foot string_foot vss {cwire*cscale}
Cw_buf_tail buf_tail vss {cwire*cscale}
Cw_buf_load buf_load vss {cwire*cscale}
Cw_buf_out buf_out vss {cwire*cscale}
Cw_vmid vmid vss {cwire*cscale}
.ends bias

* inverter
.subckt bias_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives a few gates, speed no concern
Nn y a vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives a few gates, speed no concern
.ends bias_inv
