// Average supply power
#include "power.hpp"

#include <algorithm>

#include "waveform.hpp"

namespace meas {
namespace {

double value_at(const std::vector<double>& time_s, const std::vector<double>& value,
                double at_s) {
  const auto upper = std::lower_bound(time_s.begin(), time_s.end(), at_s);
  const std::size_t i = static_cast<std::size_t>(upper - time_s.begin());
  if (i == 0) return value.front();
  if (i == time_s.size()) return value.back();
  const double fraction = (at_s - time_s[i - 1]) / (time_s[i] - time_s[i - 1]);
  return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

}  // namespace

double average_power_w(const std::vector<double>& time_s,
                       const std::vector<double>& supply_current_a,
                       double vdd_v, double from_s, double to_s) {
  if (time_s.size() != supply_current_a.size() || time_s.size() < 2)
    throw Error("power needs matching time and current with at least 2 rows");
  if (!(from_s < to_s)) throw Error("power window must have from < to");
  if (from_s < time_s.front() || to_s > time_s.back())
    throw Error("power window lies outside the waveform");

  // Integrate the delivered power, clipped to the window
  double previous_time = from_s;
  double previous_current = value_at(time_s, supply_current_a, from_s);
  double charge = 0.0;
  auto sample = std::upper_bound(time_s.begin(), time_s.end(), from_s);
  for (; sample != time_s.end() && *sample < to_s; ++sample) {
    const std::size_t i = static_cast<std::size_t>(sample - time_s.begin());
    charge += 0.5 * (previous_current + supply_current_a[i]) * (time_s[i] - previous_time);
    previous_time = time_s[i];
    previous_current = supply_current_a[i];
  }
  const double last_current = value_at(time_s, supply_current_a, to_s);
  charge += 0.5 * (previous_current + last_current) * (to_s - previous_time);

  // A source delivering power carries negative current
  return -vdd_v * charge / (to_s - from_s);
}

}  // namespace meas
