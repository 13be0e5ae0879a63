// Synthetic waveforms with known answers
#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

namespace test {

// Piecewise-linear signal, held flat beyond its ends
struct Pwl {
  std::vector<double> time_s;
  std::vector<double> value;

  double at(double t) const {
    const auto upper = std::upper_bound(time_s.begin(), time_s.end(), t);
    if (upper == time_s.begin()) return value.front();
    if (upper == time_s.end()) return value.back();
    const std::size_t i = static_cast<std::size_t>(upper - time_s.begin());
    const double fraction = (t - time_s[i - 1]) / (time_s[i] - time_s[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
  }
};

// Clock whose edges cross mid-swing at the given times
inline Pwl clock_wave(const std::vector<double>& rise_mid_s, double high_s, double transition_s,
                      double high_v) {
  Pwl wave;
  wave.time_s.push_back(0.0);
  wave.value.push_back(0.0);
  for (double rise : rise_mid_s) {
    const double fall = rise + high_s;
    for (double corner : {rise - 0.5 * transition_s, rise + 0.5 * transition_s,
                          fall - 0.5 * transition_s, fall + 0.5 * transition_s}) {
      wave.time_s.push_back(corner);
    }
    wave.value.insert(wave.value.end(), {0.0, high_v, high_v, 0.0});
  }
  return wave;
}

inline std::vector<double> regular_edges(double first_s, double period_s, std::size_t count) {
  std::vector<double> edges;
  for (std::size_t n = 0; n < count; ++n) edges.push_back(first_s + period_s * n);
  return edges;
}

inline std::vector<double> uniform_time(double end_s, double step_s) {
  std::vector<double> time;
  const auto count = static_cast<std::size_t>(std::llround(end_s / step_s));
  for (std::size_t k = 0; k <= count; ++k) time.push_back(step_s * k);
  return time;
}

// Shared time axis from every breakpoint
inline std::vector<double> merged_time(const std::vector<const Pwl*>& signals, double end_s) {
  std::vector<double> time{0.0, end_s};
  for (const Pwl* signal : signals)
    for (double t : signal->time_s)
      if (t > 0.0 && t < end_s) time.push_back(t);
  std::sort(time.begin(), time.end());
  time.erase(std::unique(time.begin(), time.end(),
                         [](double a, double b) { return std::fabs(a - b) < 1e-18; }),
             time.end());
  return time;
}

inline std::vector<double> sample(const Pwl& signal, const std::vector<double>& time_s) {
  std::vector<double> values;
  for (double t : time_s) values.push_back(signal.at(t));
  return values;
}

// Write in ngspice wrdata form with wr_singlescale and wr_vecnames
inline void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                         const std::vector<double>& time_s,
                         const std::vector<std::vector<double>>& columns) {
  std::ofstream file(path);
  file << " time";
  for (const auto& name : names) file << "                 " << name;
  file << "\n";
  file.precision(15);
  file << std::scientific;
  for (std::size_t k = 0; k < time_s.size(); ++k) {
    file << " " << time_s[k];
    for (const auto& column : columns) file << "  " << column[k];
    file << " \n";
  }
}

}  // namespace test
