// Per-cycle phase error
#pragma once

#include <cstddef>
#include <optional>
#include <vector>

namespace meas {

struct PhaseError {
  double reference_time_s = 0.0;
  double error_s = 0.0;
  bool paired = false;
  std::size_t feedback_index = 0;  // which feedback edge was paired
};

double median_period_s(const std::vector<double>& edges_s);

std::vector<PhaseError> per_cycle_error(const std::vector<double>& reference_edges_s,
                                        const std::vector<double>& feedback_edges_s);

std::optional<double> static_phase_error_s(const std::vector<PhaseError>& errors,
                                           double from_s, double to_s);

std::optional<double> peak_deviation_s(const std::vector<PhaseError>& errors,
                                       double from_s, double centre_s);

}  // namespace meas
