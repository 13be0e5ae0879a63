// Lock judgement from per-cycle phase error
#pragma once

#include <cstddef>
#include <optional>
#include <vector>

#include "phase.hpp"

namespace meas {

struct LockCriteria {
  double tolerance_s = 25e-12;
  std::size_t hold = 32;       // least reference edges in the window before the step
  std::size_t end_hold = 4;    // edges at the end of the run back under the tolerance
  double window_from_s = 0.0;  // start of the window before the step
  double step_time_s = 0.0;
};

struct LockJudgement {
  bool locked = false;              // locked before the step and held after it
  bool locked_before_step = false;  // every window edge paired and inside the tolerance
  bool held = false;                // no slip from the window on, and settled again at the end
  bool slipped = false;
  std::optional<double> lock_time_s;
  std::size_t window_begin = 0;     // index of the first window edge
  std::size_t step_index = 0;       // index of the first edge at or after the step
  std::size_t window_edges = 0;
  std::size_t edges_after_step = 0;
};

LockJudgement judge_lock(const std::vector<PhaseError>& errors, const LockCriteria& criteria);

// A slip: an unpaired reference edge, or two reference edges that do not meet consecutive feedback
// edges
bool slips(const std::vector<PhaseError>& errors, std::size_t from, std::size_t to);

}  // namespace meas
