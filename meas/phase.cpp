// Per-cycle phase error
#include "phase.hpp"

#include <algorithm>
#include <cmath>

#include "waveform.hpp"

namespace meas {

double median_period_s(const std::vector<double>& edges_s) {
  if (edges_s.size() < 2) throw Error("a period needs at least 2 edges");
  std::vector<double> intervals;
  for (std::size_t n = 1; n < edges_s.size(); ++n)
    intervals.push_back(edges_s[n] - edges_s[n - 1]);
  std::sort(intervals.begin(), intervals.end());
  const std::size_t middle = intervals.size() / 2;
  if (intervals.size() % 2 == 1) return intervals[middle];
  return 0.5 * (intervals[middle - 1] + intervals[middle]);
}

std::vector<PhaseError> per_cycle_error(const std::vector<double>& reference_edges_s,
                                        const std::vector<double>& feedback_edges_s) {
  const double half_period_s = 0.5 * median_period_s(reference_edges_s);
  std::vector<PhaseError> errors;

  for (double reference : reference_edges_s) {
    PhaseError entry;
    entry.reference_time_s = reference;

    // Pick the nearer of the two neighbouring feedback edges
    const auto later = std::lower_bound(feedback_edges_s.begin(), feedback_edges_s.end(),
                                        reference);
    std::optional<double> nearest;
    std::size_t index = static_cast<std::size_t>(later - feedback_edges_s.begin());
    if (later != feedback_edges_s.end()) nearest = *later - reference;
    if (later != feedback_edges_s.begin()) {
      const double early = *(later - 1) - reference;
      if (!nearest || std::fabs(early) < std::fabs(*nearest)) {
        nearest = early;
        --index;
      }
    }

    if (nearest && std::fabs(*nearest) < half_period_s) {
      entry.error_s = *nearest;
      entry.paired = true;
      entry.feedback_index = index;
    }
    errors.push_back(entry);
  }
  return errors;
}

std::optional<double> static_phase_error_s(const std::vector<PhaseError>& errors,
                                           double from_s, double to_s) {
  double sum = 0.0;
  std::size_t count = 0;
  for (const auto& entry : errors) {
    if (entry.reference_time_s < from_s || entry.reference_time_s >= to_s) continue;
    if (!entry.paired) return std::nullopt;
    sum += entry.error_s;
    ++count;
  }
  if (count == 0) return std::nullopt;
  return sum / static_cast<double>(count);
}

std::optional<double> peak_deviation_s(const std::vector<PhaseError>& errors,
                                       double from_s, double centre_s) {
  std::optional<double> peak;
  for (const auto& entry : errors) {
    if (entry.reference_time_s < from_s) continue;
    if (!entry.paired) return std::nullopt;
    const double deviation = std::fabs(entry.error_s - centre_s);
    if (!peak || deviation > *peak) peak = deviation;
  }
  return peak;
}

}  // namespace meas
