* Ring supply regulator

.subckt vreg ring_start vring vdd vss
.param k_ref=0.4325 alpha=0.5 r_ref=200k r_feedback=100k r_filter=2meg c_filter=4p c_feedback=10p r_bias=40k
* vring settles at k_ref / alpha of vdd (0.865): 90 mV under vdd at ss, enough for a saturated pass device.
* The reference follows vdd only through Rfilter and Cfilter, 20 kHz at tt and under 30 kHz at ff, so the
* loop of the PLL takes out what it passes; ring_start shorts Rfilter, so the filter is charged within the
* bias wait (0.2 us time constant through the divider) and is left at its end value when ring_start falls.

* reference divider and its filter
Rref_top vdd ref_fast {(1-k_ref)*r_ref*rscale} $ 200 kohm string: 3.5 uA, its ratio is the rail's
Rref_bottom ref_fast vss {k_ref*r_ref*rscale} $ lower part of the same string
Rfilter ref_fast ref {r_filter*rscale} $ 2 Mohm with 4 pF: the 20 kHz corner
Cfilter ref vss {c_filter*cscale} $ 4 pF: the 20 kHz corner
Cw_ref_fast ref_fast vss {cwire*cscale}
Cw_ref ref vss {cwire*cscale}

* precharge switch across Rfilter while ring_start is high
Xinv_start ring_start ring_start_n vdd vss vreg_inv
Npre_n ref ring_start ref_fast vss nmos_lvt l=20n nfin=2 $ 2 fins: a few kohm against the 4 pF, both ends at 0.3 V
Np_pre ref ring_start_n ref_fast vdd pmos_lvt l=20n nfin=2 $ 2 fins: as its NMOS; both ends sit at one voltage, so it leaks nothing off
Cw_start_n ring_start_n vss {cwire*cscale}

* feedback divider, flat in frequency
* The amplifier's PMOS pair needs its inputs near 0.3 V; the capacitors hold the ratio above the resistors' corner.
Rfb_top vring fb {(1-alpha)*r_feedback*rscale} $ 100 kohm string: 6 uA of the ring's rail
Rfb_bottom fb vss {alpha*r_feedback*rscale} $ lower part of the same string
Cfb_top vring fb {c_feedback*alpha/(1-alpha)*cscale} $ sets the same ratio as the resistors
Cfb_bottom fb vss {c_feedback*cscale} $ 10 pF: with 25 kohm, the resistors' noise on vring falls away above 320 kHz
Cw_fb fb vss {cwire*cscale}

* bias: a diode fed through a resistor, 6 uA at tt
Rbias bias_p vss {r_bias*rscale} $ 40 kohm: 6 uA; the tail's share of vdd ripple is a fraction of a percent
Np_bias bias_p bias_p vdd vdd pmos_lvt l=320n nfin=8 $ 8 fins, 320 nm: matches the tail's density
Cw_bias_p bias_p vss {cwire*cscale}

* error amplifier: PMOS pair, NMOS mirror
* The reference side feeds the mirror's diode, so a rising vring lowers amp and, through the drive stage, the
* pass device's current.
Np_tail tail bias_p vdd vdd pmos_lvt l=320n nfin=32 $ 32 fins: 25 uA, four times the bias diode
Np_in_ref load ref tail vdd pmos_slvt l=80n nfin=16 $ 16 fins, 80 nm: weak inversion at 0.3 V inputs, gm for the loop gain
Np_in_fb amp fb tail vdd pmos_slvt l=80n nfin=16 $ 16 fins: equal to its pair
Nload load load vss vss nmos_lvt l=160n nfin=24 $ 24 fins, 160 nm: long mirror for gain; the drive stage is a full copy
Nmirror amp load vss vss nmos_lvt l=160n nfin=24 $ 24 fins: equal to its diode
Cw_tail tail vss {cwire*cscale}
Cw_load load vss {cwire*cscale}
Cw_amp amp vss {cwire*cscale}

* drive stage: the pass gate hangs from a diode to vdd, so it follows vdd and the pass current does not
* At balance the drive copies half the tail, 12.5 uA, which the 1:20 mirror turns into the ring's 0.25 mA.
Ndrive gate amp vss vss nmos_lvt l=160n nfin=24 $ 24 fins: copies the mirror; pulls the pass to 1 mA at ss while ring_start holds the ring
Np_diode gate gate vdd vdd pmos_rvt l=40n nfin=80 $ 80 fins: a twentieth of the pass device, same length and threshold
Cw_gate gate vss {cwire*cscale}

* pass device and decoupling
Np_pass vring gate vdd vdd pmos_rvt l=40n nfin=1600 $ 1600 fins: weak inversion at 0.2 to 0.6 mA, saturated at 90 mV drop
Ndecap vss vring vss vss nmos_lvt l=1u nfin=13000 $ 13000 fins, 1 um: 27 pF at tt, 39 pF at ff, the 40 pF limit
Cw_vring vring vss {cwire*cscale}
.ends vreg

* inverter
.subckt vreg_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives two switch gates
Nn y a vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives two switch gates
.ends vreg_inv
