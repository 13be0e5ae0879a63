// Free-running Gray counter

module nsk_gray_counter #(
  parameter int unsigned Width     = 12,
  parameter int unsigned ToggleBit = 7
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  output logic [Width-1:0] gray_o,
  output logic             toggle_o
);

  logic [Width-1:0] binary_q, binary_d, gray_q;

  assign binary_d = binary_q + 1'b1;

  // Count and register the Gray form
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_d;
      gray_q   <= binary_d ^ (binary_d >> 1);
    end
  end

  assign gray_o   = gray_q;
  assign toggle_o = binary_q[ToggleBit];

endmodule
