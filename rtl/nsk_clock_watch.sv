// Clock watchdog

module nsk_clock_watch
  import nsk_pkg::*;
(
  input  logic clk_i,
  input  logic rst_ni,
  input  logic run_i,
  input  logic toggle_i,
  output logic dead_o
);

  logic       toggle_q;
  logic [9:0] idle_q, idle_d;
  logic       dead_q;

  // Count register cycles since the last toggle
  always_comb begin
    if (!run_i || (toggle_i != toggle_q)) begin
      idle_d = '0;
    end else if (idle_q == 10'(DeadClockCycles)) begin
      idle_d = idle_q;
    end else begin
      idle_d = idle_q + 10'd1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_q <= 1'b0;
      idle_q   <= '0;
      dead_q   <= 1'b0;
    end else begin
      toggle_q <= toggle_i;
      idle_q   <= idle_d;
      dead_q   <= (idle_d == 10'(DeadClockCycles));
    end
  end

  assign dead_o = dead_q;

endmodule
