// Impulse sensitivity of the ring from charge kicks
#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace meas {

// One charge kick: a current pulse into the node between start and end
struct Kick {
  double start_s;
  double end_s;
  double charge_c;
};

std::vector<Kick> parse_kicks(std::istream& input, const std::string& source);
std::vector<Kick> read_kicks(const std::string& path);

// A periodic function of the phase (0 to 1 over one cycle), piecewise linear between samples
class CycleFunction {
 public:
  struct Sample {
    double phase;
    double value;
  };

  explicit CycleFunction(std::vector<Sample> samples);

  double at(double phase) const;
  double mean() const;
  double rms() const;
  const std::vector<Sample>& samples() const { return samples_; }

 private:
  std::vector<Sample> samples_;
};

struct IsfPoint {
  double phase;          // kick centre, cycles after the reference node's rising edge
  double shift_rad;      // phase advance the kick left, positive when the edges come earlier
  double isf_rad_per_c;  // shift over charge
};

struct IsfMeasurement {
  double period_s;
  double residual_rms_s;
  double residual_worst_s;
  std::size_t edges_used;
  std::vector<IsfPoint> points;
};

// Fit every node's rising edges to one period, one offset a node and one shift a window between
// kicks; each kick's phase shift is the step of the shift across it. The first node is the
// reference for the kick phases. Edges from `from_s` on, and none within `settle_s` after a kick.
IsfMeasurement isf_from_edges(const std::vector<std::vector<double>>& rises_s,
                              const std::vector<Kick>& kicks, double from_s, double settle_s);

// The ISF table written by nskmeas isf: 'phase,shift_rad,isf_rad_per_c'
CycleFunction read_isf_table(const std::string& path);

// Node voltages at `count` evenly spaced phases of the cycle that starts at the reference node's
// first rising edge from `from_s`; one row a phase, one column a node
struct CycleSnapshot {
  double period_s;
  double start_s;
  std::vector<double> phases;
  std::vector<std::vector<double>> volts;
};

CycleSnapshot cycle_snapshot(const std::vector<double>& time_s,
                             const std::vector<std::vector<double>>& columns,
                             const std::vector<double>& reference_rises_s, double from_s,
                             std::size_t count);

}  // namespace meas
