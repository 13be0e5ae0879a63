// Reference gap detector in the divided-clock domain (design review R23)

module nsk_gap_detect
  import nsk_pkg::*;
(
  input  logic rst_ni,
  input  logic ref_clk_i,
  input  logic rst_ref_ni,   // the reference domain's synchronised reset
  input  logic fdiv_i,
  input  logic div_rst_i,    // the divider's reset: fdiv is held low and the edge count starts afresh
  output logic gap_o,        // fdiv domain: set at the third fdiv edge with no reference edge, until acknowledged
  output logic gap_ref_o     // gap as the reference domain takes it
);

  // Reference domain: a bit that toggles at every rising edge
  logic ref_toggle_q;

  always_ff @(posedge ref_clk_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      ref_toggle_q <= 1'b0;
    end else begin
      ref_toggle_q <= !ref_toggle_q;
    end
  end

  // fdiv domain reset, released on fdiv's own edges
  logic rst_fdiv_n;

  nsk_reset_sync u_reset_sync (
    .clk_i  (fdiv_i),
    .rst_ni (rst_ni),
    .rst_no (rst_fdiv_n)
  );

  // The count starts afresh while the divider is held, since the toggle has moved on meanwhile
  logic rst_count_n;
  assign rst_count_n = rst_fdiv_n && !div_rst_i;

  // Sample the toggle on fdiv's falling edge: half a period after the reference edge in lock, so the sample is
  // clean there. Out of lock the gap is ignored, and a sample that settles late only moves the count by one.
  logic sample_q;

  always_ff @(negedge fdiv_i or negedge rst_count_n) begin
    if (!rst_count_n) begin
      sample_q <= 1'b0;
    end else begin
      sample_q <= ref_toggle_q;
    end
  end

  // Count fdiv rising edges since the sample last changed; the edge that sees the change is the first
  logic       seen_q;
  logic [1:0] edges_q, edges_d;
  logic       third;

  assign edges_d = (sample_q != seen_q) ? 2'd1
                 : (edges_q == 2'(GapEdges)) ? edges_q : edges_q + 2'd1;
  assign third   = (edges_d == 2'(GapEdges)) && (edges_q != 2'(GapEdges));

  always_ff @(posedge fdiv_i or negedge rst_count_n) begin
    if (!rst_count_n) begin
      seen_q  <= 1'b0;
      edges_q <= '0;
    end else begin
      seen_q  <= sample_q;
      edges_q <= edges_d;
    end
  end

  // Hold gap until the reference domain has taken it: gap goes over, its acknowledge comes back, and a gap
  // found while the last acknowledge is still up waits for it to fall. The re-arm that the taken gap starts
  // holds the divider reset, which stops fdiv before the acknowledge can come back; div_rst clears gap too,
  // so the detector's hold ends within the re-arm and pfd_en is released with div_rst (R15, R20). Lock stays
  // low meanwhile: the sequencer has left the locked state when it raises div_rst.
  logic ack_fdiv;
  logic gap_q, pending_q;

  always_ff @(posedge fdiv_i or negedge rst_count_n) begin
    if (!rst_count_n) begin
      gap_q     <= 1'b0;
      pending_q <= 1'b0;
    end else if (ack_fdiv) begin
      gap_q     <= 1'b0;
      pending_q <= pending_q || third;
    end else begin
      gap_q     <= gap_q || pending_q || third;
      pending_q <= 1'b0;
    end
  end

  nsk_sync u_gap_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_ni),
    .d_i    (gap_q),
    .q_o    (gap_ref_o)
  );

  // The reference domain acknowledges what it holds
  nsk_sync u_ack_sync (
    .clk_i  (fdiv_i),
    .rst_ni (rst_fdiv_n),
    .d_i    (gap_ref_o),
    .q_o    (ack_fdiv)
  );

  assign gap_o = gap_q || pending_q;

endmodule
