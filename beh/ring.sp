* ring: behavioural twin of the skewed ring

* Same ports as analog/ring.sp. A phase integrator runs at f(band, vctrl) and ten smooth square waves read
* its phase, n(k) rising at k/10 of the cycle; ring_start high stops the integrator. The phase starts at
* 0.05 of a cycle, where n1..n5 are low and their latch partners high, the running-wave snapshot that the
* transistor ring's start switches force; a later pulse freezes the phase where it is. Fitted at tt to the
* transistor ring of 2026-12-22 (fully skewed stage) with phbuf on its nodes, 16 bands at vctrl = 0.20 V,
* 0.475 vdd and vdd - 0.20 V (scratch frequency sweep f_sB_tt of 2026-12-22): largest error 0.08 % over
* the 48 points; 0.35 % over bands 4..11 at six vctrl points each (sweep kB_tt, same day); 3.990 GHz
* against the transistor ring's 3.994 GHz at band 7, vctrl = 0.345 V.

* period at the tanh centre: t0 + tu*code + tq*code^2
.param t0_fit=143.84p
.param tu_fit=14.851p
.param tq_fit=-0.0050p
* tuning shape: f scales with 1 + a*tanh((vctrl - v1)/w)
.param a_fit=0.1297
.param v1_fit=0.3610
.param w_fit=0.1671
* edge sharpness: 10-90 % rise of about 10 ps at 4 GHz
.param edge_gain=8.75
* supply current at 4.0 GHz, tt (band 7, vctrl 0.345 V, same day)
.param supply_current_fit=0.39m

.subckt ring vctrl band0 band1 band2 band3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd vss

* band code from the logic levels
Bcode code vss v = (v(band0,vss) > 0.5*v(vdd,vss)) + 2*(v(band1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(band2,vss) > 0.5*v(vdd,vss)) + 8*(v(band3,vss) > 0.5*v(vdd,vss))

* frequency in GHz, zero while ring_start holds the snapshot
Bfreq freq vss v = (v(ring_start,vss) < 0.5*v(vdd,vss)) * (1 + {a_fit}*tanh((v(vctrl,vss) - {v1_fit})/{w_fit}))
+ / (({t0_fit} + {tu_fit}*v(code,vss) + {tq_fit}*v(code,vss)*v(code,vss))*1e9)

* phase in cycles
Aphase freq phase ring_beh_integrator
.model ring_beh_integrator int(in_offset=0 gain=1e9 out_lower_limit=-1e12 out_upper_limit=1e12
+ limit_range=1e-9 out_ic=0.05)

* supply current
Isupply vdd vss {supply_current_fit}

* ten phases
Bn0 n0 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.0))))
Bn1 n1 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.1))))
Bn2 n2 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.2))))
Bn3 n3 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.3))))
Bn4 n4 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.4))))
Bn5 n5 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.5))))
Bn6 n6 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.6))))
Bn7 n7 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.7))))
Bn8 n8 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.8))))
Bn9 n9 vss v = 0.5*v(vdd,vss)*(1 + tanh({edge_gain}*sin(6.2831853*(v(phase,vss) - 0.9))))
.ends ring
