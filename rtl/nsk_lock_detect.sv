// Cycle-slip lock detector

module nsk_lock_detect
  import nsk_pkg::*;
(
  input  logic                      clk_i,
  input  logic                      rst_ni,
  input  logic                      clear_i,
  input  logic [EdgeCountWidth-1:0] fdiv_count_i,
  output logic                      locked_o,
  output logic                      loss_o
);

  localparam int unsigned SlipWidth = 8;
  localparam int signed SlipMax = 2 ** (SlipWidth - 1) - 1;
  localparam int signed SlipMin = -SlipMax;

  logic [7:0]                window_q;
  logic [EdgeCountWidth-1:0] previous_q;
  logic signed [SlipWidth-1:0] slip_q, slip_d;
  logic [1:0]                good_q, good_d;
  logic                      locked_q, locked_d;
  logic                      loss_q, loss_d;
  logic                      window_end;
  logic [EdgeCountWidth-1:0] delta;
  logic signed [EdgeCountWidth+1:0] sum;
  logic signed [SlipWidth-1:0] slip_sum;
  logic                      slip_small;

  assign window_end = (window_q == 8'(LockWindowCycles - 1));

  // Accumulate fdiv cycles minus reference cycles
  assign delta = fdiv_count_i - previous_q;
  assign sum = (EdgeCountWidth+2)'(signed'(slip_q)) + signed'({2'b00, delta})
             - (EdgeCountWidth+2)'(LockWindowCycles);

  // Saturate the slip count
  always_comb begin
    if (sum > (EdgeCountWidth+2)'(SlipMax)) begin
      slip_sum = SlipWidth'(SlipMax);
    end else if (sum < (EdgeCountWidth+2)'(SlipMin)) begin
      slip_sum = SlipWidth'(SlipMin);
    end else begin
      slip_sum = SlipWidth'(sum);
    end
  end

  assign slip_small = (slip_sum >= -SlipWidth'(1)) && (slip_sum <= SlipWidth'(1));

  // Judge each window
  always_comb begin
    slip_d   = slip_q;
    good_d   = good_q;
    locked_d = locked_q;
    loss_d   = 1'b0;
    if (window_end) begin
      slip_d = slip_sum;
      if (slip_small) begin
        good_d = (good_q == 2'd2) ? 2'd2 : good_q + 2'd1;
        if (good_q >= 2'd1) begin
          locked_d = 1'b1;
        end
      end else if (locked_q) begin
        good_d   = 2'd0;
        locked_d = 1'b0;
        loss_d   = 1'b1;
      end else begin
        // Start over before lock is declared
        slip_d = '0;
        good_d = 2'd0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q   <= '0;
      previous_q <= '0;
      slip_q     <= '0;
      good_q     <= '0;
      locked_q   <= 1'b0;
      loss_q     <= 1'b0;
    end else if (clear_i) begin
      window_q   <= '0;
      previous_q <= fdiv_count_i;
      slip_q     <= '0;
      good_q     <= '0;
      locked_q   <= 1'b0;
      loss_q     <= 1'b0;
    end else begin
      window_q <= window_q + 8'd1;
      if (window_end) begin
        previous_q <= fdiv_count_i;
      end
      slip_q   <= slip_d;
      good_q   <= good_d;
      locked_q <= locked_d;
      loss_q   <= loss_d;
    end
  end

  assign locked_o = locked_q;
  assign loss_o   = loss_q;

endmodule
