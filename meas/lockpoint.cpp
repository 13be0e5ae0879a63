// Lock point of the ring from measured (band, vctrl, frequency) points
#include "lockpoint.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "waveform.hpp"

namespace meas {

std::vector<RingPoint> parse_ring_points(std::istream& input, const std::string& source) {
  std::vector<RingPoint> points;
  std::string line;
  for (int number = 1; std::getline(input, line); ++number) {
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream fields(line);
    RingPoint point{};
    double length_ns = 0.0;
    std::string rest;
    if (!(fields >> point.band >> point.vctrl_v >> length_ns >> point.freq_ghz) || (fields >> rest) ||
        point.band < 0 || !std::isfinite(point.vctrl_v) || !(point.freq_ghz > 0.0) ||
        !std::isfinite(point.freq_ghz))
      throw Error(source + ":" + std::to_string(number) + ": expected 'band vctrl_v length_ns freq_ghz'");
    points.push_back(point);
  }
  if (points.empty()) throw Error(source + ": no points");
  return points;
}

std::vector<LockPoint> chord_lock_points(const std::vector<RingPoint>& points, double target_ghz) {
  if (!(target_ghz > 0.0)) throw Error("the target frequency must be positive");

  // Pair the points of each band in vctrl order
  std::map<int, std::vector<RingPoint>> bands;
  for (const auto& point : points) bands[point.band].push_back(point);
  std::vector<LockPoint> locks;
  for (auto& [band, pair] : bands) {
    if (pair.size() != 2)
      throw Error("band " + std::to_string(band) + " has " + std::to_string(pair.size()) +
                  " points, not 2");
    std::sort(pair.begin(), pair.end(),
              [](const RingPoint& a, const RingPoint& b) { return a.vctrl_v < b.vctrl_v; });
    const RingPoint& low = pair[0];
    const RingPoint& high = pair[1];
    if (!(high.vctrl_v > low.vctrl_v))
      throw Error("band " + std::to_string(band) + " has both points at one vctrl");
    if (!(high.freq_ghz > low.freq_ghz))
      throw Error("band " + std::to_string(band) + ": frequency does not rise with vctrl");

    // Meet the target on the chord
    LockPoint lock;
    lock.band = band;
    lock.kvco_ghz_per_v = (high.freq_ghz - low.freq_ghz) / (high.vctrl_v - low.vctrl_v);
    lock.lock_vctrl_v = low.vctrl_v + (target_ghz - low.freq_ghz) / lock.kvco_ghz_per_v;
    lock.inside = lock.lock_vctrl_v >= low.vctrl_v && lock.lock_vctrl_v <= high.vctrl_v;
    locks.push_back(lock);
  }
  return locks;
}

LockPoint nearest_lock_point(const std::vector<LockPoint>& candidates, double middle_v) {
  if (candidates.empty()) throw Error("no band to choose from");
  const auto by_voltage = [](const LockPoint& a, const LockPoint& b) {
    return a.lock_vctrl_v < b.lock_vctrl_v;
  };
  const auto lowest = std::min_element(candidates.begin(), candidates.end(), by_voltage);
  const auto highest = std::max_element(candidates.begin(), candidates.end(), by_voltage);
  if (lowest->lock_vctrl_v > middle_v || highest->lock_vctrl_v < middle_v)
    throw Error("the bands' lock voltages do not bracket the middle; measure the bands beyond");
  return *std::min_element(candidates.begin(), candidates.end(),
                           [middle_v](const LockPoint& a, const LockPoint& b) {
                             return std::fabs(a.lock_vctrl_v - middle_v) <
                                    std::fabs(b.lock_vctrl_v - middle_v);
                           });
}

std::optional<int> next_band(const std::vector<LockPoint>& candidates, double middle_v) {
  if (candidates.empty()) throw Error("no band to choose from");
  const auto by_band = [](const LockPoint& a, const LockPoint& b) { return a.band < b.band; };
  const auto under = [middle_v](const LockPoint& lock) { return lock.lock_vctrl_v < middle_v; };
  if (std::all_of(candidates.begin(), candidates.end(), under))
    return std::max_element(candidates.begin(), candidates.end(), by_band)->band + 1;
  if (std::none_of(candidates.begin(), candidates.end(), under) &&
      std::all_of(candidates.begin(), candidates.end(),
                  [middle_v](const LockPoint& lock) { return lock.lock_vctrl_v > middle_v; }))
    return std::min_element(candidates.begin(), candidates.end(), by_band)->band - 1;
  return std::nullopt;
}

}  // namespace meas
