* Behavioural loop filter
.subckt lpf vctrl vss
.param r1=3.6k c1=18p c2=1.125p
R1 vctrl zero {r1*rscale} $ 3.6 kohm: crossover 8-13 MHz with the 60-100 uA trims at the measured Kvco
C1 zero vss {c1*cscale} $ 18 pF: zero at 2.5 MHz, a quarter of the crossover
C2 vctrl vss {c2*cscale} $ 1.125 pF: a sixteenth of C1, pole at 42 MHz
Cw_zero zero vss {cwire*cscale}
.ends lpf
