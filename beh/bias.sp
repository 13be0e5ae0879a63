* Behavioural bias and vmid buffer
.subckt bias bias_en ibias vmid vdd vss
* fitted at tt to the bias characterisation run (bias with pump and filter, 2026-12-21); vmid_offset from the
* osc bench's preset operating point (tt, 2026-12-22)
.param ibias_nom=21.0u vmid_fraction=0.48 vmid_offset=-2.2m r_vmid=99 tau_settle=8n

* enable, settling as one time constant
Benable_level enable_raw vss v=v(bias_en) > v(vdd)/2 ? 1 : 0
Renable enable_raw enable_soft 1k
Cenable enable_soft vss {tau_settle/1k}

* ibias into the pump's diode
Bibias vdd ibias i={ibias_nom}*min(max(v(enable_soft),0),1)

* vmid through its output resistance
Bvmid vmid_source vss v=(v(vdd)*{vmid_fraction}+{vmid_offset})*min(max(v(enable_soft),0),1)
Rvmid vmid_source vmid {r_vmid}

Cw_vmid vmid vss {cwire*cscale}
Cw_ibias ibias vss {cwire*cscale}
.ends bias
