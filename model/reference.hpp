// Reference: ref_in edges at a set frequency, with steps, stops and jitter
#pragma once

#include <cmath>
#include <cstdint>
#include <random>

namespace nsk {

// Ideal edges every half period; each edge is moved by a fresh Gaussian offset when jitter is on
// (the offsets do not accumulate). A phase step moves every later edge.
class Reference {
 public:
  explicit Reference(double ref_mhz) { set_mhz(ref_mhz); }

  void set_mhz(double ref_mhz) { half_period_s = 0.5e-6 / ref_mhz; }
  double period_s() const { return 2 * half_period_s; }

  // Time of the edge after one at t_s (ideal time of the last edge kept in ideal_s)
  double next_edge_s() {
    ideal_s += half_period_s;
    return ideal_s + jitter();
  }
  void start(double now_s) {
    running = true;
    level = false;
    ideal_s = now_s;
  }
  void set_jitter(double rms_s, std::uint64_t seed) {
    jitter_rms_s = rms_s;
    random.seed(seed);
  }

  double half_period_s = 0;
  double ideal_s = 0;
  double jitter_rms_s = 0;
  bool running = true;
  bool stopping = false;
  bool level = false;

 private:
  double jitter() {
    if (jitter_rms_s <= 0) return 0.0;
    return jitter_rms_s * gauss(random);
  }
  std::mt19937_64 random{1};
  std::normal_distribution<double> gauss{0.0, 1.0};
};

}  // namespace nsk
