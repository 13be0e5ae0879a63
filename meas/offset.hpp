// Static phase error of detector and pump from the net charge of a reference cycle
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

namespace meas {

// One reference cycle: the rising-edge offset fb - ref at the detector's inputs, and the net charge into
// vctrl from a quarter period before the reference edge to three quarters after it, so that the cycle
// starts and ends while both inputs are low and holds the falling edges half a period after the rising ones
struct CycleCharge {
  double reference_s = 0.0;
  double offset_s = 0.0;
  double charge_c = 0.0;
};

// The cycles of the first `cycles` rising reference edges at or after from_s; each needs a rising fb
// edge within a quarter period of it and the whole cycle inside the waveform. The period is the median
// of the reference's rising edges, of which there must be two.
std::vector<CycleCharge> cycle_charges(const std::vector<double>& time_s,
                                       const std::vector<double>& reference,
                                       const std::vector<double>& feedback,
                                       const std::vector<double>& current_a, double level,
                                       double band, double from_s, std::size_t cycles);

// Offset and charge averaged over the cycles at one place of a repeating pattern of fb offsets
struct OffsetPoint {
  double offset_s = 0.0;
  double charge_c = 0.0;
};

// Average cycle k into place k % pattern; every place needs at least one cycle. The points come out
// in order of rising offset.
std::vector<OffsetPoint> pattern_points(const std::vector<CycleCharge>& cycles, std::size_t pattern);

// Where the net charge crosses zero, by the chord through the two neighbouring points that bracket it,
// and that chord's slope: the pump's charge gain in C/s. Nothing when no neighbouring pair brackets
// zero or the slope is not positive.
struct ZeroCharge {
  double offset_s = 0.0;
  double gain_c_per_s = 0.0;
};
std::optional<ZeroCharge> zero_charge(const std::vector<OffsetPoint>& points);

// Static phase errors over seeds: lines 'seed,error_ps' under a header line
struct SeedError {
  int seed = 0;
  double error_ps = 0.0;
};
std::vector<SeedError> read_seed_errors(const std::string& path);

struct OffsetStats {
  std::size_t seeds = 0;
  double worst_ps = 0.0;  // largest |error|
  int worst_seed = 0;
  int median_seed = 0;    // the middle seed by error (the lower of the two middle ones for an even count)
  int best_seed = 0;      // smallest |error|
  double mean_ps = 0.0;
  double sigma_ps = 0.0;  // sample standard deviation
};
OffsetStats offset_stats(const std::vector<SeedError>& errors);

}  // namespace meas
