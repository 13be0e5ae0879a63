// Ring start-up: phase order and even spacing of a ten-phase ring
#pragma once

#include <cstddef>
#include <optional>
#include <vector>

namespace meas {

struct RingOrderCriteria {
  double from_s = 0.0;        // judge edges of node 0 from this time on
  double tolerance = 0.3;     // largest spacing error, as a share of one spacing
  std::size_t hold = 8;       // cycles in order up to the end that a start needs
};

struct RingOrderJudgement {
  std::size_t cycles = 0;                 // node-0 cycles after from_s with a following edge
  std::size_t cycles_in_order = 0;        // of those, cycles with every phase in order
  std::optional<double> start_time_s;     // first node-0 edge from which every cycle is in order
  std::optional<double> period_s;         // mean period over the last hold cycles
  std::optional<double> worst_error;      // largest spacing error there, share of a spacing
};

// Judge rising edges of n phases; node k must rise once a node-0 cycle, k/n of the way through it
RingOrderJudgement judge_ring_order(const std::vector<std::vector<double>>& rises_s,
                                    const RingOrderCriteria& criteria);

}  // namespace meas
