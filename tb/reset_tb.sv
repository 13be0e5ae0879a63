// Reset test of the logic
`timescale 1ps / 1ps

module reset_tb;

  logic       rst_n = 1'b0;
  logic       ref_clk = 1'b0;
  logic       fdiv = 1'b0;
  logic       pfd_wide = 1'b0;
  logic       reg_clk = 1'b0;
  logic       reg_en = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       bias_en, preset, pfd_en, hold_en, div_rst, ring_start, lock;
  logic [3:0] band;
  logic [1:0] trim;
  logic [1:0] rot_step = 2'b01;
  logic [15:0] rot_w;
  logic [4:0]  rot_sa, rot_sb;

  nsk_logic dut (
    .rst_ni       (rst_n),
    .ref_clk_i    (ref_clk),
    .fdiv_i       (fdiv),
    .pfd_wide_i   (pfd_wide),
    .reg_clk_i    (reg_clk),
    .reg_en_i     (reg_en),
    .reg_we_i     (reg_we),
    .reg_addr_i   (reg_addr),
    .reg_wdata_i  (reg_wdata),
    .reg_rdata_o  (reg_rdata),
    .bias_en_o    (bias_en),
    .preset_o     (preset),
    .pfd_en_o     (pfd_en),
    .hold_en_o    (hold_en),
    .div_rst_o    (div_rst),
    .ring_start_o (ring_start),
    .band_o       (band),
    .trim_o       (trim),
    .lock_o       (lock),
    .rot_step_i   (rot_step),
    .rot_w_o      (rot_w),
    .rot_sa_o     (rot_sa),
    .rot_sb_o     (rot_sb)
  );

  // Clocks: 250 MHz reference, divided clock slightly off, 100 MHz register clock
  always #2000 ref_clk = ~ref_clk;
  always #2003 fdiv = ~fdiv;
  always #5000 reg_clk = ~reg_clk;

  // The window's reading: wide for one reference cycle in four, changing 200 ps after the reference edge
  always @(posedge ref_clk) begin
    #200 pfd_wide <= ($time / 4000) % 4 == 0;
  end

  // The tracking loop's step: up throughout, so the rotator moves through reset and release
  localparam int Outputs = 47;
  logic [Outputs-1:0] outputs;
  logic [Outputs-1:0] unknown = '0;
  int          checks = 0;

  assign outputs = {rot_w, rot_sa, rot_sb, reg_rdata, bias_en, preset, pfd_en, hold_en, div_rst, ring_start, band, trim, lock};

  // Mark every output bit that is x or z
  task automatic check(input string when);
    for (int i = 0; i < Outputs; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i]) $display("unknown output bit %0d %s", i, when);
        unknown[i] = 1'b1;
      end
    end
    checks++;
  endtask

  initial begin
    // Hold reset with the clocks running
    #100000;
    check("in reset");
    #100000;
    check("in reset");

    // Release and watch the idle logic
    @(negedge reg_clk) rst_n = 1'b1;
    repeat (200) begin
      @(negedge reg_clk);
      check("after release");
    end

    // Read every address
    for (int a = 0; a < 16; a++) begin
      @(negedge reg_clk);
      reg_en   = 1'b1;
      reg_addr = a[3:0];
      @(negedge reg_clk);
      reg_en = 1'b0;
      check($sformatf("after reading address %0d", a));
    end

    // Hold reset again
    @(negedge reg_clk) rst_n = 1'b0;
    #50000;
    check("in the second reset");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
