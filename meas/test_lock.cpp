// Lock judgement tests
#include <cmath>
#include <functional>

#include "lock.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double period = 4 * ns;
constexpr std::size_t hold = 32;
constexpr double tolerance = 25 * ps;

// Edge n at (n + 1) periods, error from a function of n in ps
std::vector<meas::PhaseError> run(std::size_t count, const std::function<double(int)>& error_ps) {
  std::vector<meas::PhaseError> errors;
  for (std::size_t n = 0; n < count; ++n)
    errors.push_back({(n + 1) * period, error_ps(static_cast<int>(n)) * ps, true});
  return errors;
}

double edge_time(int n) { return (n + 1) * period; }

// Decay from 500 ps, a 100 ps step at edge 100
double settling_ps(int n, double sign) {
  if (n < 100) return 5 + sign * 500 * std::exp(-n / 10.0);
  return 5 + sign * 100 * std::exp(-(n - 100) / 8.0);
}

const test::Register settles("lock: settles and holds through a step", [] {
  check(5 + 500 * std::exp(-3.2) >= 25 && 5 + 500 * std::exp(-3.3) < 25, "premise of edge 33");
  const auto errors = run(160, [](int n) { return settling_ps(n, 1); });
  const auto judgement = meas::judge_lock(errors, tolerance, hold, edge_time(100) - 1 * ns);
  check(judgement.locked, "locked");
  check(judgement.lock_time_s.has_value(), "lock time found");
  check_near(*judgement.lock_time_s, edge_time(33), 1e-6 * ps, "lock time at edge 33");
  check(judgement.edges_before_step == 100, "100 edges before the step");
  check(judgement.edges_after_step == 60, "60 edges after the step");
});

const test::Register settles_negative("lock: settles from -500 ps", [] {
  const auto errors = run(160, [](int n) { return settling_ps(n, -1); });
  const auto judgement = meas::judge_lock(errors, tolerance, hold, edge_time(100) - 1 * ns);
  check(judgement.locked, "locked");
  check_near(*judgement.lock_time_s, edge_time(29), 1e-6 * ps, "lock time at edge 29");
});

const test::Register step_edge("lock: an edge at the step time belongs to the step", [] {
  const auto errors = run(160, [](int n) { return settling_ps(n, 1); });
  const auto judgement = meas::judge_lock(errors, tolerance, hold, edge_time(100));
  check(judgement.edges_before_step == 100 && judgement.edges_after_step == 60, "split at 100");
});

const test::Register slipping("lock: growing error is not locked", [] {
  const auto errors = run(160, [](int n) { return 5 + 0.5 * n; });
  const auto judgement = meas::judge_lock(errors, tolerance, hold, edge_time(100) - 1 * ns);
  check(!judgement.locked, "not locked");
  check(!judgement.lock_time_s, "no lock time");
});

const test::Register slips_after_step("lock: slipping after the step is not locked", [] {
  const auto errors = run(160, [](int n) { return n < 100 ? 5.0 : 5 + 2.0 * (n - 100); });
  const auto judgement = meas::judge_lock(errors, tolerance, hold, edge_time(100) - 1 * ns);
  check(judgement.lock_time_s.has_value(), "lock time before the step");
  check(!judgement.locked, "not locked at the end");
});

const test::Register short_after_step("lock: too few edges after the step", [] {
  // A 10 ps step stays inside the tolerance, so only the edge count decides
  const auto small_step = [](int n) { return n < 100 ? settling_ps(n, 1) : 15.0; };
  const auto errors = run(131, small_step);
  const auto judgement = meas::judge_lock(errors, tolerance, hold, edge_time(100) - 1 * ns);
  check(judgement.edges_after_step == 31, "31 edges after the step");
  check(judgement.lock_time_s.has_value(), "lock time found");
  check(!judgement.locked, "not locked with 31 of 32 edges");
  const auto enough = run(132, small_step);
  check(meas::judge_lock(enough, tolerance, hold, edge_time(100) - 1 * ns).locked,
        "locked with 32 of 32 edges");
  const auto large_step = run(132, [](int n) { return settling_ps(n, 1); });
  check(!meas::judge_lock(large_step, tolerance, hold, edge_time(100) - 1 * ns).locked,
        "not locked while the 100 ps step is in the last 32 edges");
});

const test::Register short_before_step("lock: too few held edges before the step", [] {
  const auto exact = run(160, [](int n) { return n < 68 ? 100.0 : settling_ps(n, 1); });
  const auto judgement = meas::judge_lock(exact, tolerance, hold, edge_time(100) - 1 * ns);
  check(judgement.lock_time_s && *judgement.lock_time_s == edge_time(68), "32 held edges lock");
  const auto short_run = run(160, [](int n) { return n < 69 ? 100.0 : settling_ps(n, 1); });
  const auto missed = meas::judge_lock(short_run, tolerance, hold, edge_time(100) - 1 * ns);
  check(!missed.lock_time_s && !missed.locked, "31 held edges do not lock");
});

const test::Register glitch("lock: a late excursion restarts the lock time", [] {
  const auto errors = run(160, [](int n) { return n == 60 ? -30.0 : settling_ps(n, 1); });
  const auto judgement = meas::judge_lock(errors, tolerance, hold, edge_time(100) - 1 * ns);
  check(judgement.locked, "still locked");
  check_near(*judgement.lock_time_s, edge_time(61), 1e-6 * ps, "lock time after the excursion");
});

const test::Register unpaired("lock: an unpaired edge breaks the hold", [] {
  auto errors = run(160, [](int n) { return settling_ps(n, 1); });
  errors[150].paired = false;
  errors[150].error_s = 0;
  const auto judgement = meas::judge_lock(errors, tolerance, hold, edge_time(100) - 1 * ns);
  check(judgement.lock_time_s.has_value() && !judgement.locked, "unpaired edge at the end");
});

}  // namespace
