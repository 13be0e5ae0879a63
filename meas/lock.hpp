// Lock judgement from per-cycle phase error
#pragma once

#include <cstddef>
#include <optional>
#include <vector>

#include "phase.hpp"

namespace meas {

struct LockJudgement {
  bool locked = false;
  std::optional<double> lock_time_s;
  std::size_t edges_before_step = 0;
  std::size_t edges_after_step = 0;
};

LockJudgement judge_lock(const std::vector<PhaseError>& errors, double tolerance_s,
                         std::size_t hold, double step_time_s);

}  // namespace meas
