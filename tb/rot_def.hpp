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

// Rising fdiv edge: the next code, and the select of each side with no leg on in the present word
inline State rise(const State& s, Step step) {
  State n = s;
  n.code = next_code(s.code, step);
  if (s.w == all_on_b) n.sa = sa_of(n.code);
  if (s.w == 0) n.sb = sb_of(n.code);
  return n;
}

// Falling fdiv edge: the word for the code
inline State fall(const State& s) {
  State n = s;
  n.w = word_of(s.code);
  return n;
}

// The state settled at a code, as after a hold cycle there
inline State settled(int code) { return State{code, word_of(code), sa_of(code), sb_of(code)}; }

// The definition's rules for one edge, from state a to state b; returns an empty string or what broke
inline std::string check_edge(const State& a, const State& b, bool rising) {
  if (!one_hot(b.sa) || !one_hot(b.sb)) return "a select is not one-hot";
  if (b.code < 0 || b.code >= codes) return "code out of range";
  const int moved = ((b.code - a.code) % codes + codes) % codes;
  if (moved != 0 && moved != 1 && moved != codes - 1) return "code moved more than one step";
  if (b.sa != a.sa && a.w != all_on_b) return "side A's select changed with a leg on A";
  if (b.sb != a.sb && a.w != 0) return "side B's select changed with a leg on B";
  if (popcount(static_cast<unsigned>(a.w ^ b.w)) > 1) return "more than one leg changed";
  if (rising) {
    if (b.w != a.w) return "the word changed on a rising edge";
  } else {
    if (b.code != a.code || b.sa != a.sa || b.sb != a.sb) return "the code or a select changed on a falling edge";
    if (b.w != word_of(b.code)) return "the word differs from the definition's for the code";
    if (b.w != all_on_b && b.sa != sa_of(b.code)) return "side A has legs on and a select other than the code's";
    if (b.w != 0 && b.sb != sb_of(b.code)) return "side B has legs on and a select other than the code's";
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
