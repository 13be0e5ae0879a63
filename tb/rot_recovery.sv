// Formal harness: the phase rotator's recovery from any state (design review R44), proved by tb/rot_recovery.sby
//
// nsk_rot starts from any value of its registers (every code of 8 bits, every 16-bit word, every 5-bit value of
// both selects, any Gray code), rst_ni held high, and fdiv, rot_step, manual and target free from the first step
// on. After its first rising fdiv edge the code is in range, the Gray code is the code's, and the selects are the
// code's own: one-hot, the code's select on a side with legs on in the code's word, and on an idle side one of
// the two its neighbours' codes give it (c - 1 and c + 1, modulo 160). After a falling edge that follows a rising
// edge, and while fdiv stays low, the word is the code's. From then on, in normal operation (design review R42),
// a rising edge changes a select only on a side with no leg on in the present word, and a hold on rot_step moves
// neither the code nor a select. The definition here is written from the architecture's arithmetic ("The phase
// rotator"), apart from the RTL's.
//
// Broken = 1 asks for the word right after a rising edge as well, which no design can give from any state
// (the word moves on the falling edge); its proof must fail, so that a harness whose checks were lost can't pass.

module rot_recovery
  import nsk_pkg::*;
#(
  parameter bit Broken = 1'b0
) (
  input logic                    fdiv_i,
  input logic [1:0]              step_i,
  input logic                    manual_i,
  input logic [RotCodeWidth-1:0] target_i
);

  logic [RotCodeWidth-1:0] code, gray;
  logic [RotLegs-1:0]      w;
  logic [RotSelects-1:0]   sa, sb;

  nsk_rot u_rot (
    .fdiv_i      (fdiv_i),
    .rst_ni      (1'b1),
    .step_i      (step_i),
    .manual_i    (manual_i),
    .target_i    (target_i),
    .code_o      (code),
    .code_gray_o (gray),
    .w_o         (w),
    .sa_o        (sa),
    .sb_o        (sb)
  );

  // The definition: p = c div 16, s = c mod 16; legs on B s at p even, 16 - s at p odd; side A on phase
  // 2 ((p + 1) div 2 mod 5), side B on 2 (p div 2 mod 5) + 1
  function automatic int unsigned legs_on_b(int unsigned c);
    return ((c / 16) % 2 == 0) ? c % 16 : 16 - c % 16;
  endfunction

  function automatic logic [RotLegs-1:0] word_for(int unsigned c);
    logic [RotLegs-1:0] word;
    for (int unsigned k = 0; k < RotLegs; k++) begin
      word[k] = k < legs_on_b(c);
    end
    return word;
  endfunction

  // The cyclic Gray code: the reflected code of c below 80, of c + 96 from 80 on
  function automatic logic [RotCodeWidth-1:0] gray_for(int unsigned c);
    int unsigned index;
    index = c < RotCodes / 2 ? c : c + 256 - RotCodes;
    return RotCodeWidth'(index ^ (index >> 1));
  endfunction

  function automatic logic [RotSelects-1:0] sa_for(int unsigned c);
    return RotSelects'(1) << (((c / 16 + 1) / 2) % RotSelects);
  endfunction

  function automatic logic [RotSelects-1:0] sb_for(int unsigned c);
    return RotSelects'(1) << ((c / 16 / 2) % RotSelects);
  endfunction

  // The selects a code allows: its own where that side has legs on, its neighbours' where it is idle
  logic                    in_range, a_idle, b_idle, sa_ok, sb_ok, selects_own, word_own, gray_own;
  int unsigned             c, c_before, c_after;

  always_comb begin
    c           = int'(code);
    c_before    = (c + RotCodes - 1) % RotCodes;
    c_after     = (c + 1) % RotCodes;
    in_range    = c < RotCodes;
    a_idle      = legs_on_b(c) == RotLegs;
    b_idle      = legs_on_b(c) == 0;
    sa_ok       = a_idle ? (sa == sa_for(c_before) || sa == sa_for(c_after)) : sa == sa_for(c);
    sb_ok       = b_idle ? (sb == sb_for(c_before) || sb == sb_for(c_after)) : sb == sb_for(c);
    selects_own = in_range && sa_ok && sb_ok;
    word_own    = in_range && w == word_for(c);
    gray_own    = in_range && gray == gray_for(c);
  end

  // The edges seen since the start: a rising one, and a falling one after it. The harness's own registers start
  // at zero; the rotator's start anywhere.
  logic rose_q = 1'b0;
  logic fell_q = 1'b0;

  always_ff @(posedge fdiv_i) begin
    rose_q <= 1'b1;
  end

  always_ff @(negedge fdiv_i) begin
    if (rose_q) begin
      fell_q <= 1'b1;
    end
  end

  // At each rising edge, the state before it and whether it was the code's own in full, and whether rot_step held
  logic                    own_q = 1'b0;
  logic                    hold_q;
  logic [RotCodeWidth-1:0] code_before_q;
  logic [RotSelects-1:0]   sa_before_q, sb_before_q;

  always_ff @(posedge fdiv_i) begin
    own_q         <= fell_q && selects_own && word_own;
    hold_q        <= !manual_i && (step_i == 2'b00 || step_i == 2'b11);
    code_before_q <= code;
    sa_before_q   <= sa;
    sb_before_q   <= sb;
  end

  always_comb begin
    if (own_q && fdiv_i) begin
      assert (sa == sa_before_q || &w);
      assert (sb == sb_before_q || ~|w);
      if (hold_q) begin
        assert (code == code_before_q && sa == sa_before_q && sb == sb_before_q);
      end
    end
    if (rose_q) begin
      assert (selects_own);
      assert (gray_own);
    end
    if (fell_q && !fdiv_i) begin
      assert (word_own);
    end
    if (Broken && rose_q) begin
      assert (word_own);
    end
  end

endmodule
