// Ring oscillator: phase is the integral of f(band, vctrl)
#include "oscillator.hpp"

#include <cmath>

namespace nsk {

namespace {

// Five-point Gauss-Legendre nodes and weights on [-1, 1]
constexpr double node[5] = {0.0, -0.5384693101056831, 0.5384693101056831, -0.9061798459386640,
                            0.9061798459386640};
constexpr double weight[5] = {0.5688888888888889, 0.4786286704993665, 0.4786286704993665,
                              0.2369268850561891, 0.2369268850561891};

// Longest piece of one quadrature: vctrl moves by exponentials of 3 ns and more
constexpr double piece_s = 0.5e-9;

}  // namespace

double Oscillator::freq_hz(double vctrl_v) const {
  if (!running()) return 0.0;
  return factor * table_.freq_ghz_at(band, vctrl_v) * 1e9;
}

double Oscillator::advance_cycles(const Vctrl& vctrl, double dt_s) const {
  if (!running() || dt_s <= 0) return 0.0;
  const int pieces = static_cast<int>(std::ceil(dt_s / piece_s));
  const double h = dt_s / pieces;
  double cycles = 0.0;
  for (int p = 0; p < pieces; ++p) {
    const double centre = (p + 0.5) * h;
    for (int k = 0; k < 5; ++k) cycles += weight[k] * 0.5 * h * freq_hz(vctrl(centre + 0.5 * h * node[k]));
  }
  return cycles;
}

double Oscillator::time_to_cycles(const Vctrl& vctrl, double dt_s, double cycles) const {
  // Safeguarded Newton on advance(t) - cycles, bracketed in [0, dt]
  double low = 0.0;
  double high = dt_s;
  double t = dt_s * std::fmin(1.0, std::fmax(0.0, cycles / std::fmax(advance_cycles(vctrl, dt_s), 1e-300)));
  for (int iteration = 0; iteration < 60; ++iteration) {
    const double miss = advance_cycles(vctrl, t) - cycles;
    if (miss > 0) high = t; else low = t;
    const double f = freq_hz(vctrl(t));
    double next = (f > 0) ? t - miss / f : 0.5 * (low + high);
    if (!(next > low && next < high)) next = 0.5 * (low + high);
    if (std::fabs(next - t) < 1e-18 || high - low < 1e-18) return next;
    t = next;
  }
  return t;
}

}  // namespace nsk
