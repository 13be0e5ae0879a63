// The phase rotator's code, word and selects as the architecture defines them ("The phase rotator"), and the
// order of their updates, for the benches that check the RTL against it
#pragma once

#include <bitset>
#include <cstdint>
#include <string>

namespace rotdef {

constexpr int codes = 160;      // ten phases of 16 steps of 1.5625 ps
constexpr int legs = 16;        // legs a side
constexpr int selects = 5;      // phases a side
constexpr double step_ps = 1.5625;
constexpr std::uint16_t all_on_b = 0xFFFF;

enum class Step { hold, up, down };

// rot_step's encoding: 2'b01 up, 2'b10 down, 2'b00 and 2'b11 hold
inline unsigned step_bits(Step step) { return step == Step::up ? 1u : step == Step::down ? 2u : 0u; }

inline int p_of(int code) { return code / 16; }
inline int s_of(int code) { return code % 16; }

// Legs on side B: s at p even, 16 - s at p odd
inline int legs_on_b(int code) { return p_of(code) % 2 == 0 ? s_of(code) : 16 - s_of(code); }

// Thermometer word, bit k set for each of the legs_on_b lowest legs
inline std::uint16_t word_of(int code) {
  const int n = legs_on_b(code);
  return static_cast<std::uint16_t>(n >= 16 ? 0xFFFF : (1u << n) - 1u);
}

// Select indices and their one-hot words
inline int sa_index(int code) { return ((p_of(code) + 1) / 2) % selects; }
inline int sb_index(int code) { return (p_of(code) / 2) % selects; }
inline unsigned sa_of(int code) { return 1u << sa_index(code); }
inline unsigned sb_of(int code) { return 1u << sb_index(code); }

// The code's cyclic Gray code over 160: the reflected code of index c, or c + 96 from 80 on
inline unsigned gray_of(int code) {
  const unsigned index = static_cast<unsigned>(code < codes / 2 ? code : code + 256 - codes);
  return index ^ (index >> 1);
}

// Output position in phases: (j + p) + s/16 for cell j, so code / 16 phases after ph(j)
inline double position_phases(int code) { return code / 16.0; }

inline int next_code(int code, Step step) {
  if (step == Step::up) return (code + 1) % codes;
  if (step == Step::down) return (code + codes - 1) % codes;
  return code;
}

// The manual walk: the shorter way round, up at half a turn, hold at the target or a target above 159
inline Step manual_step(int code, int target) {
  if (target < 0 || target >= codes) return Step::hold;
  const int up = ((target - code) % codes + codes) % codes;
  if (up == 0) return Step::hold;
  return up <= codes / 2 ? Step::up : Step::down;
}

inline bool one_hot(unsigned v) { return v != 0 && (v & (v - 1)) == 0 && v < (1u << selects); }
inline int popcount(unsigned v) { return static_cast<int>(std::bitset<32>(v).count()); }

struct State {
  int code = 0;
  std::uint16_t w = 0;
  unsigned sa = 1;
  unsigned sb = 1;

  bool operator==(const State& o) const { return code == o.code && w == o.w && sa == o.sa && sb == o.sb; }
  bool operator!=(const State& o) const { return !(*this == o); }
};

// Reset: code 0, every leg on A, both selects on bit 0
inline State reset_state() { return State{}; }

// A side with no leg on in a code's word: side A at 16 p with p odd (every leg on B), side B at 16 p with p even
inline bool a_idle(int code) { return word_of(code) == all_on_b; }
inline bool b_idle(int code) { return word_of(code) == 0; }

// The two selects an idle side may hold at a code: those of its neighbours' codes, one of them its own
inline bool sa_allowed(int code, unsigned sa) {
  return sa == sa_of((code + codes - 1) % codes) || sa == sa_of((code + 1) % codes);
}
inline bool sb_allowed(int code, unsigned sb) {
  return sb == sb_of((code + codes - 1) % codes) || sb == sb_of((code + 1) % codes);
}

// Rising fdiv edge (design review R42): the next code c' (a code above 159, which only an upset leaves, steps as
// 0); a side with legs on in the word of c' takes its select for c'; an idle side keeps its select if it is one
// of the two allowed at c', and otherwise takes the select for c'
inline State rise(const State& s, Step step) {
  State n = s;
  n.code = next_code(s.code >= 0 && s.code < codes ? s.code : 0, step);
  n.sa = a_idle(n.code) && sa_allowed(n.code, s.sa) ? s.sa : sa_of(n.code);
  n.sb = b_idle(n.code) && sb_allowed(n.code, s.sb) ? s.sb : sb_of(n.code);
  return n;
}

// Falling fdiv edge: the word for the code
inline State fall(const State& s) {
  State n = s;
  n.w = word_of(s.code);
  return n;
}

// The state held at a code reached by one step from a neighbour that was itself held: an idle side keeps the
// select of the code it came from (c - 1 reached upward, c + 1 downward), a side with legs on has the code's own
inline State arrived(int code, Step from) {
  const int before = from == Step::up ? (code + codes - 1) % codes : from == Step::down ? (code + 1) % codes : code;
  State n{code, word_of(code), sa_of(code), sb_of(code)};
  if (a_idle(code)) n.sa = sa_of(before);
  if (b_idle(code)) n.sb = sb_of(before);
  return n;
}

// The state settled at a code after the manual walk from reset (the shorter way round, up at half a turn):
// reset's at 0, reached upward at 1 to 80 and downward at 81 to 159. Reset's state is also the state at 0
// reached downward from 1.
inline State settled(int code) {
  if (code == 0) return reset_state();
  return arrived(code, code <= codes / 2 ? Step::up : Step::down);
}

// The selects a state's code has for its own: one-hot, the code's select on a side with legs on, one of the two
// allowed on an idle side
inline bool selects_own(const State& s) {
  if (s.code < 0 || s.code >= codes || !one_hot(s.sa) || !one_hot(s.sb)) return false;
  const bool sa_ok = a_idle(s.code) ? sa_allowed(s.code, s.sa) : s.sa == sa_of(s.code);
  const bool sb_ok = b_idle(s.code) ? sb_allowed(s.code, s.sb) : s.sb == sb_of(s.code);
  return sa_ok && sb_ok;
}

// The definition's rules for one edge in normal operation, from state a to state b; returns an empty string or
// what broke
inline std::string check_edge(const State& a, const State& b, bool rising) {
  if (!one_hot(b.sa) || !one_hot(b.sb)) return "a select is not one-hot";
  if (b.code < 0 || b.code >= codes) return "code out of range";
  const int moved = ((b.code - a.code) % codes + codes) % codes;
  if (moved != 0 && moved != 1 && moved != codes - 1) return "code moved more than one step";
  if (b.sa != a.sa && a.w != all_on_b) return "side A's select changed with a leg on A";
  if (b.sb != a.sb && a.w != 0) return "side B's select changed with a leg on B";
  if (moved == 0 && (b.sa != a.sa || b.sb != a.sb)) return "a select changed with the code held";
  if (popcount(static_cast<unsigned>(a.w ^ b.w)) > 1) return "more than one leg changed";
  if (!selects_own(b)) return "a select is not one its code allows";
  if (rising) {
    if (b.w != a.w) return "the word changed on a rising edge";
  } else {
    if (b.code != a.code || b.sa != a.sa || b.sb != a.sb) return "the code or a select changed on a falling edge";
    if (b.w != word_of(b.code)) return "the word differs from the definition's for the code";
  }
  return "";
}

inline std::string word_string(std::uint16_t w) {
  std::string out;
  for (int k = legs - 1; k >= 0; --k) out += ((w >> k) & 1u) ? '1' : '0';
  return out;
}

inline std::string select_string(unsigned v) {
  std::string out;
  for (int k = selects - 1; k >= 0; --k) out += ((v >> k) & 1u) ? '1' : '0';
  return out;
}

}  // namespace rotdef
