// Divided-clock edge counters

module nsk_fdiv_counter
  import nsk_pkg::*;
(
  input  logic                      fdiv_i,
  input  logic                      rst_ni,
  output logic [EdgeCountWidth-1:0] rise_gray_o,
  output logic [EdgeCountWidth-1:0] fall_gray_o,
  output logic                      toggle_o
);

  logic rst_fdiv_n;
  logic fdiv_n;
  logic unused_toggle;

  nsk_reset_sync u_reset_sync (
    .clk_i  (fdiv_i),
    .rst_ni (rst_ni),
    .rst_no (rst_fdiv_n)
  );

  // Count rising edges
  nsk_gray_counter #(
    .Width     (EdgeCountWidth),
    .ToggleBit (ToggleDivideLog2)
  ) u_rise (
    .clk_i    (fdiv_i),
    .rst_ni   (rst_fdiv_n),
    .gray_o   (rise_gray_o),
    .toggle_o (toggle_o)
  );

  // Count falling edges
  assign fdiv_n = ~fdiv_i;

  nsk_gray_counter #(
    .Width     (EdgeCountWidth),
    .ToggleBit (ToggleDivideLog2)
  ) u_fall (
    .clk_i    (fdiv_n),
    .rst_ni   (rst_fdiv_n),
    .gray_o   (fall_gray_o),
    .toggle_o (unused_toggle)
  );

endmodule
