// Level crossings and period
#include "edges.hpp"

#include "waveform.hpp"

namespace meas {

Edge parse_edge(const std::string& text) {
  if (text == "rise") return Edge::rise;
  if (text == "fall") return Edge::fall;
  throw Error("edge must be rise or fall, not '" + text + "'");
}

std::vector<double> crossing_times_s(const std::vector<double>& time_s,
                                     const std::vector<double>& value,
                                     double level, Edge edge, double band) {
  if (time_s.size() != value.size()) throw Error("time and value differ in length");
  if (!(band >= 0.0)) throw Error("hysteresis band must not be negative");

  // Turn a falling edge into a rising one
  const double sign = edge == Edge::rise ? 1.0 : -1.0;
  const double threshold = sign * level;

  // A crossing counts only once the signal has been beyond the band
  std::vector<double> crossings;
  bool armed = false;
  for (std::size_t i = 1; i < value.size(); ++i) {
    const double before = sign * value[i - 1];
    const double after = sign * value[i];
    if (before < threshold - band) armed = true;
    if (armed && before < threshold && after >= threshold) {
      const double fraction = (threshold - before) / (after - before);
      crossings.push_back(time_s[i - 1] + fraction * (time_s[i] - time_s[i - 1]));
      armed = false;
    }
  }
  return crossings;
}

double mean_period_s(const std::vector<double>& edges_s, std::size_t last_count) {
  const std::size_t count = last_count == 0 ? edges_s.size() : last_count;
  if (count < 2) throw Error("a period needs at least 2 edges");
  if (count > edges_s.size())
    throw Error("asked for the last " + std::to_string(count) + " edges, found " +
                std::to_string(edges_s.size()));
  const double last = edges_s.back();
  const double first = edges_s[edges_s.size() - count];
  return (last - first) / static_cast<double>(count - 1);
}

}  // namespace meas
