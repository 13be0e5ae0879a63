* Behavioural charge pump
.subckt cp up upb dn dnb vctrl ibias trim0 trim1 preset vmid vdd vss
* currents at vmid from the osc bench's pump sweep (tt, 25 C, wire loads doubled, 2026-12-22); r_preset is the
* switch alone, from the preset path run (bias and pump, ss, 2026-12-21), 724 ohm in all less 240 ohm of vmid;
* r_ibias is the pump's diode, 0.352 V at 20.9 uA (bias and pump, tt, hand run, 2026-12-22)
.param icp00=61.9u icp01=72.2u icp10=87.6u icp11=102.9u
.param mismatch=0.006 r_preset=0.48k r_ibias=16.9k tau_switch=5p headroom=0.08

* ibias load, the pump's diode
Ribias ibias vss {r_ibias}

* soft switch levels, about 10 ps 10-90 %
Bup_level up_raw vss v=(v(up)-v(upb))/(2*v(vdd)) + 0.5
Rup up_raw up_soft 1k
Cup up_soft vss {tau_switch/1k}
Bdn_level dn_raw vss v=(v(dn)-v(dnb))/(2*v(vdd)) + 0.5
Rdn dn_raw dn_soft 1k
Cdn dn_soft vss {tau_switch/1k}
Bpreset_level preset_raw vss v=v(preset)/v(vdd)
Rpreset preset_raw preset_soft 1k
Cpreset preset_soft vss {tau_switch/1k}

* pump current, scaled by ibias, trim code decoded, headroom at both rails
Bicp icp vss v=(v(ibias)/{r_ibias}/20u)*(
+ (v(trim1) < v(vdd)/2 ? (v(trim0) < v(vdd)/2 ? {icp00} : {icp01}) : (v(trim0) < v(vdd)/2 ? {icp10} : {icp11})))
Bpump vss vctrl i=v(icp)*(1-min(max(v(preset_soft),0),1))*(
+ min(max(v(up_soft),0),1)*(1+{mismatch}/2)*tanh(max(v(vdd)-v(vctrl),0)/{headroom})
+ - min(max(v(dn_soft),0),1)*(1-{mismatch}/2)*tanh(max(v(vctrl),0)/{headroom}))

* preset path to vmid
Bpreset_path vctrl vmid i=(v(vctrl)-v(vmid))*min(max(v(preset_soft),0),1)/{r_preset}

Cw_vctrl vctrl vss {cwire*cscale}
.ends cp
