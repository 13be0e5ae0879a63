// Lock judgement from per-cycle phase error
#include "lock.hpp"

#include <algorithm>
#include <cmath>

#include "waveform.hpp"

namespace meas {

bool slips(const std::vector<PhaseError>& errors, std::size_t from, std::size_t to) {
  for (std::size_t n = from; n < to && n < errors.size(); ++n) {
    if (!errors[n].paired) return true;
    if (n > from && errors[n].feedback_index != errors[n - 1].feedback_index + 1) return true;
  }
  return false;
}

LockJudgement judge_lock(const std::vector<PhaseError>& errors, const LockCriteria& criteria) {
  if (criteria.hold == 0) throw Error("hold count must be at least 1");
  if (criteria.end_hold == 0) throw Error("end hold count must be at least 1");
  if (!(criteria.tolerance_s > 0.0)) throw Error("lock tolerance must be positive");
  if (!(criteria.window_from_s < criteria.step_time_s))
    throw Error("the lock window must start before the step");
  for (std::size_t n = 1; n < errors.size(); ++n)
    if (!(errors[n].reference_time_s > errors[n - 1].reference_time_s))
      throw Error("reference edges are not in time order");

  const auto inside = [&criteria](const PhaseError& entry) {
    return entry.paired && std::fabs(entry.error_s) < criteria.tolerance_s;
  };

  // Split the edges at the window and the step
  LockJudgement judgement;
  while (judgement.step_index < errors.size() &&
         errors[judgement.step_index].reference_time_s < criteria.step_time_s)
    ++judgement.step_index;
  while (judgement.window_begin < judgement.step_index &&
         errors[judgement.window_begin].reference_time_s < criteria.window_from_s)
    ++judgement.window_begin;
  judgement.window_edges = judgement.step_index - judgement.window_begin;
  judgement.edges_after_step = errors.size() - judgement.step_index;

  // Judge lock on the window before the step
  bool window_inside = judgement.window_edges >= criteria.hold;
  for (std::size_t n = judgement.window_begin; n < judgement.step_index; ++n)
    window_inside = window_inside && inside(errors[n]);
  judgement.slipped = slips(errors, judgement.window_begin, errors.size());
  judgement.locked_before_step = window_inside && !judgement.slipped;

  // Find where the run held up to the step began
  if (judgement.locked_before_step) {
    std::size_t start = judgement.window_begin;
    while (start > 0 && inside(errors[start - 1])) --start;
    judgement.lock_time_s = errors[start].reference_time_s;
  }

  // Judge the hold: no slip, and the last edges back under the tolerance
  bool settled = judgement.edges_after_step >= criteria.end_hold;
  for (std::size_t n = errors.size() - std::min(criteria.end_hold, errors.size());
       n < errors.size(); ++n)
    settled = settled && inside(errors[n]);
  judgement.held = settled && !judgement.slipped;
  judgement.locked = judgement.locked_before_step && judgement.held;
  return judgement;
}

}  // namespace meas
