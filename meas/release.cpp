// First phase error after the detector is enabled
#include "release.hpp"

#include <algorithm>
#include <cmath>

#include "waveform.hpp"

namespace meas {

std::optional<double> first_edge_after_s(const std::vector<double>& edges_s, double from_s) {
  const auto later = std::upper_bound(edges_s.begin(), edges_s.end(), from_s);
  if (later == edges_s.end()) return std::nullopt;
  return *later;
}

std::optional<FirstError> first_phase_error(const std::vector<double>& reference_rise_s,
                                            const std::vector<double>& feedback_rise_s,
                                            double enable_s, double reference_period_s) {
  if (!(reference_period_s > 0.0)) throw Error("reference period must be positive");

  // Take the first feedback edge the live detector sees
  const auto feedback = first_edge_after_s(feedback_rise_s, enable_s);
  if (!feedback) return std::nullopt;

  // Pair it with the nearest reference edge after enable
  std::optional<double> reference;
  for (double edge : reference_rise_s) {
    if (edge <= enable_s) continue;
    if (!reference || std::fabs(edge - *feedback) < std::fabs(*reference - *feedback))
      reference = edge;
  }
  if (!reference || std::fabs(*feedback - *reference) >= 0.5 * reference_period_s)
    return std::nullopt;
  return FirstError{*reference, *feedback, *feedback - *reference};
}

std::optional<double> first_pulse_difference_s(const std::vector<double>& up_rise_s,
                                               const std::vector<double>& up_fall_s,
                                               const std::vector<double>& dn_rise_s,
                                               const std::vector<double>& dn_fall_s,
                                               double enable_s) {
  // Width of each output's first pulse after enable
  const auto width = [enable_s](const std::vector<double>& rise_s,
                                const std::vector<double>& fall_s) -> std::optional<double> {
    const auto rise = first_edge_after_s(rise_s, enable_s);
    if (!rise) return std::nullopt;
    const auto fall = first_edge_after_s(fall_s, *rise);
    if (!fall) return std::nullopt;
    return *fall - *rise;
  };
  const auto up = width(up_rise_s, up_fall_s);
  const auto dn = width(dn_rise_s, dn_fall_s);
  if (!up || !dn) return std::nullopt;
  return *up - *dn;
}

ErrorSpread error_spread(const std::vector<double>& errors_s) {
  if (errors_s.empty()) throw Error("no errors to spread");
  ErrorSpread spread;
  double sum_s = 0.0;
  for (double error : errors_s) {
    if (std::fabs(error) > std::fabs(spread.worst_s)) spread.worst_s = error;
    sum_s += error;
  }
  spread.mean_s = sum_s / static_cast<double>(errors_s.size());
  return spread;
}

}  // namespace meas
