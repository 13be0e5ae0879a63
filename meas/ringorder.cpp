// Ring start-up: phase order and even spacing of a ten-phase ring
#include "ringorder.hpp"

#include <algorithm>
#include <cmath>

#include "waveform.hpp"

namespace meas {

namespace {

// Worst spacing error of one node-0 cycle, or nothing when a node rises other than once in it
std::optional<double> cycle_error(const std::vector<std::vector<double>>& rises_s, double begin_s,
                                  double end_s) {
  const double phases = static_cast<double>(rises_s.size());
  const double spacing_s = (end_s - begin_s) / phases;
  double worst = 0.0;
  for (std::size_t k = 1; k < rises_s.size(); ++k) {
    const auto& edges = rises_s[k];
    const auto first = std::lower_bound(edges.begin(), edges.end(), begin_s);
    const auto last = std::lower_bound(edges.begin(), edges.end(), end_s);
    if (last - first != 1) return std::nullopt;
    const double error = std::fabs((*first - begin_s) / spacing_s - static_cast<double>(k));
    worst = std::max(worst, error);
  }
  return worst;
}

}  // namespace

RingOrderJudgement judge_ring_order(const std::vector<std::vector<double>>& rises_s,
                                    const RingOrderCriteria& criteria) {
  if (rises_s.size() < 2) throw Error("ring order needs at least two phases");
  if (criteria.hold == 0) throw Error("ring order needs a hold of at least one cycle");
  for (const auto& edges : rises_s)
    if (!std::is_sorted(edges.begin(), edges.end())) throw Error("edge times are not sorted");

  // Node-0 edges from the start of the judged span
  const auto& reference = rises_s.front();
  std::vector<double> starts(std::lower_bound(reference.begin(), reference.end(), criteria.from_s),
                             reference.end());
  RingOrderJudgement judgement;
  if (starts.size() < 2) return judgement;
  judgement.cycles = starts.size() - 1;

  // Judge each cycle
  std::vector<std::optional<double>> errors;
  for (std::size_t c = 0; c + 1 < starts.size(); ++c) {
    auto error = cycle_error(rises_s, starts[c], starts[c + 1]);
    if (error && *error > criteria.tolerance) error.reset();
    if (error) ++judgement.cycles_in_order;
    errors.push_back(error);
  }

  // Find the first cycle from which all are in order
  std::size_t first = errors.size();
  while (first > 0 && errors[first - 1]) --first;
  const std::size_t run = errors.size() - first;
  if (run < criteria.hold) return judgement;
  judgement.start_time_s = starts[first];

  // Measure the last hold cycles
  const std::size_t tail = errors.size() - criteria.hold;
  judgement.period_s = (starts.back() - starts[tail]) / static_cast<double>(criteria.hold);
  double worst = 0.0;
  for (std::size_t c = tail; c < errors.size(); ++c) worst = std::max(worst, *errors[c]);
  judgement.worst_error = worst;
  return judgement;
}

}  // namespace meas
