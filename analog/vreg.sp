* Ring supply regulator (design 5: unity feedback, NMOS pair at the rail's level, pass gate driven directly)
*
* Ports: ring_start (in, logic level: high holds the ring and precharges the reference), vring (out, the ring's
* rail, 0.85 of vdd), vdd, vss.
* Budgets (architecture, "Supply rejection", sixth round): vring's noise at most about 7 nV/rtHz from 0.5 to
* 125 MHz, rejection of vdd near 5 MHz of about -35 dB at ss, added power at most 0.6 mW at tt, decoupling at
* most 40 pF of kit devices, stable at every corner with the ring's load at the bands' ends.
* The rail's floor at ss 0.665 V 125 C is 0.537 V for the ring's 30 nm stages (make ring-push); 0.85 of vdd
* puts vring 28 mV above it there, with 100 mV across the pass device.

.subckt vreg ring_start vring vdd vss
.param k_ref=0.85 r_ref=200k r_filter=2meg c_filter=4p r_bias=10k
* The reference follows vdd only through Rfilter and Cfilter, 20 kHz at tt, so the loop of the PLL takes out
* what it passes; ring_start shorts Rfilter, so the filter is charged within the bias wait and is left at its
* end value when ring_start falls. The amplifier compares it with vring itself (unity feedback): no divider
* multiplies the pair's noise (design review R36).

* reference divider and its filter
Rref_top vdd ref_fast {(1-k_ref)*r_ref*rscale} $ 200 kohm string: 3.5 uA, its ratio is the rail's
Rref_bottom ref_fast vss {k_ref*r_ref*rscale} $ lower part of the same string
Rfilter ref_fast ref {r_filter*rscale} $ 2 Mohm with 4 pF: the 20 kHz corner
Cfilter ref vss {c_filter*cscale} $ 4 pF: the 20 kHz corner
Cw_ref_fast ref_fast vss {cwire*cscale}
Cw_ref ref vss {cwire*cscale}

* precharge switch across Rfilter while ring_start is high
Xinv_start ring_start ring_start_n vdd vss vreg_inv
Npre_n ref ring_start ref_fast vss nmos_lvt l=20n nfin=2 $ 2 fins: a few kohm against the 4 pF
Np_pre ref ring_start_n ref_fast vdd pmos_lvt l=20n nfin=2 $ 2 fins: as its NMOS; both ends sit at one voltage, so it leaks nothing off
Cw_start_n ring_start_n vss {cwire*cscale}

* bias: a resistor from vdd into an NMOS diode, 28 uA at ss
Rbias vdd nbias {r_bias*rscale} $ 10 kohm: 28 uA at ss, the tail a 24-fold copy
Nbias nbias nbias vss vss nmos_lvt l=80n nfin=8 $ 8 fins, 80 nm: the tail's density and length
Cw_nbias nbias vss {cwire*cscale}

* error amplifier: NMOS pair at the rail's level, PMOS mirror to vdd
* vring feeds the mirror's diode, so a rising vring raises the gate and turns the pass device down. The mirror
* hangs from vdd, so the gate follows vdd and the pass current does not (the rejection above the loop's band).
Ntail tail nbias vss vss nmos_lvt l=80n nfin=192 $ 192 fins: 0.48 mA at ss; the pair's gm sets the noise (4.4 nV/rtHz at ss) and, with the mirror, the gate's pole above the loop's 410 MHz crossing
Nin_fb load vring tail vss nmos_rvt l=40n nfin=96 $ 96 fins, rvt: weak inversion at 0.24 mA; the higher threshold keeps the tail at 0.16 V, out of triode
Nin_ref gate ref tail vss nmos_rvt l=40n nfin=96 $ 96 fins: equal to its pair
Np_load load load vdd vdd pmos_lvt l=40n nfin=192 $ 192 fins, 40 nm: the diode's vsg within 40 mV of the pass device's, so the gate sits where the pass current needs it; short for the mirror's pole
Np_mirror gate load vdd vdd pmos_lvt l=40n nfin=192 $ 192 fins: equal to its diode
Cw_tail tail vss {cwire*cscale}
Cw_load load vss {cwire*cscale}
Cw_gate gate vss {cwire*cscale}

* pass device and decoupling
Np_pass vring gate vdd vdd pmos_rvt l=40n nfin=1200 $ 1200 fins: weak inversion at 0.28 to 0.88 mA, saturated at 100 mV drop; more fins give more rejection and less margin (1600: 41 deg at ff)
Ndecap vss vring vss vss nmos_lvt l=1u nfin=13000 $ 13000 fins, 1 um: 27 pF at tt, 39 pF at ff, the 40 pF limit; the loop's dominant pole
Cw_vring vring vss {cwire*cscale}
.ends vreg

* inverter
.subckt vreg_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives two switch gates
Nn y a vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives two switch gates
.ends vreg_inv
