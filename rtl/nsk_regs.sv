// Register block

module nsk_regs
  import nsk_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  // Register port
  input  logic        reg_en_i,
  input  logic        reg_we_i,
  input  logic [3:0]  reg_addr_i,
  input  logic [7:0]  reg_wdata_i,
  output logic [7:0]  reg_rdata_o,

  // Control fields
  output logic        enable_o,
  output logic        auto_relock_o,
  output logic        manual_band_o,
  output logic        manual_trim_o,
  output logic [1:0]  ref_range_o,
  output logic [3:0]  band_manual_o,
  output logic [1:0]  trim_manual_o,

  // State of the loop
  input  logic        sequencer_locked_i,
  input  logic        busy_i,
  input  logic        search_done_i,
  input  logic        search_failed_i,
  input  logic        lock_timeout_i,
  input  logic [3:0]  band_i,
  input  logic [1:0]  trim_i,
  input  logic [7:0]  search_count_i,
  input  logic [7:0]  restarts_i,
  input  logic        ref_absent_i,
  input  logic        gap_i,            // a reference gap, synchronised
  input  logic        gap_event_i,      // toggles at each gap taken while locked, synchronised
  input  logic        fdiv_absent_i,
  input  logic [15:0] ref_count_i,
  output logic        lock_o,

  // Phase rotator: its code (synchronised), the manual walk's switch and target
  input  logic [7:0]  rot_code_i,
  output logic        rot_manual_o,
  output logic [7:0]  rot_target_o
);

  logic [5:0] ctrl_q;
  logic [3:0] band_manual_q;
  logic [1:0] trim_manual_q;
  logic       lock_q, lock_d;
  logic       lost_lock_q;
  logic       gap_event_q;
  logic       ref_gap_q;
  logic [7:0] count_high_q;
  logic [7:0] rdata_q;
  logic       write, read;
  logic [7:0] status;
  logic       rot_manual_q;
  logic [7:0] rot_target_q;

  assign write = reg_en_i && reg_we_i;
  assign read  = reg_en_i && !reg_we_i;

  // Lock needs the detector and both clocks
  assign lock_d = sequencer_locked_i && ctrl_q[0] && !ref_absent_i && !fdiv_absent_i && !gap_i;

  assign status = {busy_i, fdiv_absent_i, lock_timeout_i, ref_absent_i,
                   search_failed_i, search_done_i, lost_lock_q, lock_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q        <= CtrlReset[5:0];
      band_manual_q <= 4'b1000;
      trim_manual_q <= TrimReset;
      lock_q        <= 1'b0;
      lost_lock_q   <= 1'b0;
      gap_event_q   <= 1'b0;
      ref_gap_q     <= 1'b0;
      count_high_q  <= '0;
      rdata_q       <= '0;
      rot_manual_q  <= 1'b0;
      rot_target_q  <= '0;
    end else begin
      lock_q <= lock_d;

      // Write the control registers
      if (write) begin
        unique case (reg_addr_i)
          AddrCtrl: ctrl_q        <= reg_wdata_i[5:0];
          AddrBand: band_manual_q <= reg_wdata_i[3:0];
          AddrTrim: trim_manual_q <= reg_wdata_i[1:0];
          AddrRotCtrl: rot_manual_q <= reg_wdata_i[0];
          // A target beyond the last code is not taken
          AddrRotCode: begin
            if (reg_wdata_i <= 8'(RotCodes - 1)) begin
              rot_target_q <= reg_wdata_i;
            end
          end
          default: ;
        endcase
      end

      // Keep lost lock until written with 1; a new loss wins over the clear
      if (lock_q && !lock_d && ctrl_q[0]) begin
        lost_lock_q <= 1'b1;
      end else if (write && reg_addr_i == AddrStatus && reg_wdata_i[1]) begin
        lost_lock_q <= 1'b0;
      end

      // Keep a gap taken while locked until written with 1; a new gap wins over the clear
      gap_event_q <= gap_event_i;
      if (gap_event_i != gap_event_q) begin
        ref_gap_q <= 1'b1;
      end else if (write && reg_addr_i == AddrEvents && reg_wdata_i[0]) begin
        ref_gap_q <= 1'b0;
      end

      // Read, latching the count's high byte with the low
      if (read) begin
        unique case (reg_addr_i)
          AddrCtrl:         rdata_q <= {2'b00, ctrl_q};
          AddrBand:         rdata_q <= {4'h0, band_i};
          AddrTrim:         rdata_q <= {6'h00, trim_i};
          AddrStatus:       rdata_q <= status;
          AddrRefCountLow:  rdata_q <= ref_count_i[7:0];
          AddrRefCountHigh: rdata_q <= count_high_q;
          AddrSearchCount:  rdata_q <= search_count_i;
          AddrRestarts:     rdata_q <= restarts_i;
          AddrEvents:       rdata_q <= {7'h00, ref_gap_q};
          AddrRotCtrl:      rdata_q <= {7'h00, rot_manual_q};
          AddrRotCode:      rdata_q <= rot_code_i;
          AddrId:           rdata_q <= IdValue;
          default:          rdata_q <= 8'h00;
        endcase
        if (reg_addr_i == AddrRefCountLow) begin
          count_high_q <= ref_count_i[15:8];
        end
      end
    end
  end

  assign reg_rdata_o   = rdata_q;
  assign enable_o      = ctrl_q[0];
  assign auto_relock_o = ctrl_q[1];
  assign manual_band_o = ctrl_q[2];
  assign manual_trim_o = ctrl_q[3];
  assign ref_range_o   = ctrl_q[5:4];
  assign band_manual_o = band_manual_q;
  assign trim_manual_o = trim_manual_q;
  assign lock_o        = lock_q;
  assign rot_manual_o  = rot_manual_q;
  assign rot_target_o  = rot_target_q;

endmodule
