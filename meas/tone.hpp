// Phase modulation of a clock by a tone: the edges' peak time deviation at the tone's frequency
#pragma once

#include <cstddef>
#include <vector>

namespace meas {

struct ToneFit {
  double peak_s = 0.0;        // peak time deviation of the edges at the tone
  double phase_rad = 0.0;     // of peak cos(w (t - from) - phase)
  double period_s = 0.0;      // the line's slope: the clock's mean period
  double rms_s = 0.0;         // what the fit leaves, rms
  std::size_t edges = 0;      // edges inside the tone's periods
};

// Fit edge k of the rising edges inside `periods` whole tone periods from from_s as
//   t_k = a + k T + c cos(w (t_k - from)) + d sin(w (t_k - from)),  w = 2 pi freq_hz,
// a line (offset and mean period) and a sinusoid at the tone, by least squares. The edges must cover
// the periods (first and last within a clock period of their ends), at least four a tone period, and
// none may lie more than a tenth of a clock period off the fit (a lost edge, or a clock still settling).
ToneFit fit_tone(const std::vector<double>& rises_s, double freq_hz, double from_s, std::size_t periods);

}  // namespace meas
