// Block characterisation measurements
#include "characterise.hpp"

#include <algorithm>
#include <cmath>

#include "records.hpp"
#include "waveform.hpp"

namespace meas {

std::vector<Span> parse_spans(std::istream& input, const std::string& source) {
  std::vector<Span> windows;
  for (const Record& record : parse_records(input, source)) {
    record.expect({2}, "start_s end_s");
    const Span window{record.number(0), record.number(1)};
    if (!(window.end_s > window.start_s)) throw Error(record.where + ": window ends before it starts");
    if (!windows.empty() && window.start_s < windows.back().end_s)
      throw Error(record.where + ": window overlaps the one before");
    windows.push_back(window);
  }
  if (windows.empty()) throw Error(source + ": no windows");
  return windows;
}

std::vector<Span> read_spans(const std::string& path) { return read_with(path, parse_spans); }

std::vector<double> span_frequencies_hz(const std::vector<double>& rises_s,
                                          const std::vector<Span>& windows, double settle_s) {
  if (!(settle_s >= 0.0)) throw Error("settle time must not be negative");
  std::vector<double> frequencies;
  for (std::size_t k = 0; k < windows.size(); ++k) {
    const Span& window = windows[k];
    const double from_s = window.start_s + settle_s;

    // Take the first whole period after the settling time
    const auto first = std::lower_bound(rises_s.begin(), rises_s.end(), from_s);
    if (first == rises_s.end() || first + 1 == rises_s.end() || *(first + 1) > window.end_s)
      throw Error("window " + std::to_string(k) + " (" + std::to_string(window.start_s) + " to " +
                  std::to_string(window.end_s) + " s) holds no whole period after settling");
    frequencies.push_back(1.0 / (*(first + 1) - *first));
  }
  return frequencies;
}

std::vector<double> span_mean_frequencies_hz(const std::vector<double>& rises_s,
                                               const std::vector<Span>& windows, double settle_s) {
  if (!(settle_s >= 0.0)) throw Error("settle time must not be negative");
  std::vector<double> frequencies;
  for (std::size_t k = 0; k < windows.size(); ++k) {
    const Span& window = windows[k];

    // Take every whole period from the first edge after the settling time to the window's end
    const auto first = std::lower_bound(rises_s.begin(), rises_s.end(), window.start_s + settle_s);
    const auto end = std::upper_bound(rises_s.begin(), rises_s.end(), window.end_s);
    if (first == rises_s.end() || end - first < 2)
      throw Error("window " + std::to_string(k) + " (" + std::to_string(window.start_s) + " to " +
                  std::to_string(window.end_s) + " s) holds no whole period after settling");
    const auto periods = static_cast<double>(end - first - 1);
    frequencies.push_back(periods / (*(end - 1) - *first));
  }
  return frequencies;
}

double settle_time_s(const std::vector<double>& time_s, const std::vector<double>& value,
                     double from_s, double tolerance) {
  if (time_s.size() != value.size()) throw Error("time and value differ in length");
  if (time_s.size() < 2) throw Error("settling needs at least 2 samples");
  if (!(tolerance > 0.0)) throw Error("tolerance must be positive");
  if (!(from_s >= time_s.front() && from_s < time_s.back()))
    throw Error("start of settling lies outside the waveform");
  const double final_value = value.back();
  const double limit = tolerance * std::fabs(final_value);
  if (!(limit > 0.0)) throw Error("final value is zero, so no relative tolerance exists");

  // Find the last sample outside the band
  std::size_t last_out = time_s.size();
  for (std::size_t i = time_s.size(); i-- > 0 && time_s[i] >= from_s;) {
    if (std::fabs(value[i] - final_value) > limit) {
      last_out = i;
      break;
    }
  }
  if (last_out == time_s.size()) return 0.0;

  // Interpolate the entry into the band
  const double outside = value[last_out] - final_value;
  const double inside = value[last_out + 1] - final_value;
  const double edge = outside > 0 ? limit : -limit;
  const double fraction = (outside - edge) / (outside - inside);
  const double settled_s = time_s[last_out] + fraction * (time_s[last_out + 1] - time_s[last_out]);

  // Demand a settled tail of at least a fifth of the run
  if (settled_s - from_s > 0.8 * (time_s.back() - from_s))
    throw Error("signal has not settled within the run");
  return settled_s - from_s;
}

}  // namespace meas
