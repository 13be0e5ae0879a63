* lpf: behavioural twin, the same ideal RC as the transistor-level file
.subckt lpf vctrl vss
.param r1=5.6k c1=11p c2=0.7p
R1 vctrl zero {r1*rscale}
C1 zero vss {c1*cscale}
C2 vctrl vss {c2*cscale}
Cw_zero zero vss {cwire*cscale}
.ends lpf
