// Ring oscillator: phase is the integral of f(band, vctrl)
#pragma once

#include <functional>

#include "tables.hpp"

namespace nsk {

// phase_cycles(t) = phase_cycles(t0) + integral from t0 to t of factor * f(band, vctrl(s)) ds,
// frozen while ring_start is high or the ring is dead
class Oscillator {
 public:
  using Vctrl = std::function<double(double)>;  // vctrl at a time into the step

  explicit Oscillator(const OscTable& table) : table_(table) {}

  double freq_hz(double vctrl_v) const;
  bool running() const { return !held && !dead; }

  // Phase advance over [0, dt] for a vctrl path, and the time into the step at which it reaches a target
  double advance_cycles(const Vctrl& vctrl, double dt_s) const;
  double time_to_cycles(const Vctrl& vctrl, double dt_s, double cycles) const;

  double phase_cycles = 0;
  unsigned band = 0;
  double factor = 1.0;
  bool held = false;  // ring_start high
  bool dead = false;  // a ring that failed to start

 private:
  const OscTable& table_;
};

}  // namespace nsk
