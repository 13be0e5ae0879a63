* Phase-domain twin of ring and divider
* Stands in for ring, phbuf and div16 in the loop's settling run at ss and ff. The oscillator is a
* phase, not a waveform: a capacitor integrates the frequency's offset from f_nominal_ghz, so its
* node holds ring cycles and no node of the deck runs at 4 GHz. fdiv is the only output.
* The bench defines twin_freq_ghz(code, vctrl) from the corner's oscillator table (monotone cubic
* through the measured points of each band, the model's interpolation) before it includes this file.
* vctrl and the band pins draw no current; the ring's footer gates add about 1 % to C2.

.subckt ring_div_twin vctrl band0 band1 band2 band3 fdiv vdd vss
+ params: f_nominal_ghz=4.0 start_cycles=0 ratio=16 edge_gain=93

* band code from the logic levels
Bcode code vss v = (v(band0,vss) > 0.5*v(vdd,vss)) + 2*(v(band1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(band2,vss) > 0.5*v(vdd,vss)) + 8*(v(band3,vss) > 0.5*v(vdd,vss))

* integrate the frequency offset into ring cycles
* 1 A a GHz into 1 nF gives 1 V a cycle; it starts at 0 V (uic).
Boffset vss offset i = twin_freq_ghz(v(code,vss), v(vctrl,vss)) - f_nominal_ghz
Coffset offset vss 1n

* divider phase as a sine, rising through 0 at each whole divider cycle
* Benches time fdiv's edges on this node: sampled at the simulator's steps a 15 ps edge gives
* crossing times off by up to 3 ps, the sine's zero crossings under 0.1 ps.
Bsine sine vss v = sin(6.283185307179586*((f_nominal_ghz*1e9*time + v(offset,vss))/ratio
+ + start_cycles))

* divider output, edge_gain 93 for 15 ps 10-90 % at 250 MHz
Bfdiv fdiv vss v = 0.5*v(vdd,vss)*(1 + tanh(edge_gain*v(sine,vss)))
.ends ring_div_twin
