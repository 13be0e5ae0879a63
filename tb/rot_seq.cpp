// rot_seq: the phase rotator's update sequence from the RTL itself (rtl/nsk_rot.sv, verilated)
//
//   rot_seq --code C0 --steps STRING
//
// Walks from reset to code C0 by the RTL's own manual walk, holds there until the code, word and selects all
// equal the settled state at C0, then applies STRING, one character a fdiv cycle (u up, d down, h hold), and
// prints one CSV row an fdiv edge: update,edge,code,w,sa,sb (w from w15 to w0, sa and sb from bit 4 to bit 0,
// code the logic's after that edge). Every edge is checked against the definition (tb/rot_def.hpp) and the
// reference model of its update order; a bad argument or a broken rule exits non-zero.
//
// The settled state at C0 is the walk's (rotdef::settled): an idle side keeps the select of the code it was
// reached from (design review R42), and the walk goes the shorter way round, up at half a turn, so C0 from 1 to
// 80 is reached upward, from 81 to 159 downward, and 0 is reset's state, the same as 0 reached downward. At a
// code where neither side is idle the settled state is the definition's for the code alone.
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <memory>
#include <string>

#include "Vnsk_rot.h"
#include "rot_def.hpp"
#include "verilated.h"

namespace {

constexpr int reset_cycles = 4;
constexpr int walk_cycles_max = 2 * rotdef::codes;  // a walk is at most 80 steps, then a hold cycle

int usage(const std::string& why) {
  std::cerr << "rot_seq: " << why << "\n"
            << "usage: rot_seq --code C0 --steps STRING   (C0 in 0..159; STRING of u, d, h)\n";
  return 2;
}

bool parse_code(const std::string& text, int& code) {
  if (text.empty() || text.size() > 3) return false;
  for (char ch : text) {
    if (ch < '0' || ch > '9') return false;
  }
  code = std::stoi(text);
  return code >= 0 && code < rotdef::codes;
}

struct Rtl {
  std::unique_ptr<VerilatedContext> context = std::make_unique<VerilatedContext>();
  std::unique_ptr<Vnsk_rot> top = std::make_unique<Vnsk_rot>(context.get());

  rotdef::State state() const {
    return rotdef::State{static_cast<int>(top->code_o), static_cast<std::uint16_t>(top->w_o),
                         static_cast<unsigned>(top->sa_o), static_cast<unsigned>(top->sb_o)};
  }
  void edge(bool level) {
    top->fdiv_i = level;
    top->eval();
    context->timeInc(1);
  }
};

}  // namespace

int main(int argc, char** argv) {
  int start = -1;
  std::string steps;
  bool have_steps = false;
  for (int i = 1; i < argc; ++i) {
    const std::string arg = argv[i];
    if (arg == "--code" && i + 1 < argc) {
      if (!parse_code(argv[++i], start)) return usage("bad code '" + std::string(argv[i]) + "'");
    } else if (arg == "--steps" && i + 1 < argc) {
      steps = argv[++i];
      have_steps = true;
    } else {
      return usage("bad argument '" + arg + "'");
    }
  }
  if (start < 0) return usage("no --code");
  if (!have_steps) return usage("no --steps");
  for (char ch : steps) {
    if (ch != 'u' && ch != 'd' && ch != 'h') return usage(std::string("bad step '") + ch + "'");
  }

  Rtl rtl;
  auto& top = *rtl.top;

  // Reset, with fdiv running
  top.rst_ni = 0;
  top.step_i = 0;
  top.manual_i = 0;
  top.target_i = 0;
  top.fdiv_i = 0;
  top.eval();
  for (int i = 0; i < reset_cycles; ++i) {
    rtl.edge(true);
    rtl.edge(false);
  }
  if (rtl.state() != rotdef::reset_state()) {
    std::cerr << "rot_seq: the RTL's reset state is not the definition's\n";
    return 1;
  }
  // Release reset, which the RTL takes on its second rising edge, and hold
  top.rst_ni = 1;
  top.eval();
  for (int i = 0; i < reset_cycles; ++i) {
    rtl.edge(true);
    rtl.edge(false);
  }
  if (rtl.state() != rotdef::reset_state()) {
    std::cerr << "rot_seq: the RTL left its reset state while held\n";
    return 1;
  }

  // The manual walk to the start code, each edge checked, until the state is the settled one at C0
  top.manual_i = 1;
  top.target_i = static_cast<unsigned>(start);
  rotdef::State ref = rtl.state();
  bool reached = false;
  for (int cycle = 0; cycle < walk_cycles_max && !reached; ++cycle) {
    for (bool level : {true, false}) {
      const rotdef::State before = rtl.state();
      const rotdef::State expect =
          level ? rotdef::rise(ref, rotdef::manual_step(ref.code, start)) : rotdef::fall(ref);
      rtl.edge(level);
      const rotdef::State after = rtl.state();
      std::string broken = rotdef::check_edge(before, after, level);
      if (broken.empty() && top.code_gray_o != rotdef::gray_of(after.code)) broken = "the Gray code is not the code's";
      if (!broken.empty() || after != expect) {
        std::cerr << "rot_seq: on the walk to " << start << ": "
                  << (broken.empty() ? "the RTL differs from the reference model" : broken) << "\n";
        return 1;
      }
      ref = after;
    }
    reached = ref == rotdef::settled(start);
  }
  if (!reached) {
    std::cerr << "rot_seq: the manual walk did not reach code " << start << " in " << walk_cycles_max
              << " cycles\n";
    return 1;
  }

  // The steps, one row an edge
  top.manual_i = 0;
  std::printf("update,edge,code,w,sa,sb\n");
  int update = 0;
  for (char ch : steps) {
    const rotdef::Step step = ch == 'u' ? rotdef::Step::up : ch == 'd' ? rotdef::Step::down : rotdef::Step::hold;
    top.step_i = rotdef::step_bits(step);
    for (bool level : {true, false}) {
      const rotdef::State before = rtl.state();
      const rotdef::State expect = level ? rotdef::rise(ref, step) : rotdef::fall(ref);
      rtl.edge(level);
      const rotdef::State after = rtl.state();
      std::string broken = rotdef::check_edge(before, after, level);
      if (broken.empty() && top.code_gray_o != rotdef::gray_of(after.code)) broken = "the Gray code is not the code's";
      if (!broken.empty() || after != expect) {
        std::fflush(stdout);
        std::cerr << "rot_seq: update " << update << " (" << (level ? "rise" : "fall") << "): "
                  << (broken.empty() ? "the RTL differs from the reference model" : broken) << "\n";
        return 1;
      }
      ref = after;
      std::printf("%d,%s,%d,%s,%s,%s\n", update, level ? "rise" : "fall", after.code,
                  rotdef::word_string(after.w).c_str(), rotdef::select_string(after.sa).c_str(),
                  rotdef::select_string(after.sb).c_str());
    }
    ++update;
  }
  if (std::fflush(stdout) != 0) {
    std::cerr << "rot_seq: writing the sequence failed\n";
    return 1;
  }
  rtl.top->final();
  return 0;
}
