// Lock point of the ring from measured (band, vctrl, frequency) points
#pragma once

#include <istream>
#include <optional>
#include <string>
#include <vector>

namespace meas {

struct RingPoint {
  int band;
  double vctrl_v;
  double freq_ghz;
};

// Lines 'band vctrl_v length_ns freq_ghz' (a ring run's schedule with its measured frequency)
std::vector<RingPoint> parse_ring_points(std::istream& input, const std::string& source);

struct LockPoint {
  int band = 0;
  double lock_vctrl_v = 0.0;
  double kvco_ghz_per_v = 0.0;  // slope of the chord through the band's two points
  bool inside = false;          // the lock voltage lies between the two points
};

// Each band has two points; its lock voltage is where the chord through them meets the target
std::vector<LockPoint> chord_lock_points(const std::vector<RingPoint>& points, double target_ghz);

// The band whose lock voltage lies nearest the middle; the bands' lock voltages must bracket it
LockPoint nearest_lock_point(const std::vector<LockPoint>& candidates, double middle_v);

// The band to measure next when the lock voltages miss the middle: the slower neighbour (one code up)
// of the highest band when all lie under it, the faster neighbour of the lowest band when all lie over
// it; nothing when they bracket it. The lock voltage rises with the code, since code 0 is the fastest.
std::optional<int> next_band(const std::vector<LockPoint>& candidates, double middle_v);

}  // namespace meas
