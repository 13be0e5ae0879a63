// Gray count synchroniser

module nsk_gray_sync #(
  parameter int unsigned Width = 12
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] gray_i,
  output logic [Width-1:0] count_o
);

  logic [Width-1:0] meta_q, sync_q, count_q, count_d;

  // Sample the Gray code twice
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q  <= '0;
      sync_q  <= '0;
      count_q <= '0;
    end else begin
      meta_q  <= gray_i;
      sync_q  <= meta_q;
      count_q <= count_d;
    end
  end

  // Decode to binary
  always_comb begin
    for (int i = 0; i < int'(Width); i++) begin
      count_d[i] = ^(sync_q >> i);
    end
  end

  assign count_o = count_q;

endmodule
