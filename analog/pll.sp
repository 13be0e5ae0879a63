* namskewring loop

.subckt pll ref_in bias_en preset pfd_en hold_en div_rst ring_start trim0 trim1 band0 band1 band2 band3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 fdiv wide vctrl vdd vss

* reference and detector; the pulse-width window reads each pulse and, with hold_en high, cuts a lone
* DN pulse that outlasts it (design review R23, R24)
xrefbuf ref_in ref_clk vdd vss refbuf
xpfd ref_clk fdiv pfd_en_pfd up upb dn dnb vdd vss pfd
xpwin up dn ref_clk pfd_en hold_en pfd_en_pfd wide vdd vss pwin

* pump, filter and bias
xcp up upb dn dnb vctrl ibias trim0 trim1 preset vmid vdd vss cp
xlpf vctrl vss lpf
xbias bias_en ibias vmid vdd vss bias

* oscillator, phase buffers and divider
xring vctrl band0 band1 band2 band3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd vss ring
xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd vss phbuf
xdiv16 divclk div_rst fdiv vdd vss div16
.ends pll
