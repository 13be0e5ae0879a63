// Count and correction of a short run started off lock
#pragma once

#include <cstddef>
#include <optional>
#include <vector>

namespace meas {

struct CorrectionCheck {
  std::size_t reference_cycles = 0;
  bool all_paired = false;           // every reference edge met a feedback edge
  std::size_t feedback_cycles = 0;   // feedback edges paired over those cycles
  bool count_ok = false;             // one feedback cycle a reference cycle, clock ratio right
  std::optional<std::size_t> clock_per_feedback_min;
  std::optional<std::size_t> clock_per_feedback_max;
  std::vector<double> errors_s;      // one a reference edge, cycles + 1 of them
  double first_correction_s = 0.0;   // error at edge 1 less edge 0
  bool sign_ok = false;              // first correction opposes the starting error
  bool shrinks = false;              // last error smaller than the first
};

// reference_edges_s and feedback_edges_s are rising edges; clock_edges_s (may be empty with
// ratio 0) are the divider input's rising edges, ratio of them expected a feedback cycle
CorrectionCheck check_correction(const std::vector<double>& reference_edges_s,
                                 const std::vector<double>& feedback_edges_s,
                                 const std::vector<double>& clock_edges_s, std::size_t ratio,
                                 double from_s, std::size_t cycles);

}  // namespace meas
