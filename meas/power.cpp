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

double integral(const std::vector<double>& time_s, const std::vector<double>& value, double from_s,
                double to_s) {
  if (time_s.size() != value.size() || time_s.size() < 2)
    throw Error("an integral needs matching time and values with at least 2 rows");
  if (!(from_s < to_s)) throw Error("an integral's window must have from < to");
  if (from_s < time_s.front() || to_s > time_s.back())
    throw Error("an integral's window lies outside the waveform");

  double previous_time = from_s;
  double previous_value = value_at(time_s, value, from_s);
  double sum = 0.0;
  auto sample = std::upper_bound(time_s.begin(), time_s.end(), from_s);
  for (; sample != time_s.end() && *sample < to_s; ++sample) {
    const std::size_t i = static_cast<std::size_t>(sample - time_s.begin());
    sum += 0.5 * (previous_value + value[i]) * (time_s[i] - previous_time);
    previous_time = time_s[i];
    previous_value = value[i];
  }
  return sum + 0.5 * (previous_value + value_at(time_s, value, to_s)) * (to_s - previous_time);
}

double average_power_w(const std::vector<double>& time_s,
                       const std::vector<double>& supply_current_a,
                       double vdd_v, double from_s, double to_s) {
  if (time_s.size() != supply_current_a.size() || time_s.size() < 2)
    throw Error("power needs matching time and current with at least 2 rows");
  if (!(from_s < to_s)) throw Error("power window must have from < to");
  if (from_s < time_s.front() || to_s > time_s.back())
    throw Error("power window lies outside the waveform");

  // A source delivering power carries negative current
  return -vdd_v * integral(time_s, supply_current_a, from_s, to_s) / (to_s - from_s);
}

}  // namespace meas
