// Ripple's fundamental at a known frequency, and the FM sideband it makes
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace meas {

enum class RippleWindow { hann, rectangular };

RippleWindow parse_ripple_window(const std::string& name);

struct Ripple {
  double amplitude_v = 0.0;    // peak amplitude of the fundamental
  double phase_rad = 0.0;      // of A cos(w (t - from) - phase)
  double mean_v = 0.0;         // plain mean over the whole cycles
  double peak_to_peak_v = 0.0;
  std::size_t samples = 0;     // samples inside the cycles
};

// Fourier coefficient at freq_hz over `cycles` whole cycles from from_s, integrated over the
// simulator's uneven steps (trapezoidal on the product, the ends interpolated). The Hann window
// keeps a slow drift of the loop out of the fundamental; over whole cycles it passes the
// fundamental exactly and none of the offset or harmonics.
Ripple ripple_fundamental(const std::vector<double>& time_s, const std::vector<double>& value_v,
                          double freq_hz, double from_s, std::size_t cycles, RippleWindow window);

// Narrowband FM: each sideband over the carrier is Kvco A / (2 f_ref)
double sideband_dbc(double kvco_hz_per_v, double amplitude_v, double freq_hz);

}  // namespace meas
