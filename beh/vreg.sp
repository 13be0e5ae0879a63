* Behavioural ring supply regulator

* Same ports as analog/vreg.sp. vring follows 0.85 of vdd through the reference's 20 kHz filter (shorted by
* ring_start), behind a resistance that stands for the pass device and loop at low frequency, with the
* decoupling on vring. Its supply rejection is the transistor regulator's figure at tt only roughly; the
* supply bench measures the transistor cell.
.subckt vreg ring_start vring vdd vss
.param k_rail=0.85 r_filter=2meg c_filter=4p r_out=6 c_decap=27p

* filtered reference, shorted while ring_start is high
Eref_fast ref_fast vss vdd vss {k_rail}
Rfilter ref_fast ref {r_filter*rscale}
Cfilter ref vss {c_filter*cscale}
Sprecharge ref ref_fast ring_start vss vreg_switch
.model vreg_switch sw vt=0.35 vh=0.05 ron=10k roff=1e12

* output
Eout out vss ref vss 1
Rout out vring {r_out} $ 6 ohm: the transistor regulator's load regulation at tt (0.62 mV for a 0.1 mA step)
Cdecap vring vss {c_decap*cscale} $ 27 pF: the MOS decoupling at tt
.ends vreg
