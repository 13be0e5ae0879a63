// Multiphase spacing: adjacent rising-edge spacings of a ring's phases and their spread over seeds
#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace meas {

struct Spacing {
  double period_s = 0.0;                 // mean period of phase 0 over the cycles measured
  std::vector<double> spacing_s;         // mean spacing of phase k to phase k+1 (the last to phase 0)
  std::size_t worst_pair = 0;            // k of the spacing farthest from a share of the period
  double worst_error_s = 0.0;            // its distance from period / phases, with its sign
  double first_edge_s = 0.0;             // phase 0's edge that opens the first cycle measured
  double last_edge_s = 0.0;              // phase 0's edge that closes the last one
};

// Rising edges of n phases in time order. From the first phase-0 edge at or after from_s, each of the
// next `cycles` phase-0 cycles must hold exactly one edge of every other phase, in order.
Spacing measure_spacing(const std::vector<std::vector<double>>& rises_s, double from_s,
                        std::size_t cycles);

// One seed's spacings in ps, as the phases bench writes them
struct SpacingRow {
  long seed = 0;
  double period_ps = 0.0;
  std::vector<double> spacing_ps;
};

// Table with a header 'seed,period_ps,spacing0_ps,...'; every row of the same width
std::vector<SpacingRow> parse_spacing_table(std::istream& input, const std::string& source);
std::vector<SpacingRow> read_spacing_table(const std::string& path);

struct SpacingStats {
  double worst_error_ps = 0.0;           // largest |spacing - period / n| over every row and pair
  long worst_seed = 0;
  std::size_t worst_pair = 0;
  std::vector<double> mean_error_ps;     // mean of spacing - period / n for each pair
  std::vector<double> sigma_ps;          // sample standard deviation of each pair's spacing
  double sigma_max_ps = 0.0;
  double sigma_rms_ps = 0.0;             // root mean square of the pairs' sigmas
};

SpacingStats spacing_stats(const std::vector<SpacingRow>& rows);

// Sigma of each pair's (outer - inner) spacing over the seeds both tables hold: the stage between them
std::vector<double> difference_sigma_ps(const std::vector<SpacingRow>& outer,
                                        const std::vector<SpacingRow>& inner);

}  // namespace meas
