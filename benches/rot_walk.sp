* rot: ring, phbuf and the phase rotator through the logic's walk of codes, each code held two ring cycles
*
* Run by benches/rot.sh, which copies it into the run's folder and writes beside it:
*   common.inc     the corner's header and netlists, and the decks' options
*   rot_walk.inc   band lines, vctrl at the 4.0 GHz lock point, the sampler's clock pin charge, the run's
*                  length and maximum step (parameters, and .csparam for the control block)
*   rot_lines.inc  the rotator's word and select lines, one PWL source a line, from the logic's own sequence
* It runs by hand in such a folder: ngspice -b rot_walk.sp.
*
* The ring starts from 0 V, released by ring_start; phbuf drives the rotator through a 0 V source on each
* phase, whose current gives the rotator's input charge; the rotator has its own supply source, whose
* current gives its power; a capacitor of the kit flip-flop's clock pin charge stands for each sampler on
* pr0..pr9 (the wire is in rot.sp).

.include "common.inc"
.include "rot_walk.inc"

xring vctrl b0 b1 b2 b3 ring_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 vdd 0 ring
xphbuf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 divclk vdd 0 phbuf
vprobe0 ph0 phr0 0
vprobe1 ph1 phr1 0
vprobe2 ph2 phr2 0
vprobe3 ph3 phr3 0
vprobe4 ph4 phr4 0
vprobe5 ph5 phr5 0
vprobe6 ph6 phr6 0
vprobe7 ph7 phr7 0
vprobe8 ph8 phr8 0
vprobe9 ph9 phr9 0
xrot phr0 phr1 phr2 phr3 phr4 phr5 phr6 phr7 phr8 phr9
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4
+ pr0 pr1 pr2 pr3 pr4 pr5 pr6 pr7 pr8 pr9 vrot 0 rot
csampler0 pr0 0 {sampler_cin}
csampler1 pr1 0 {sampler_cin}
csampler2 pr2 0 {sampler_cin}
csampler3 pr3 0 {sampler_cin}
csampler4 pr4 0 {sampler_cin}
csampler5 pr5 0 {sampler_cin}
csampler6 pr6 0 {sampler_cin}
csampler7 pr7 0 {sampler_cin}
csampler8 pr8 0 {sampler_cin}
csampler9 pr9 0 {sampler_cin}

vsup vdd 0 pwl(0 0 0.1n {vdd})
vrot vrot 0 pwl(0 0 0.1n {vdd})
vstart ring_start 0 pwl(0 0 0.1n {vdd} {start_release} {vdd} {start_release + 20p} 0)
vctrl vctrl 0 {lock_vctrl}
vb0 b0 0 {band0 * vdd}
vb1 b1 0 {band1 * vdd}
vb2 b2 0 {band2 * vdd}
vb3 b3 0 {band3 * vdd}

.include "rot_lines.inc"

.control
set wr_singlescale
set wr_vecnames
tran 0.5p $&walk_stop 0 $&walk_step uic
let end_time = time[length(time)-1]
echo "end_time = $&end_time"
wrdata rot_walk.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(pr0) v(pr1) v(pr2) v(pr3) v(pr4) v(pr5) v(pr6) v(pr7) v(pr8) v(pr9) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) i(vprobe6) i(vprobe7) i(vprobe8) i(vprobe9) i(vrot)
quit
.endc
.end
