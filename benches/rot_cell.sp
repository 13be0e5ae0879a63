* rot_cell: one phase rotator cell on ideal phase edges through the logic's walk of codes, each code held two
* ring cycles
*
* Run by benches/rot_cell.sh, which copies it into the run's folder and writes beside it:
*   common.inc     the corner's header and netlists, and the decks' options
*   rot_cell.inc   the phases' period, ramp and first edge, the run's length and maximum step (parameters, and
*                  .csparam for the control block)
*   rot_lines.inc  the word and select lines, one PWL source a line, from the logic's own sequence
* It runs by hand in such a folder: ngspice -b rot_cell.sp.
*
* Cell 0 of analog/rot.sp: side A from ph0, ph2, .. ph8, side B from ph1, ph3, .. ph9, each ideal phase a
* trapezoid of 250 ps, 25 ps after the one before. The lines reach the cell through the rotator's own line
* drivers, and a kit flip-flop's clock pin loads pr, as a sampler does.

.include "common.inc"
.include "rot_cell.inc"

.param half_high={period / 2 - ramp}
vph0 ph0 0 pulse(0 {vdd} {first_edge} {ramp} {ramp} {half_high} {period})
vph1 ph1 0 pulse(0 {vdd} {first_edge + 25p} {ramp} {ramp} {half_high} {period})
vph2 ph2 0 pulse(0 {vdd} {first_edge + 50p} {ramp} {ramp} {half_high} {period})
vph3 ph3 0 pulse(0 {vdd} {first_edge + 75p} {ramp} {ramp} {half_high} {period})
vph4 ph4 0 pulse(0 {vdd} {first_edge + 100p} {ramp} {ramp} {half_high} {period})
vph5 ph5 0 pulse(0 {vdd} {first_edge + 125p} {ramp} {ramp} {half_high} {period})
vph6 ph6 0 pulse(0 {vdd} {first_edge + 150p} {ramp} {ramp} {half_high} {period})
vph7 ph7 0 pulse(0 {vdd} {first_edge + 175p} {ramp} {ramp} {half_high} {period})
vph8 ph8 0 pulse(0 {vdd} {first_edge + 200p} {ramp} {ramp} {half_high} {period})
vph9 ph9 0 pulse(0 {vdd} {first_edge + 225p} {ramp} {ramp} {half_high} {period})

* the line drivers of analog/rot.sp, here for one cell
xw_line0 w0 w_n0 vdd 0 rot_word_line
xw_line1 w1 w_n1 vdd 0 rot_word_line
xw_line2 w2 w_n2 vdd 0 rot_word_line
xw_line3 w3 w_n3 vdd 0 rot_word_line
xw_line4 w4 w_n4 vdd 0 rot_word_line
xw_line5 w5 w_n5 vdd 0 rot_word_line
xw_line6 w6 w_n6 vdd 0 rot_word_line
xw_line7 w7 w_n7 vdd 0 rot_word_line
xw_line8 w8 w_n8 vdd 0 rot_word_line
xw_line9 w9 w_n9 vdd 0 rot_word_line
xw_line10 w10 w_n10 vdd 0 rot_word_line
xw_line11 w11 w_n11 vdd 0 rot_word_line
xw_line12 w12 w_n12 vdd 0 rot_word_line
xw_line13 w13 w_n13 vdd 0 rot_word_line
xw_line14 w14 w_n14 vdd 0 rot_word_line
xw_line15 w15 w_n15 vdd 0 rot_word_line
xsa_line0 sa0 sa_p0 sa_n0 vdd 0 rot_select_line
xsa_line1 sa1 sa_p1 sa_n1 vdd 0 rot_select_line
xsa_line2 sa2 sa_p2 sa_n2 vdd 0 rot_select_line
xsa_line3 sa3 sa_p3 sa_n3 vdd 0 rot_select_line
xsa_line4 sa4 sa_p4 sa_n4 vdd 0 rot_select_line
xsb_line0 sb0 sb_p0 sb_n0 vdd 0 rot_select_line
xsb_line1 sb1 sb_p1 sb_n1 vdd 0 rot_select_line
xsb_line2 sb2 sb_p2 sb_n2 vdd 0 rot_select_line
xsb_line3 sb3 sb_p3 sb_n3 vdd 0 rot_select_line
xsb_line4 sb4 sb_p4 sb_n4 vdd 0 rot_select_line

xcell ph0 ph2 ph4 ph6 ph8 ph1 ph3 ph5 ph7 ph9
+ sa_p0 sa_p1 sa_p2 sa_p3 sa_p4 sa_n0 sa_n1 sa_n2 sa_n3 sa_n4 sb_p0 sb_p1 sb_p2 sb_p3 sb_p4 sb_n0 sb_n1 sb_n2 sb_n3 sb_n4
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w_n0 w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8 w_n9 w_n10 w_n11 w_n12 w_n13 w_n14 w_n15 pr vdd 0 rot_cell
xsampler 0 vdd pr 0 qn DFFHQNx1_ASAP7_75t_R

vsup vdd 0 {vdd}

.include "rot_lines.inc"

.control
set wr_singlescale
set wr_vecnames
tran 0.5p $&walk_stop 0 $&walk_step
let end_time = time[length(time)-1]
echo "end_time = $&end_time"
wrdata rot_cell.txt v(ph0) v(pr)
quit
.endc
.end
