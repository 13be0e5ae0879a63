// Ripple's fundamental at a known frequency, and the FM sideband it makes
#include "ripple.hpp"

#include <algorithm>
#include <cmath>

#include "waveform.hpp"

namespace meas {
namespace {

constexpr double two_pi = 6.283185307179586;
// fewer samples a cycle than this cannot hold the ripple's shape
constexpr double least_samples_per_cycle = 8.0;

double value_at(const std::vector<double>& time_s, const std::vector<double>& value, double at_s) {
  const auto upper = std::upper_bound(time_s.begin(), time_s.end(), at_s);
  const std::size_t i = static_cast<std::size_t>(upper - time_s.begin());
  if (i == 0) return value.front();
  if (i == time_s.size()) return value.back();
  const double fraction = (at_s - time_s[i - 1]) / (time_s[i] - time_s[i - 1]);
  return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

}  // namespace

RippleWindow parse_ripple_window(const std::string& name) {
  if (name == "hann") return RippleWindow::hann;
  if (name == "rect") return RippleWindow::rectangular;
  throw Error("window must be hann or rect, not '" + name + "'");
}

Ripple ripple_fundamental(const std::vector<double>& time_s, const std::vector<double>& value_v,
                          double freq_hz, double from_s, std::size_t cycles, RippleWindow window) {
  if (time_s.size() != value_v.size() || time_s.size() < 2)
    throw Error("ripple needs matching time and value with at least 2 rows");
  if (!(freq_hz > 0.0) || !std::isfinite(freq_hz)) throw Error("ripple frequency must be positive");
  if (cycles == 0) throw Error("ripple needs at least one whole cycle");
  const double length_s = static_cast<double>(cycles) / freq_hz;
  const double to_s = from_s + length_s;
  if (from_s < time_s.front() || to_s > time_s.back())
    throw Error("the ripple's cycles lie outside the waveform");

  // Gather the samples of the cycles, the ends interpolated
  std::vector<double> t{from_s};
  std::vector<double> v{value_at(time_s, value_v, from_s)};
  for (auto it = std::upper_bound(time_s.begin(), time_s.end(), from_s);
       it != time_s.end() && *it < to_s; ++it) {
    t.push_back(*it);
    v.push_back(value_v[static_cast<std::size_t>(it - time_s.begin())]);
  }
  t.push_back(to_s);
  v.push_back(value_at(time_s, value_v, to_s));
  if (static_cast<double>(t.size() - 1) < least_samples_per_cycle * static_cast<double>(cycles))
    throw Error("fewer than 8 samples a cycle in the ripple's cycles");

  // Integrate weight, weighted value and its quadratures
  const double omega = two_pi * freq_hz;
  const auto weight = [&](double at) {
    return window == RippleWindow::hann ? 0.5 * (1.0 - std::cos(two_pi * (at - from_s) / length_s)) : 1.0;
  };
  double sum_weight = 0.0, sum_value = 0.0, sum_cos = 0.0, sum_sin = 0.0;
  double low = v.front(), high = v.front();
  for (std::size_t k = 0; k < t.size(); ++k) {
    low = std::min(low, v[k]);
    high = std::max(high, v[k]);
    if (k == 0) continue;
    const double dt = t[k] - t[k - 1];
    const double w0 = weight(t[k - 1]), w1 = weight(t[k]);
    const double p0 = omega * (t[k - 1] - from_s), p1 = omega * (t[k] - from_s);
    sum_weight += 0.5 * dt * (w0 + w1);
    sum_value += 0.5 * dt * (v[k - 1] + v[k]);
    sum_cos += 0.5 * dt * (w0 * v[k - 1] * std::cos(p0) + w1 * v[k] * std::cos(p1));
    sum_sin += 0.5 * dt * (w0 * v[k - 1] * std::sin(p0) + w1 * v[k] * std::sin(p1));
  }

  Ripple ripple;
  const double in_phase = 2.0 * sum_cos / sum_weight;
  const double quadrature = 2.0 * sum_sin / sum_weight;
  ripple.amplitude_v = std::hypot(in_phase, quadrature);
  ripple.phase_rad = std::atan2(quadrature, in_phase);
  ripple.mean_v = sum_value / length_s;
  ripple.peak_to_peak_v = high - low;
  ripple.samples = t.size();
  return ripple;
}

double sideband_dbc(double kvco_hz_per_v, double amplitude_v, double freq_hz) {
  if (!(kvco_hz_per_v > 0.0) || !(freq_hz > 0.0)) throw Error("spur needs a positive gain and frequency");
  if (!(amplitude_v > 0.0)) throw Error("spur needs a ripple above zero");
  return 20.0 * std::log10(kvco_hz_per_v * amplitude_v / (2.0 * freq_hz));
}

}  // namespace meas
