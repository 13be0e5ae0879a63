// Count and correction of a short run started off lock
#include "correction.hpp"

#include <algorithm>
#include <cmath>

#include "lock.hpp"
#include "phase.hpp"
#include "waveform.hpp"

namespace meas {

CorrectionCheck check_correction(const std::vector<double>& reference_edges_s,
                                 const std::vector<double>& feedback_edges_s,
                                 const std::vector<double>& clock_edges_s, std::size_t ratio,
                                 double from_s, std::size_t cycles) {
  if (cycles < 2) throw Error("a correction check needs at least 2 cycles");
  if (ratio > 0 && clock_edges_s.empty()) throw Error("no divider clock edge");

  // Take cycles + 1 reference edges from the start
  const auto first = std::lower_bound(reference_edges_s.begin(), reference_edges_s.end(), from_s);
  if (reference_edges_s.end() - first < static_cast<long>(cycles + 1))
    throw Error("fewer than " + std::to_string(cycles + 1) + " reference edges after the start");
  const std::vector<double> reference(first, first + static_cast<long>(cycles + 1));

  // Pair each with its feedback edge
  const std::vector<PhaseError> errors = per_cycle_error(reference, feedback_edges_s);

  CorrectionCheck check;
  check.reference_cycles = cycles;
  // An edge with no feedback edge within half a period fails every check
  for (const auto& entry : errors)
    if (!entry.paired) return check;
  check.all_paired = true;
  check.feedback_cycles = errors.back().feedback_index - errors.front().feedback_index;
  check.count_ok = check.feedback_cycles == cycles && !slips(errors, 0, errors.size());

  // Count divider clock edges in each feedback cycle
  if (ratio > 0) {
    for (std::size_t n = 1; n < errors.size(); ++n) {
      const double from = feedback_edges_s[errors[n - 1].feedback_index];
      const double to = feedback_edges_s[errors[n].feedback_index];
      const auto count = static_cast<std::size_t>(
          std::lower_bound(clock_edges_s.begin(), clock_edges_s.end(), to) -
          std::lower_bound(clock_edges_s.begin(), clock_edges_s.end(), from));
      if (!check.clock_per_feedback_min || count < *check.clock_per_feedback_min)
        check.clock_per_feedback_min = count;
      if (!check.clock_per_feedback_max || count > *check.clock_per_feedback_max)
        check.clock_per_feedback_max = count;
    }
    check.count_ok = check.count_ok && *check.clock_per_feedback_min == ratio &&
                     *check.clock_per_feedback_max == ratio;
  }

  // Judge the correction's sign and the shrinking error
  for (const auto& entry : errors) check.errors_s.push_back(entry.error_s);
  const double start = check.errors_s.front();
  check.first_correction_s = check.errors_s[1] - start;
  check.sign_ok = check.first_correction_s * start < 0.0;
  check.shrinks = std::fabs(check.errors_s.back()) < std::fabs(start);
  return check;
}

}  // namespace meas
