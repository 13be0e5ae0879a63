// First phase error after the detector is enabled
#pragma once

#include <optional>
#include <vector>

namespace meas {

struct FirstError {
  double reference_time_s = 0.0;
  double feedback_time_s = 0.0;
  double error_s = 0.0;
};

struct ErrorSpread {
  double worst_s = 0.0;
  double mean_s = 0.0;
};

std::optional<double> first_edge_after_s(const std::vector<double>& edges_s, double from_s);

std::optional<FirstError> first_phase_error(const std::vector<double>& reference_rise_s,
                                            const std::vector<double>& feedback_rise_s,
                                            double enable_s, double reference_period_s);

std::optional<double> first_pulse_difference_s(const std::vector<double>& up_rise_s,
                                               const std::vector<double>& up_fall_s,
                                               const std::vector<double>& dn_rise_s,
                                               const std::vector<double>& dn_fall_s,
                                               double enable_s);

ErrorSpread error_spread(const std::vector<double>& errors_s);

}  // namespace meas
