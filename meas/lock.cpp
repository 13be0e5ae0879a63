// Lock judgement from per-cycle phase error
#include "lock.hpp"

#include <cmath>

#include "waveform.hpp"

namespace meas {

LockJudgement judge_lock(const std::vector<PhaseError>& errors, double tolerance_s,
                         std::size_t hold, double step_time_s) {
  if (hold == 0) throw Error("hold count must be at least 1");
  if (!(tolerance_s > 0.0)) throw Error("lock tolerance must be positive");
  for (std::size_t n = 1; n < errors.size(); ++n)
    if (!(errors[n].reference_time_s > errors[n - 1].reference_time_s))
      throw Error("reference edges are not in time order");

  const auto inside = [tolerance_s](const PhaseError& entry) {
    return entry.paired && std::fabs(entry.error_s) < tolerance_s;
  };

  LockJudgement judgement;
  std::size_t step_index = 0;
  while (step_index < errors.size() && errors[step_index].reference_time_s < step_time_s)
    ++step_index;
  judgement.edges_before_step = step_index;
  judgement.edges_after_step = errors.size() - step_index;

  // Find the start of the run held up to the step
  std::size_t start = step_index;
  while (start > 0 && inside(errors[start - 1])) --start;
  if (step_index - start >= hold) judgement.lock_time_s = errors[start].reference_time_s;

  // Require the end of the run to be settled again
  if (!judgement.lock_time_s || judgement.edges_after_step < hold) return judgement;
  bool settled = true;
  for (std::size_t n = errors.size() - hold; n < errors.size(); ++n)
    settled = settled && inside(errors[n]);
  judgement.locked = settled;
  return judgement;
}

}  // namespace meas
