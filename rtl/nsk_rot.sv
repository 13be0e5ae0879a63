// Phase rotator's state in the divided-clock domain: code, thermometer word and one-hot selects
//
// Code c (0 to 159) moves every rotated output by c x 1.5625 ps. With p = c div 16 and s = c mod 16, the word
// has s legs on side B when p is even and 16 - s when p is odd; side A takes phase j + 2 sa_of(c), side B phase
// j + 2 sb_of(c) + 1, with sa_of(c) = ((p + 1) div 2) mod 5 and sb_of(c) = (p div 2) mod 5.
//
// Order of updates (design review R42): on a rising fdiv edge the code takes its next value c'. A side with legs
// on in the word of c' takes its select for c'. A side with no leg on in the word of c' (side A at c' = 16 p
// with p odd, side B at p even, s = 0 both) keeps its select if it is one of the two its neighbours' codes
// give it, the select of c' - 1 or of c' + 1 (one of them the select of c' itself), and otherwise takes the
// select for c'. On the falling edge after it the word takes w(c'). So in normal operation a side keeps its
// select while it has legs on, and an idle side's select changes only on the update that gives it its first leg,
// which moves the code: a hold moves nothing, and the select at an idle side's code is that of the code it was
// reached from. A select changes only on a side with no leg on, and one leg changes an update.
//
// Upsets (design review R44): from any state of code, word and selects (a code above 159 and selects that are
// not one-hot included), one rising edge gives selects that are the code's own on every side with legs on and
// one of the two allowed values on an idle side, and the next falling edge the code's word. A code above 159
// steps as code 0 would. Every output is a flop, so none glitches. A stopped fdiv holds all of it.
//
// step_i is taken as it is on each rising edge: the receiver's rot_step crosses into this domain through a
// two-flop synchroniser in nsk_logic, so a step put on rot_step moves the code on the third rising fdiv edge after
// it changes (two edges for the synchroniser, then this module's own).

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

  localparam logic [RotCodeWidth-1:0] LastCode  = RotCodeWidth'(RotCodes - 1);
  localparam logic [3:0]              LastPhase = 4'(RotCodes / RotLegs - 1);  // p of code 159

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

  // Next code: one step a cycle, around the turn in either direction. A code above 159, which only an upset
  // leaves, is taken as 0.
  logic [RotCodeWidth-1:0] code_q, code_now, code_d, code_up, code_down, to_target;
  logic                    up, down;

  assign code_now  = (code_q > LastCode) ? '0 : code_q;
  assign code_up   = (code_now == LastCode) ? '0 : code_now + 1'b1;
  assign code_down = (code_now == '0) ? LastCode : code_now - 1'b1;

  // The manual walk's distance upward to the target, modulo 160 (the 8-bit sum may wrap past 255 on the way,
  // and the difference, 1 to 159, is still right); the shorter way round, up at half a turn
  assign to_target = (target_i >= code_now) ? target_i - code_now
                                            : target_i + RotCodeWidth'(RotCodes) - code_now;

  always_comb begin
    if (manual_i) begin
      up   = (target_i <= LastCode) && (to_target != '0) && (to_target <= RotCodeWidth'(RotHalfTurn));
      down = (target_i <= LastCode) && (to_target > RotCodeWidth'(RotHalfTurn));
    end else begin
      up   = step_i == RotStepUp;
      down = step_i == RotStepDown;
    end
  end

  assign code_d = up ? code_up : down ? code_down : code_now;

  // Selects for a next code c'. A side is idle only at s = 0, where c' + 1 has the p of c' and c' - 1 the p
  // before it (9 before 0), so the two values an idle side may keep are the selects of those two p.
  logic [RotSelects-1:0] sa_q, sb_q, sa_d, sb_d;

  function automatic logic [2*RotSelects-1:0] selects_for(logic [RotCodeWidth-1:0] c,
                                                          logic [RotSelects-1:0] sa, logic [RotSelects-1:0] sb);
    logic [3:0]            p, p_before;
    logic                  a_idle, b_idle;
    logic [RotSelects-1:0] sa_next, sb_next;
    p        = c[7:4];
    p_before = (p == 4'd0) ? LastPhase : p - 4'd1;
    a_idle   = (c[3:0] == 4'd0) && c[4];    // every leg on B
    b_idle   = (c[3:0] == 4'd0) && !c[4];   // every leg on A
    sa_next  = (a_idle && (sa == sa_of(p) || sa == sa_of(p_before))) ? sa : sa_of(p);
    sb_next  = (b_idle && (sb == sb_of(p) || sb == sb_of(p_before))) ? sb : sb_of(p);
    return {sa_next, sb_next};
  endfunction

  // The selects and the Gray code of each code the edge may take, worked out beside the step decision and then
  // chosen by it, so that the manual walk's distance to the target is not followed by the selects' logic (the
  // fdiv clock's setup path, which the flow bench times)
  logic [2*RotSelects-1:0] selects_up, selects_down, selects_now;
  logic [RotCodeWidth-1:0] gray_up, gray_down, gray_now, gray_d;

  assign selects_up   = selects_for(code_up, sa_q, sb_q);
  assign selects_down = selects_for(code_down, sa_q, sb_q);
  assign selects_now  = selects_for(code_now, sa_q, sb_q);
  assign {sa_d, sb_d} = up ? selects_up : down ? selects_down : selects_now;
  assign gray_up      = gray_of(code_up);
  assign gray_down    = gray_of(code_down);
  assign gray_now     = gray_of(code_now);
  assign gray_d       = up ? gray_up : down ? gray_down : gray_now;

  // Rising edge: the code, its Gray code and the selects
  logic [RotCodeWidth-1:0] gray_q;
  logic [RotLegs-1:0]      w_q;

  always_ff @(posedge fdiv_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q <= '0;
      gray_q <= '0;
      sa_q   <= RotSelects'(1);
      sb_q   <= RotSelects'(1);
    end else begin
      code_q <= code_d;
      gray_q <= gray_d;
      sa_q   <= sa_d;
      sb_q   <= sb_d;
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
