* lpf: passive second-order loop filter
* vctrl  in/out  pump output and oscillator control
* Zero near 2.6 MHz and pole near 43 MHz for a 10 MHz crossover at Icp 100 uA and Kvco 1.8 GHz/V.
.subckt lpf vctrl vss
.param r1=5.6k c1=11p c2=0.7p
R1 vctrl zero {r1*rscale}
C1 zero vss {c1*cscale}
C2 vctrl vss {c2*cscale}
Cw_zero zero vss {cwire*cscale}
.ends lpf
