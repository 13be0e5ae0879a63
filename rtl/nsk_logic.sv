// PLL control logic

module nsk_logic
  import nsk_pkg::*;
(
  input  logic       rst_ni,
  input  logic       ref_clk_i,
  input  logic       fdiv_i,
  input  logic       pfd_wide_i,   // the pulse-width window's reading of the last pulse, asynchronous
  input  logic       reg_clk_i,
  input  logic       reg_en_i,
  input  logic       reg_we_i,
  input  logic [3:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  output logic [7:0] reg_rdata_o,
  output logic       bias_en_o,
  output logic       preset_o,
  output logic       pfd_en_o,
  output logic       hold_en_o,    // to the pulse-width window: its cut acts only while locked
  output logic       div_rst_o,
  output logic       ring_start_o,
  output logic [3:0] band_o,
  output logic [1:0] trim_o,
  output logic       lock_o,
  input  logic [1:0] rot_step_i,   // from the receiver's tracking loop: hold, up (01), down (10); synchronised
  output logic [RotLegs-1:0]    rot_w_o,   // to the rotator: 1 puts that leg on side B
  output logic [RotSelects-1:0] rot_sa_o,  // to the rotator: side A's phase, one-hot
  output logic [RotSelects-1:0] rot_sb_o   // to the rotator: side B's phase, one-hot
);

  localparam int unsigned CfgWidth = 12;
  localparam logic [CfgWidth-1:0] CfgReset = {TrimReset, 4'b1000, CtrlReset[5:0]};

  // Synchronise the domain resets
  logic rst_ref_n, rst_reg_n;

  nsk_reset_sync u_ref_reset (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_ref_n)
  );

  nsk_reset_sync u_reg_reset (
    .clk_i  (reg_clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_reg_n)
  );

  // Divided-clock domain
  logic [EdgeCountWidth-1:0] rise_gray, fall_gray;
  logic                      fdiv_toggle;

  nsk_fdiv_counter u_fdiv_counter (
    .fdiv_i      (fdiv_i),
    .rst_ni      (rst_ni),
    .rise_gray_o (rise_gray),
    .fall_gray_o (fall_gray),
    .toggle_o    (fdiv_toggle)
  );

  // Phase rotator, in the fdiv domain, with its own reset synchroniser
  logic                    rst_fdiv_n;
  logic                    rot_manual_reg, rot_manual_fdiv;
  logic [RotCodeWidth-1:0] rot_target_reg, rot_target_fdiv;
  logic [RotCodeWidth-1:0] rot_gray_fdiv, rot_index_reg, rot_code_reg;

  nsk_reset_sync u_fdiv_reset (
    .clk_i  (fdiv_i),
    .rst_ni (rst_ni),
    .rst_no (rst_fdiv_n)
  );

  // ROT_CTRL.manual and ROT_CODE's target, written rarely, cross whole once two samples agree
  nsk_bus_sync #(
    .Width (RotCodeWidth + 1)
  ) u_rot_target_sync (
    .clk_i  (fdiv_i),
    .rst_ni (rst_fdiv_n),
    .d_i    ({rot_manual_reg, rot_target_reg}),
    .q_o    ({rot_manual_fdiv, rot_target_fdiv})
  );

  // rot_step crosses into the fdiv domain through two flops (design review R44): the receiver's decisions are
  // clocked by a pr-derived clock whose phase against fdiv slides through a whole period every 160 codes, so
  // rot_step_i may change in fdiv's setup window. A change from hold to up or down moves one bit, and one from
  // up to down passes 00 or 11, both hold, so a bit taken a cycle late gives a hold for that cycle, never the
  // wrong step. Latency: a change of rot_step_i moves the code on the third rising fdiv edge after it, two edges
  // later than with no synchroniser.
  logic [1:0] rot_step_fdiv;

  nsk_sync #(
    .Width (2)
  ) u_rot_step_sync (
    .clk_i  (fdiv_i),
    .rst_ni (rst_fdiv_n),
    .d_i    (rot_step_i),
    .q_o    (rot_step_fdiv)
  );

  nsk_rot u_rot (
    .fdiv_i      (fdiv_i),
    .rst_ni      (rst_fdiv_n),
    .step_i      (rot_step_fdiv),
    .manual_i    (rot_manual_fdiv),
    .target_i    (rot_target_fdiv),
    // The code itself crosses in its Gray code; code_o serves the sequence tool
    /* verilator lint_off PINCONNECTEMPTY */
    .code_o      (),
    /* verilator lint_on PINCONNECTEMPTY */
    .code_gray_o (rot_gray_fdiv),
    .w_o         (rot_w_o),
    .sa_o        (rot_sa_o),
    .sb_o        (rot_sb_o)
  );

  // The code, which may move every fdiv cycle, crosses to the register domain in its cyclic Gray code

  nsk_gray_sync #(
    .Width (RotCodeWidth)
  ) u_rot_code_sync (
    .clk_i   (reg_clk_i),
    .rst_ni  (rst_reg_n),
    .gray_i  (rot_gray_fdiv),
    .count_o (rot_index_reg)
  );

  // Index back to code: the indices from 176 on are codes 80 to 159
  assign rot_code_reg = (rot_index_reg < RotCodeWidth'(RotHalfTurn)) ? rot_index_reg
                                                                     : rot_index_reg - RotCodeWidth'(RotGraySkip);

  // Reference cycle counter
  logic [RefCountWidth-1:0] ref_gray;
  logic                     ref_toggle;

  nsk_gray_counter #(
    .Width     (RefCountWidth),
    .ToggleBit (ToggleDivideLog2)
  ) u_ref_counter (
    .clk_i    (ref_clk_i),
    .rst_ni   (rst_ref_n),
    .gray_o   (ref_gray),
    .toggle_o (ref_toggle)
  );

  // Cross into the reference domain
  logic [EdgeCountWidth-1:0] rise_count, fall_count;
  logic [CfgWidth-1:0]       cfg_reg, cfg_ref;
  logic                      ref_absent_reg, fdiv_absent_reg;
  logic                      ref_absent_ref, fdiv_absent_ref;

  nsk_gray_sync #(
    .Width (EdgeCountWidth)
  ) u_rise_sync (
    .clk_i   (ref_clk_i),
    .rst_ni  (rst_ref_n),
    .gray_i  (rise_gray),
    .count_o (rise_count)
  );

  nsk_gray_sync #(
    .Width (EdgeCountWidth)
  ) u_fall_sync (
    .clk_i   (ref_clk_i),
    .rst_ni  (rst_ref_n),
    .gray_i  (fall_gray),
    .count_o (fall_count)
  );

  nsk_bus_sync #(
    .Width      (CfgWidth),
    .ResetValue (CfgReset)
  ) u_cfg_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .d_i    (cfg_reg),
    .q_o    (cfg_ref)
  );

  nsk_sync #(
    .Width (2)
  ) u_absent_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .d_i    ({fdiv_absent_reg, ref_absent_reg}),
    .q_o    ({fdiv_absent_ref, ref_absent_ref})
  );

  // Reference gaps, found in the fdiv domain
  logic gap_fdiv, gap_ref;

  nsk_gap_detect u_gap_detect (
    .rst_ni     (rst_ni),
    .ref_clk_i  (ref_clk_i),
    .rst_ref_ni (rst_ref_n),
    .fdiv_i     (fdiv_i),
    .div_rst_i  (div_rst_o),
    .gap_o      (gap_fdiv),
    .gap_ref_o  (gap_ref)
  );

  // Sequencer, band search and lock detector
  logic       detect_clear, detect_locked, detect_loss;
  logic       gap_event_ref;
  logic       sequencer_bias_en, sequencer_pfd_en;
  logic       locked_ref, busy_ref, search_done_ref, search_failed_ref, lock_timeout_ref;
  logic [7:0] search_count_ref, restarts_ref;

  nsk_sequencer u_sequencer (
    .clk_i           (ref_clk_i),
    .rst_ni          (rst_ref_n),
    .enable_i        (cfg_ref[0]),
    .auto_relock_i   (cfg_ref[1]),
    .manual_band_i   (cfg_ref[2]),
    .manual_trim_i   (cfg_ref[3]),
    .ref_range_i     (cfg_ref[5:4]),
    .band_manual_i   (cfg_ref[9:6]),
    .trim_manual_i   (cfg_ref[11:10]),
    .rise_count_i    (rise_count),
    .fall_count_i    (fall_count),
    .ref_absent_i    (ref_absent_ref),
    .fdiv_absent_i   (fdiv_absent_ref),
    .gap_i           (gap_ref),
    .detect_locked_i (detect_locked),
    .detect_loss_i   (detect_loss),
    .detect_clear_o  (detect_clear),
    .bias_en_o       (sequencer_bias_en),
    .ring_start_o    (ring_start_o),
    .div_rst_o       (div_rst_o),
    .preset_o        (preset_o),
    .pfd_en_o        (sequencer_pfd_en),
    .hold_en_o       (hold_en_o),
    .band_o          (band_o),
    .trim_o          (trim_o),
    .locked_o        (locked_ref),
    .gap_event_o     (gap_event_ref),
    .busy_o          (busy_ref),
    .search_done_o   (search_done_ref),
    .search_failed_o (search_failed_ref),
    .lock_timeout_o  (lock_timeout_ref),
    .search_count_o  (search_count_ref),
    .restarts_o      (restarts_ref)
  );

  nsk_lock_detect u_lock_detect (
    .clk_i        (ref_clk_i),
    .rst_ni       (rst_ref_n),
    .clear_i      (detect_clear),
    .fdiv_count_i (fall_count),
    .pfd_wide_i   (pfd_wide_i),
    .locked_o     (detect_locked),
    .loss_o       (detect_loss)
  );

  // Cross into the register domain
  logic [RefCountWidth-1:0] ref_count;
  logic                     ref_toggle_reg, fdiv_toggle_reg;
  logic                     locked_reg, busy_reg, search_done_reg, search_failed_reg, lock_timeout_reg;
  logic                     gap_reg, gap_event_reg;
  logic [3:0]               band_reg;
  logic [1:0]               trim_reg;
  logic [7:0]               search_count_reg, restarts_reg;

  nsk_gray_sync #(
    .Width (RefCountWidth)
  ) u_ref_count_sync (
    .clk_i   (reg_clk_i),
    .rst_ni  (rst_reg_n),
    .gray_i  (ref_gray),
    .count_o (ref_count)
  );

  nsk_sync #(
    .Width (2)
  ) u_toggle_sync (
    .clk_i  (reg_clk_i),
    .rst_ni (rst_reg_n),
    .d_i    ({fdiv_toggle, ref_toggle}),
    .q_o    ({fdiv_toggle_reg, ref_toggle_reg})
  );

  nsk_sync #(
    .Width (7)
  ) u_status_sync (
    .clk_i  (reg_clk_i),
    .rst_ni (rst_reg_n),
    .d_i    ({gap_fdiv, gap_event_ref, locked_ref, busy_ref, search_done_ref, search_failed_ref,
              lock_timeout_ref}),
    .q_o    ({gap_reg, gap_event_reg, locked_reg, busy_reg, search_done_reg, search_failed_reg,
              lock_timeout_reg})
  );

  nsk_bus_sync #(
    .Width      (6),
    .ResetValue ({4'b1000, TrimReset})
  ) u_setting_sync (
    .clk_i  (reg_clk_i),
    .rst_ni (rst_reg_n),
    .d_i    ({band_o, trim_o}),
    .q_o    ({band_reg, trim_reg})
  );

  nsk_bus_sync #(
    .Width (16)
  ) u_count_sync (
    .clk_i  (reg_clk_i),
    .rst_ni (rst_reg_n),
    .d_i    ({search_count_ref, restarts_ref}),
    .q_o    ({search_count_reg, restarts_reg})
  );

  // Watchdogs and reference monitor
  logic        enable_reg;
  logic [15:0] ref_cycles;

  nsk_clock_watch u_ref_watch (
    .clk_i    (reg_clk_i),
    .rst_ni   (rst_reg_n),
    .run_i    (1'b1),
    .toggle_i (ref_toggle_reg),
    .dead_o   (ref_absent_reg)
  );

  // The ring is off while disabled, so the divided clock is watched only when enabled
  nsk_clock_watch u_fdiv_watch (
    .clk_i    (reg_clk_i),
    .rst_ni   (rst_reg_n),
    .run_i    (enable_reg),
    .toggle_i (fdiv_toggle_reg),
    .dead_o   (fdiv_absent_reg)
  );

  nsk_ref_monitor u_ref_monitor (
    .clk_i        (reg_clk_i),
    .rst_ni       (rst_reg_n),
    .ref_count_i  (ref_count),
    .ref_absent_i (ref_absent_reg),
    .count_o      (ref_cycles)
  );

  // Registers
  logic lock_reg;

  nsk_regs u_regs (
    .clk_i              (reg_clk_i),
    .rst_ni             (rst_reg_n),
    .reg_en_i           (reg_en_i),
    .reg_we_i           (reg_we_i),
    .reg_addr_i         (reg_addr_i),
    .reg_wdata_i        (reg_wdata_i),
    .reg_rdata_o        (reg_rdata_o),
    .enable_o           (enable_reg),
    .auto_relock_o      (cfg_reg[1]),
    .manual_band_o      (cfg_reg[2]),
    .manual_trim_o      (cfg_reg[3]),
    .ref_range_o        (cfg_reg[5:4]),
    .band_manual_o      (cfg_reg[9:6]),
    .trim_manual_o      (cfg_reg[11:10]),
    .sequencer_locked_i (locked_reg),
    .busy_i             (busy_reg),
    .search_done_i      (search_done_reg),
    .search_failed_i    (search_failed_reg),
    .lock_timeout_i     (lock_timeout_reg),
    .band_i             (band_reg),
    .trim_i             (trim_reg),
    .search_count_i     (search_count_reg),
    .restarts_i         (restarts_reg),
    .ref_absent_i       (ref_absent_reg),
    .gap_i              (gap_reg),
    .gap_event_i        (gap_event_reg),
    .fdiv_absent_i      (fdiv_absent_reg),
    .ref_count_i        (ref_cycles),
    .rot_code_i         (rot_code_reg),
    .rot_manual_o       (rot_manual_reg),
    .rot_target_o       (rot_target_reg),
    .lock_o             (lock_reg)
  );

  assign cfg_reg[0] = enable_reg;

  // Hold the detector from a gap's detection to the first falling reference edge after the gap is cleared:
  // the reference's first edges after the gap meet a divider anywhere in its period, and the sequencer takes
  // the gap only three edges later. The re-arm's div_rst clears the gap, so the hold ends on a falling edge
  // within the re-arm, and the sequencer's own pfd_en, released with div_rst, is what lets the detector go.
  // The flop takes one asynchronous load, as synthesis needs: reset sets it as a gap does, while the sequencer
  // holds pfd_en low anyway.
  logic gap_hold_q, gap_hold_set;

  assign gap_hold_set = gap_fdiv || !rst_ref_n;

  always_ff @(negedge ref_clk_i or posedge gap_hold_set) begin
    if (gap_hold_set) begin
      gap_hold_q <= 1'b1;
    end else begin
      gap_hold_q <= 1'b0;
    end
  end

  // Bias off at once when disabled; detector held while a clock is dead, whatever the reference does
  assign bias_en_o = sequencer_bias_en && enable_reg;
  assign pfd_en_o  = sequencer_pfd_en && !ref_absent_reg && !fdiv_absent_reg && !gap_hold_q;

  // Lock drops at once on a gap, whatever the register clock, and stays low until the sequencer judges afresh
  assign lock_o = lock_reg && !gap_fdiv && locked_ref;

endmodule
