* div16_range: divide ratio, divider delay and power of div16 at input frequency fin
* divclk comes through a copy of the phbuf tap (two inverters of 2+2 fins) from a 15 ps pulse.
* fdiv drives a 2+2 fin inverter, the detector's fb input. div_rst falls in a low half of divclk.

.param fin=4.0e9
.param period={1/fin}
.param edge=15p
.param release={5.25*period}
.param tstop={release+76*period}
.param tmax={min(1p, period/50)}

* supplies
Vdd_div vdd_div 0 {vdd}
Vdd_aux vdd_aux 0 {vdd}

* ring node stand-in and tap copy
Vnode node 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Ntap1_p tapmid node vdd_aux vdd_aux pmos_rvt l=20n nfin=2
Ntap1_n tapmid node 0 0 nmos_rvt l=20n nfin=2
Ntap2_p divclk tapmid vdd_aux vdd_aux pmos_rvt l=20n nfin=2
Ntap2_n divclk tapmid 0 0 nmos_rvt l=20n nfin=2
Cw_tapmid tapmid 0 {cwire*cscale}
Cw_divclk divclk 0 {cwire*cscale}

* reset, released a few cycles in
Vrst div_rst 0 pwl(0 {vdd} {release-10p} {vdd} {release+10p} 0)

* divider under test
Xdiv divclk div_rst fdiv vdd_div 0 div16

* detector input stand-in
Nfb_p fbb fdiv vdd_aux vdd_aux pmos_rvt l=20n nfin=2
Nfb_n fbb fdiv 0 0 nmos_rvt l=20n nfin=2
Cw_fbb fbb 0 {cwire*cscale}

.option method=trap
.tran 0.5p {tstop} 0 {tmax}

* last three output periods against 16 input periods
.meas tran tr2 when v(fdiv)={vdd/2} rise=2
.meas tran tr3 when v(fdiv)={vdd/2} rise=3
.meas tran tr4 when v(fdiv)={vdd/2} rise=4
.meas tran tr5 when v(fdiv)={vdd/2} rise=5
.meas tran tf4 when v(fdiv)={vdd/2} fall=4
.meas tran div_ok param='(abs((tr3-tr2)*fin/16-1) < 0.01) * (abs((tr4-tr3)*fin/16-1) < 0.01) * (abs((tr5-tr4)*fin/16-1) < 0.01)'
.meas tran duty_pct param='100*(tf4-tr4)/(tr5-tr4)'

* first output edge after release, in input cycles from the release
.meas tran first_rise when v(fdiv)={vdd/2} rise=1
.meas tran first_rise_cycles param='(first_rise-release)*fin'

* divclk rise 13 is the eighth after release and launches fdiv rise 1, so rise 61 launches rise 4
.meas tran tdiv when v(divclk)={vdd/2} rise=61
.meas tran div_delay_ps param='(tr4-tdiv)*1e12'

* supply power over four output periods
.meas tran idiv avg i(Vdd_div) from={tstop-64*period} to={tstop}
.meas tran div_power_mw param='-idiv*vdd*1e3'

.end
