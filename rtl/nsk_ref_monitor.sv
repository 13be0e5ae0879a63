// Reference frequency monitor

module nsk_ref_monitor
  import nsk_pkg::*;
(
  input  logic                     clk_i,
  input  logic                     rst_ni,
  input  logic [RefCountWidth-1:0] ref_count_i,
  input  logic                     ref_absent_i,
  output logic [15:0]              count_o
);

  logic [9:0]               window_q;
  logic [RefCountWidth-1:0] previous_q;
  logic [RefCountWidth-1:0] cycles;
  logic [15:0]              count_q;

  // Window end, visible to the testbench
  logic update /*verilator public_flat_rd*/;

  assign update = (window_q == 10'(MonitorCycles - 1));
  assign cycles = ref_count_i - previous_q;

  // Count reference cycles over each window, saturating
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q   <= '0;
      previous_q <= '0;
      count_q    <= '0;
    end else begin
      window_q <= window_q + 10'd1;
      if (update) begin
        previous_q <= ref_count_i;
        count_q    <= (cycles > RefCountWidth'(16'hFFFF)) ? 16'hFFFF : cycles[15:0];
      end
    end
  end

  assign count_o = ref_absent_i ? 16'h0000 : count_q;

endmodule
