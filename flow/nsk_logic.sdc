# Timing constraints of the logic (nsk_logic) for the kit's stock OpenROAD flow on ASAP7.
# The kit's Liberty is in ps and fF, so every time here is in ps and every load in fF.

current_design nsk_logic

# Clocks (architecture, "Logic" and "Watchdogs").
# ref_clk at the top of the reference range, 287.5 MHz; the sequencer also acts on its falling edge.
set ref_period 3478
# reg_clk at the top of the register port's 10 to 200 MHz.
set reg_period 5000
# fdiv at the divided ring's highest frequency: 10.69 GHz / 16 = 668 MHz in the osc bench's fast table (band 0,
# vctrl at the top of its range), taken up to 700 MHz; its counter counts both edges.
set fdiv_period 1430

create_clock -name ref_clk  -period $ref_period  [get_ports ref_clk_i]
create_clock -name reg_clk  -period $reg_period  [get_ports reg_clk_i]
create_clock -name fdiv     -period $fdiv_period [get_ports fdiv_i]

# Once the tree is built (the flow's POST_CTS_TCL and the bench's timing sessions set clock_tree_built), the
# clocks' latency is the tree's own.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# The three domains cross only by two-flop synchronisers, Gray counts and toggle handshakes, and their
# sources are unrelated (reference pin, ring, host), so no phase between them is fixed and hold across them
# means nothing. A Gray count still needs its bits to arrive within one period of the clock that moves it,
# so each crossing is bounded by its launching clock's period, clock latency aside.
set clock_periods [dict create ref_clk $ref_period reg_clk $reg_period fdiv $fdiv_period]
foreach from {ref_clk reg_clk fdiv} {
  foreach to {ref_clk reg_clk fdiv} {
    if { $from eq $to } { continue }
    set_max_delay -ignore_clock_latency [dict get $clock_periods $from] -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load: a kit BUFx2 drives each input; each output sees an input pin and a short wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# rst_ni is asynchronous: it asserts at once and each domain releases it through its own two-flop reset
# synchroniser, whose first flop's recovery against an unrelated edge is what that synchroniser absorbs.
set_false_path -from [get_ports rst_ni]

# pfd_wide_i is the pulse-width window's asynchronous reading; the lock detector takes it through a two-flop
# synchroniser in the reference domain.
set_false_path -from [get_ports pfd_wide_i]

# Register port: the host launches on reg_clk and takes rdata on reg_clk. Its budget is 40 % of the period
# each way outside the block, the least 0 (a host flop's own hold is its business).
set reg_inputs [get_ports {reg_en_i reg_we_i reg_addr_i[*] reg_wdata_i[*]}]
set_input_delay  -clock reg_clk -max [expr {0.4 * $reg_period}] $reg_inputs
set_input_delay  -clock reg_clk -min 0 $reg_inputs
set_output_delay -clock reg_clk -max [expr {0.4 * $reg_period}] [get_ports {reg_rdata_o[*]}]
set_output_delay -clock reg_clk -min 0 [get_ports {reg_rdata_o[*]}]

# Controls to the analog blocks, against ref_clk: each must have settled a quarter of the reference period
# before the next rising edge (so those launched on the falling edge have the quarter period after it).
set analog_outputs [get_ports {bias_en_o preset_o pfd_en_o hold_en_o div_rst_o ring_start_o band_o[*] trim_o[*]
  lock_o}]
set_output_delay -clock ref_clk -max [expr {0.25 * $ref_period}] $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# The phase rotator (architecture, "The phase rotator"), in the fdiv domain. rot_step_i comes from the receiver's
# tracking loop, launched on fdiv's rising edge, with 40 % of the period outside the block as for the register
# port. The selects, launched on the rising edge, must have settled a quarter of fdiv's period before the
# falling edge at which the word may put a leg on their side; the word, launched on the falling edge, a quarter
# period before the next rising edge, as the controls to the other analog blocks settle against ref_clk.
set rot_inputs [get_ports {rot_step_i[*]}]
set_input_delay -clock fdiv -max [expr {0.4 * $fdiv_period}] $rot_inputs
set_input_delay -clock fdiv -min 0 $rot_inputs
set rot_selects [get_ports {rot_sa_o[*] rot_sb_o[*]}]
set_output_delay -clock fdiv -clock_fall -max [expr {0.25 * $fdiv_period}] $rot_selects
set_output_delay -clock fdiv -clock_fall -min 0 $rot_selects
set rot_word [get_ports {rot_w_o[*]}]
set_output_delay -clock fdiv -max [expr {0.25 * $fdiv_period}] $rot_word
set_output_delay -clock fdiv -min 0 $rot_word
