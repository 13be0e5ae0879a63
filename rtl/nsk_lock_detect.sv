// Lock detector: cycle slips over two windows and the run of narrow detector pulses

module nsk_lock_detect
  import nsk_pkg::*;
(
  input  logic                      clk_i,
  input  logic                      rst_ni,
  input  logic                      clear_i,
  input  logic [EdgeCountWidth-1:0] fdiv_count_i,
  input  logic                      pfd_wide_i,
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
  logic                      wide;
  logic [7:0]                narrow_run_q, narrow_run_d;
  logic [4:0]                wide_run_q, wide_run_d;
  logic                      narrow_enough, wide_loss;

  // The window flip-flop's reading, asynchronous to the reference
  nsk_sync u_wide_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (pfd_wide_i),
    .q_o    (wide)
  );

  // Count the runs of narrow and wide cycles, saturating
  always_comb begin
    narrow_run_d = narrow_run_q;
    wide_run_d   = wide_run_q;
    if (wide) begin
      narrow_run_d = '0;
      if (wide_run_q != 5'(WideLossCycles)) wide_run_d = wide_run_q + 5'd1;
    end else begin
      wide_run_d = '0;
      if (narrow_run_q != 8'(NarrowRunCycles)) narrow_run_d = narrow_run_q + 8'd1;
    end
  end

  assign narrow_enough = (narrow_run_d == 8'(NarrowRunCycles));
  assign wide_loss     = (wide_run_d == 5'(WideLossCycles));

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
        if (good_q >= 2'd1 && narrow_enough) begin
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
    // A run of wide pulses is loss at once
    if (locked_q && wide_loss) begin
      good_d   = 2'd0;
      locked_d = 1'b0;
      loss_d   = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q     <= '0;
      previous_q   <= '0;
      slip_q       <= '0;
      good_q       <= '0;
      locked_q     <= 1'b0;
      loss_q       <= 1'b0;
      narrow_run_q <= '0;
      wide_run_q   <= '0;
    end else if (clear_i) begin
      window_q     <= '0;
      previous_q   <= fdiv_count_i;
      slip_q       <= '0;
      good_q       <= '0;
      locked_q     <= 1'b0;
      loss_q       <= 1'b0;
      narrow_run_q <= '0;
      wide_run_q   <= '0;
    end else begin
      window_q <= window_q + 8'd1;
      if (window_end) begin
        previous_q <= fdiv_count_i;
      end
      slip_q       <= slip_d;
      good_q       <= good_d;
      locked_q     <= locked_d;
      loss_q       <= loss_d;
      narrow_run_q <= narrow_run_d;
      wide_run_q   <= wide_run_d;
    end
  end

  assign locked_o = locked_q;
  assign loss_o   = loss_q;

endmodule
