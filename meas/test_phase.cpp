// Phase error tests
#include <cmath>

#include "edges.hpp"
#include "phase.hpp"
#include "test.hpp"
#include "test_signals.hpp"

namespace {

using meas::Edge;
using test::check;
using test::check_near;

constexpr double ps = 1e-12;

struct ClockPair {
  std::vector<meas::PhaseError> rise;
  std::vector<meas::PhaseError> fall;
};

// Reference at 50 % duty, feedback at 40 %, feedback shifted by offset
ClockPair unequal_duty_pair(double offset) {
  const double period = 4000 * ps;
  const auto reference_rises = test::regular_edges(1000.3 * ps, period, 12);
  std::vector<double> feedback_rises;
  for (double rise : reference_rises) feedback_rises.push_back(rise + offset);
  const auto reference = test::clock_wave(reference_rises, 0.5 * period, 20 * ps, 0.7);
  const auto feedback = test::clock_wave(feedback_rises, 0.4 * period, 20 * ps, 0.7);

  const auto time = test::uniform_time(50000 * ps, 1 * ps);
  const auto reference_v = test::sample(reference, time);
  const auto feedback_v = test::sample(feedback, time);
  const auto edges = [&](const std::vector<double>& value, Edge edge) {
    return meas::crossing_times_s(time, value, 0.35, edge, 0.02);
  };
  return {meas::per_cycle_error(edges(reference_v, Edge::rise), edges(feedback_v, Edge::rise)),
          meas::per_cycle_error(edges(reference_v, Edge::fall), edges(feedback_v, Edge::fall))};
}

void check_pair(double offset) {
  const auto pair = unequal_duty_pair(offset);
  check(pair.rise.size() == 12 && pair.fall.size() == 12, "12 reference edges of each kind");
  for (std::size_t n = 0; n < 12; ++n) {
    check(pair.rise[n].paired && pair.fall[n].paired, "every edge paired");
    check_near(pair.rise[n].error_s, offset, 1e-6 * ps, "rising error " + std::to_string(n));
    check_near(pair.fall[n].error_s, offset - 400 * ps, 1e-6 * ps,
               "falling error " + std::to_string(n));
  }
  const auto rise_static = meas::static_phase_error_s(pair.rise, 0.0, 1.0);
  const auto fall_static = meas::static_phase_error_s(pair.fall, 0.0, 1.0);
  check(rise_static && fall_static, "static errors measured");
  check_near(*rise_static, offset, 1e-6 * ps, "rising static error");
  check_near(*fall_static, offset - 400 * ps, 1e-6 * ps, "falling static error");
}

const test::Register feedback_late("phase: unequal duty, feedback late", [] { check_pair(37 * ps); });

const test::Register feedback_early("phase: unequal duty, feedback early", [] { check_pair(-37 * ps); });

const test::Register nearest_early("phase: nearest edge is the earlier one", [] {
  const std::vector<double> reference{0, 1000 * ps, 2000 * ps, 3000 * ps};
  const auto errors = meas::per_cycle_error(reference, {970 * ps, 1050 * ps});
  check(errors[1].paired, "edge 1 paired");
  check_near(errors[1].error_s, -30 * ps, 1e-9 * ps, "earlier edge chosen");
  check(!errors[0].paired && !errors[2].paired && !errors[3].paired,
        "edges without feedback within half a period unpaired");
});

const test::Register nearest_late("phase: nearest edge is the later one", [] {
  const std::vector<double> reference{0, 1000 * ps, 2000 * ps, 3000 * ps};
  const auto errors = meas::per_cycle_error(reference, {950 * ps, 1030 * ps});
  check(errors[1].paired, "edge 1 paired");
  check_near(errors[1].error_s, 30 * ps, 1e-9 * ps, "later edge chosen");
});

const test::Register half_period("phase: pairing stops at half a period", [] {
  const std::vector<double> reference{0, 1000 * ps, 2000 * ps};
  const auto errors = meas::per_cycle_error(reference, {1499 * ps, 2501 * ps});
  check(errors[1].paired && errors[2].paired == false, "499 ps pairs, 501 ps does not");
  check_near(errors[1].error_s, 499 * ps, 1e-9 * ps, "499 ps error");
});

std::vector<meas::PhaseError> series(const std::vector<double>& errors_ps) {
  std::vector<meas::PhaseError> errors;
  for (std::size_t n = 0; n < errors_ps.size(); ++n)
    errors.push_back({1e-9 * static_cast<double>(n), errors_ps[n] * ps, true});
  return errors;
}

const test::Register static_window("phase: static error uses only its window", [] {
  auto errors = series({100, 100, 4, 6, 8, 100});
  const auto mean = meas::static_phase_error_s(errors, 2e-9, 5e-9);
  check(mean.has_value(), "window measured");
  check_near(*mean, 6 * ps, 1e-9 * ps, "mean of edges 2 to 4");
  check(!meas::static_phase_error_s(errors, 10e-9, 20e-9), "empty window gives nothing");
  errors[3].paired = false;
  check(!meas::static_phase_error_s(errors, 2e-9, 5e-9), "unpaired edge gives nothing");
});

const test::Register peak_orders("phase: peak deviation in both orders", [] {
  const auto first_small = meas::peak_deviation_s(series({500, 0, 60, -90, 10}), 1.5e-9, 0.0);
  const auto first_large = meas::peak_deviation_s(series({500, 0, -60, 90, 10}), 1.5e-9, 0.0);
  check(first_small && first_large, "peaks measured");
  check_near(*first_small, 90 * ps, 1e-9 * ps, "+60 then -90");
  check_near(*first_large, 90 * ps, 1e-9 * ps, "-60 then +90");
  const auto centred = meas::peak_deviation_s(series({0, 0, 105, 5, 5}), 1.5e-9, 5 * ps);
  check_near(*centred, 100 * ps, 1e-9 * ps, "measured from the static error");
});

const test::Register median_period("phase: median period", [] {
  check_near(meas::median_period_s({0, 1000 * ps, 2100 * ps, 3000 * ps}), 1000 * ps, 1e-9 * ps,
             "odd count");
  check_near(meas::median_period_s({0, 1000 * ps, 2200 * ps}), 1100 * ps, 1e-9 * ps,
             "even count");
});

}  // namespace
