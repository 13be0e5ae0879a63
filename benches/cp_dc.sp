* cp_dc: pump UP and DN current against vctrl for every trim code
* One pump with UP held on and one with DN held on for each code, each with its own bias; vctrl is swept.

.param vlow=0.1 vhigh={vdd-0.1}
vsupply vdd 0 {vdd}
venable bias_en 0 {vdd}
vpreset preset 0 0
vsweep sweep 0 0.35

* trim codes
vtrim_high high 0 {vdd}
vtrim_low low 0 0

* trim 00
xbias_up00 bias_en ibias_up00 vmid_up00 vdd 0 bias
xcp_up00 high low low high vctrl_up00 ibias_up00 low low preset vmid_up00 vdd 0 cp
vmeter_up00 vctrl_up00 sweep 0
xbias_dn00 bias_en ibias_dn00 vmid_dn00 vdd 0 bias
xcp_dn00 low high high low vctrl_dn00 ibias_dn00 low low preset vmid_dn00 vdd 0 cp
vmeter_dn00 sweep vctrl_dn00 0

* trim 01
xbias_up01 bias_en ibias_up01 vmid_up01 vdd 0 bias
xcp_up01 high low low high vctrl_up01 ibias_up01 high low preset vmid_up01 vdd 0 cp
vmeter_up01 vctrl_up01 sweep 0
xbias_dn01 bias_en ibias_dn01 vmid_dn01 vdd 0 bias
xcp_dn01 low high high low vctrl_dn01 ibias_dn01 high low preset vmid_dn01 vdd 0 cp
vmeter_dn01 sweep vctrl_dn01 0

* trim 10
xbias_up10 bias_en ibias_up10 vmid vdd 0 bias
xcp_up10 high low low high vctrl_up10 ibias_up10 low high preset vmid vdd 0 cp
vmeter_up10 vctrl_up10 sweep 0
xbias_dn10 bias_en ibias_dn10 vmid_dn10 vdd 0 bias
xcp_dn10 low high high low vctrl_dn10 ibias_dn10 low high preset vmid_dn10 vdd 0 cp
vmeter_dn10 sweep vctrl_dn10 0

* trim 11
xbias_up11 bias_en ibias_up11 vmid_up11 vdd 0 bias
xcp_up11 high low low high vctrl_up11 ibias_up11 high high preset vmid_up11 vdd 0 cp
vmeter_up11 vctrl_up11 sweep 0
xbias_dn11 bias_en ibias_dn11 vmid_dn11 vdd 0 bias
xcp_dn11 low high high low vctrl_dn11 ibias_dn11 high high preset vmid_dn11 vdd 0 cp
vmeter_dn11 sweep vctrl_dn11 0

* currents in uA and the trim 10 mismatch in percent
bup00 iup00 0 v=i(vmeter_up00)*1e6
bdn00 idn00 0 v=i(vmeter_dn00)*1e6
bup01 iup01 0 v=i(vmeter_up01)*1e6
bdn01 idn01 0 v=i(vmeter_dn01)*1e6
bup10 iup10 0 v=i(vmeter_up10)*1e6
bdn10 idn10 0 v=i(vmeter_dn10)*1e6
bup11 iup11 0 v=i(vmeter_up11)*1e6
bdn11 idn11 0 v=i(vmeter_dn11)*1e6
bmismatch10 mismatch10 0 v=200*abs(v(iup10)-v(idn10))/(v(iup10)+v(idn10)+1e-3)
bmismatch00 mismatch00 0 v=200*abs(v(iup00)-v(idn00))/(v(iup00)+v(idn00)+1e-3)
bmismatch01 mismatch01 0 v=200*abs(v(iup01)-v(idn01))/(v(iup01)+v(idn01)+1e-3)
bmismatch11 mismatch11 0 v=200*abs(v(iup11)-v(idn11))/(v(iup11)+v(idn11)+1e-3)

* FinFET models add no conductance to ground, so nodes behind off devices need a shunt at -40 C
.option rshunt=1e10
.dc vsweep {vlow} {vhigh} 2.5m

* figures
.meas dc vmid_v find v(vmid) at=0.35
.meas dc icp_ua find v(iup10) when v(sweep)=v(vmid)
.meas dc idn_ua find v(idn10) when v(sweep)=v(vmid)
.meas dc icp00_ua find v(iup00) when v(sweep)=v(vmid)
.meas dc icp01_ua find v(iup01) when v(sweep)=v(vmid)
.meas dc icp11_ua find v(iup11) when v(sweep)=v(vmid)
.meas dc mismatch_pct max v(mismatch10) from=0.2 to={vdd-0.2}
.meas dc mismatch00_pct max v(mismatch00) from=0.2 to={vdd-0.2}
.meas dc mismatch01_pct max v(mismatch01) from=0.2 to={vdd-0.2}
.meas dc mismatch11_pct max v(mismatch11) from=0.2 to={vdd-0.2}
.meas dc window_low_v find v(sweep) when v(mismatch10)=5 fall=1
.meas dc window_high_v find v(sweep) when v(mismatch10)=5 rise=last
.end
