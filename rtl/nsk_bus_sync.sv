// Quasi-static bus synchroniser

module nsk_bus_sync #(
  parameter int unsigned Width      = 8,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] d_i,
  output logic [Width-1:0] q_o
);

  logic [Width-1:0] meta_q, sync_q, stable_q;

  // Take a value only once two samples in a row agree, so a bus caught while it changes never passes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q   <= ResetValue;
      sync_q   <= ResetValue;
      stable_q <= ResetValue;
    end else begin
      meta_q <= d_i;
      sync_q <= meta_q;
      if (sync_q == meta_q) begin
        stable_q <= sync_q;
      end
    end
  end

  assign q_o = stable_q;

endmodule
