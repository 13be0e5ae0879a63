// Phase rotator's state in the divided-clock domain: code, thermometer word and one-hot selects
//
// Code c (0 to 159) moves every rotated output by c x 1.5625 ps. With p = c div 16 and s = c mod 16, the word
// has s legs on side B when p is even and 16 - s when p is odd; side A takes phase j + 2 sa_of(c), side B phase
// j + 2 sb_of(c) + 1, with sa_of(c) = ((p + 1) div 2) mod 5 and sb_of(c) = (p div 2) mod 5.
//
// Order of updates, so that a select changes only on a side with no leg on and one leg changes an update:
// on a rising fdiv edge the code takes its next value c', and each side with no leg on in the present word
// takes its select for c' (a side with legs on keeps its own); on the falling edge after it the word takes
// w(c'). Every output is a flop, so none glitches. A stopped fdiv holds all of it.

module nsk_rot
  import nsk_pkg::*;
(
  input  logic                    fdiv_i,
  input  logic                    rst_ni,     // the fdiv domain's reset, released on a rising fdiv edge
  input  logic [1:0]              step_i,     // fdiv domain: hold, up (01), down (10), hold (11)
  input  logic                    manual_i,   // fdiv domain: walk to target_i, step_i ignored
  input  logic [RotCodeWidth-1:0] target_i,   // fdiv domain: a target above 159 holds the code
  output logic [RotCodeWidth-1:0] code_o,
  output logic [RotCodeWidth-1:0] code_gray_o, // the code in a cyclic Gray code of 160, one bit a step
  output logic [RotLegs-1:0]      w_o,        // 1: that leg on side B
  output logic [RotSelects-1:0]   sa_o,       // one-hot: side A takes phase j + 2m
  output logic [RotSelects-1:0]   sb_o        // one-hot: side B takes phase j + 2n + 1
);

  localparam logic [RotCodeWidth-1:0] LastCode = RotCodeWidth'(RotCodes - 1);

  // Word for a code c: with p = c[7:4] and s = c[3:0], legs on B count up with s at p even, down at p odd
  function automatic logic [RotLegs-1:0] word_of(logic p_odd, logic [3:0] s);
    logic [4:0] legs;
    legs = p_odd ? 5'd16 - {1'b0, s} : {1'b0, s};
    for (int k = 0; k < int'(RotLegs); k++) begin
      word_of[k] = 5'(k) < legs;
    end
  endfunction

  // Selects for a code's p, one-hot
  function automatic logic [RotSelects-1:0] sa_of(logic [3:0] p);
    logic [3:0] half;
    half = (p + 4'd1) >> 1;
    return RotSelects'(1) << ((half == 4'(RotSelects)) ? 4'd0 : half);
  endfunction

  function automatic logic [RotSelects-1:0] sb_of(logic [3:0] p);
    return RotSelects'(1) << (p >> 1);
  endfunction

  // The code in a Gray code that is cyclic over 160: the reflected code of the first 80 of 256 indices and the
  // last 80 (a code c maps to index c, or c + 96 from 80 on). The reflected code's two halves mirror each other
  // in all but the top bit, so every step up or down, 159 to 0 and 0 to 159 included, changes one bit.
  function automatic logic [RotCodeWidth-1:0] gray_of(logic [RotCodeWidth-1:0] code);
    logic [RotCodeWidth-1:0] index;
    index = (code < RotCodeWidth'(RotHalfTurn)) ? code : code + RotCodeWidth'(RotGraySkip);
    return index ^ (index >> 1);
  endfunction

  // Next code: one step a cycle, around the turn in either direction
  logic [RotCodeWidth-1:0] code_q, code_d, code_up, code_down, to_target;
  logic                    up, down;

  assign code_up   = (code_q == LastCode) ? '0 : code_q + 1'b1;
  assign code_down = (code_q == '0) ? LastCode : code_q - 1'b1;

  // The manual walk's distance upward to the target, modulo 160 (the 8-bit sum may wrap past 255 on the way,
  // and the difference, 1 to 159, is still right); the shorter way round, up at half a turn
  assign to_target = (target_i >= code_q) ? target_i - code_q
                                          : target_i + RotCodeWidth'(RotCodes) - code_q;

  always_comb begin
    if (manual_i) begin
      up   = (target_i <= LastCode) && (to_target != '0) && (to_target <= RotCodeWidth'(RotHalfTurn));
      down = (target_i <= LastCode) && (to_target > RotCodeWidth'(RotHalfTurn));
    end else begin
      up   = step_i == RotStepUp;
      down = step_i == RotStepDown;
    end
  end

  assign code_d = up ? code_up : down ? code_down : code_q;

  // Rising edge: the code, and the select of each side that has no leg on in the present word
  logic [RotCodeWidth-1:0] gray_q;
  logic [RotLegs-1:0]      w_q;
  logic [RotSelects-1:0]   sa_q, sb_q;
  logic                    a_idle, b_idle;

  assign a_idle = &w_q;   // every leg on B
  assign b_idle = ~|w_q;  // every leg on A

  always_ff @(posedge fdiv_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q <= '0;
      gray_q <= '0;
      sa_q   <= RotSelects'(1);
      sb_q   <= RotSelects'(1);
    end else begin
      code_q <= code_d;
      gray_q <= gray_of(code_d);
      if (a_idle) begin
        sa_q <= sa_of(code_d[7:4]);
      end
      if (b_idle) begin
        sb_q <= sb_of(code_d[7:4]);
      end
    end
  end

  // Falling edge: the word for the code
  always_ff @(negedge fdiv_i or negedge rst_ni) begin
    if (!rst_ni) begin
      w_q <= '0;
    end else begin
      w_q <= word_of(code_q[4], code_q[3:0]);
    end
  end

  assign code_o      = code_q;
  assign code_gray_o = gray_q;
  assign w_o         = w_q;
  assign sa_o        = sa_q;
  assign sb_o        = sb_q;

endmodule
