// Divide-by-16: fdiv toggles on every eighth rising divclk edge
#pragma once

#include <cmath>

namespace nsk {

// divclk rises where the oscillator phase crosses a whole cycle. After div_rst falls at phase p, the
// eighth rising edge is at floor(p) + 8, and fdiv toggles div_delay after each such edge.
class Divider {
 public:
  void reset(bool asserted, double phase_cycles) {
    div_rst = asserted;
    if (!asserted) next_toggle_cycles = std::floor(phase_cycles) + 8.0;
  }
  void toggled() { next_toggle_cycles += 8.0; }

  bool div_rst = true;
  double next_toggle_cycles = 0;
};

}  // namespace nsk
