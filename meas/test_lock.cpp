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
constexpr double tolerance = 25 * ps;

// Edge n at (n + 1) periods, error from a function of n in ps, feedback edges consecutive
std::vector<meas::PhaseError> run(std::size_t count, const std::function<double(int)>& error_ps) {
  std::vector<meas::PhaseError> errors;
  for (std::size_t n = 0; n < count; ++n)
    errors.push_back({(n + 1) * period, error_ps(static_cast<int>(n)) * ps, true, n});
  return errors;
}

double edge_time(int n) { return (n + 1) * period; }

// Window from edge 60, step just before edge 100, 160 edges
meas::LockCriteria criteria(std::size_t hold = 32, std::size_t end_hold = 4) {
  meas::LockCriteria result;
  result.tolerance_s = tolerance;
  result.hold = hold;
  result.end_hold = end_hold;
  result.window_from_s = edge_time(60) - 1 * ns;
  result.step_time_s = edge_time(100) - 1 * ns;
  return result;
}

// Decay from 500 ps, a 100 ps step at edge 100
double settling_ps(int n, double sign) {
  if (n < 100) return 5 + sign * 500 * std::exp(-n / 10.0);
  return 5 - 100 * std::exp(-(n - 100) / 8.0);
}

const test::Register settles("lock: settles and holds through a step", [] {
  check(5 + 500 * std::exp(-3.2) >= 25 && 5 + 500 * std::exp(-3.3) < 25, "premise of edge 33");
  const auto judgement = meas::judge_lock(run(160, [](int n) { return settling_ps(n, 1); }),
                                          criteria());
  check(judgement.locked && judgement.locked_before_step && judgement.held, "locked and held");
  check(!judgement.slipped, "no slip");
  check(judgement.lock_time_s.has_value(), "lock time found");
  check_near(*judgement.lock_time_s, edge_time(33), 1e-6 * ps, "lock time at edge 33");
  check(judgement.window_begin == 60 && judgement.step_index == 100, "window 60 to 100");
  check(judgement.window_edges == 40 && judgement.edges_after_step == 60, "40 and 60 edges");
});

const test::Register settles_negative("lock: settles from -500 ps", [] {
  const auto judgement = meas::judge_lock(run(160, [](int n) { return settling_ps(n, -1); }),
                                          criteria());
  check(judgement.locked, "locked");
  check_near(*judgement.lock_time_s, edge_time(29), 1e-6 * ps, "lock time at edge 29");
});

const test::Register step_edge("lock: an edge at the step time belongs to the step", [] {
  auto rules = criteria();
  rules.step_time_s = edge_time(100);
  const auto judgement = meas::judge_lock(run(160, [](int n) { return settling_ps(n, 1); }), rules);
  check(judgement.step_index == 100 && judgement.edges_after_step == 60, "split at 100");
});

const test::Register slipping("lock: growing error is not locked", [] {
  const auto judgement = meas::judge_lock(run(160, [](int n) { return 5 + 0.5 * n; }), criteria());
  check(!judgement.locked && !judgement.locked_before_step, "not locked");
  check(!judgement.lock_time_s, "no lock time");
});

const test::Register late_in_window("lock: an excursion in the window is not locked", [] {
  const auto judgement = meas::judge_lock(
      run(160, [](int n) { return n == 90 ? -30.0 : settling_ps(n, 1); }), criteria());
  check(!judgement.locked_before_step && !judgement.locked, "edge 90 outside");
  check(judgement.held, "the hold alone still passes");
});

const test::Register excursion_before_window("lock: an excursion before the window is acquisition", [] {
  const auto judgement = meas::judge_lock(
      run(160, [](int n) { return n == 50 ? -30.0 : settling_ps(n, 1); }), criteria());
  check(judgement.locked, "locked");
  check_near(*judgement.lock_time_s, edge_time(51), 1e-6 * ps, "lock time after the excursion");
});

const test::Register not_settled("lock: a step response still outside at the end is not held", [] {
  // The 100 ps step settles with a 60-edge time constant, outside 25 ps at edges 156 to 159
  const auto slow = [](int n) { return n < 100 ? 5.0 : 5 - 100 * std::exp(-(n - 100) / 60.0); };
  check(100 * std::exp(-59 / 60.0) - 5 > 25, "premise: edge 159 outside");
  const auto judgement = meas::judge_lock(run(160, slow), criteria());
  check(judgement.locked_before_step && !judgement.held && !judgement.locked, "not held");
  const auto longer = meas::judge_lock(run(260, slow), criteria());
  check(longer.locked, "held with 160 edges after the step");
});

const test::Register end_hold_count("lock: the end needs end_hold edges inside", [] {
  // Edge 156 outside: 3 inside at the end are too few for 4, enough for 3
  const auto errors = run(160, [](int n) { return n == 156 ? 40.0 : settling_ps(n, 1); });
  check(!meas::judge_lock(errors, criteria(32, 4)).held, "3 of 4 at the end");
  check(meas::judge_lock(errors, criteria(32, 3)).held, "3 of 3 at the end");
});

const test::Register slip_after_step("lock: a slip after the step is not held", [] {
  auto errors = run(160, [](int n) { return settling_ps(n, 1); });
  for (std::size_t n = 120; n < errors.size(); ++n) errors[n].feedback_index += 1;
  const auto judgement = meas::judge_lock(errors, criteria());
  check(judgement.slipped && !judgement.held && !judgement.locked, "feedback skipped an edge");
  check(!judgement.locked_before_step, "a slip anywhere from the window on spoils the lock");
});

const test::Register slip_before_window("lock: a slip during acquisition does not count", [] {
  auto errors = run(160, [](int n) { return settling_ps(n, 1); });
  for (std::size_t n = 20; n < errors.size(); ++n) errors[n].feedback_index += 1;
  check(meas::judge_lock(errors, criteria()).locked, "locked");
});

const test::Register unpaired("lock: an unpaired edge after the step is a slip", [] {
  auto errors = run(160, [](int n) { return settling_ps(n, 1); });
  errors[130].paired = false;
  errors[130].error_s = 0;
  const auto judgement = meas::judge_lock(errors, criteria());
  check(judgement.slipped && !judgement.locked, "unpaired edge");
});

const test::Register short_window("lock: too few window edges", [] {
  auto rules = criteria(41);
  check(!meas::judge_lock(run(160, [](int n) { return settling_ps(n, 1); }), rules).locked,
        "40 edges against 41");
  rules.hold = 40;
  check(meas::judge_lock(run(160, [](int n) { return settling_ps(n, 1); }), rules).locked,
        "40 edges against 40");
});

const test::Register bad_criteria("lock: bad criteria throw", [] {
  const auto errors = run(160, [](int n) { return settling_ps(n, 1); });
  auto rules = criteria();
  rules.window_from_s = rules.step_time_s;
  test::check_throws([&] { meas::judge_lock(errors, rules); }, "window at the step");
  test::check_throws([&] { meas::judge_lock(errors, criteria(0)); }, "hold 0");
  test::check_throws([&] { meas::judge_lock(errors, criteria(32, 0)); }, "end hold 0");
  auto backwards = errors;
  std::swap(backwards[3], backwards[4]);
  test::check_throws([&] { meas::judge_lock(backwards, criteria()); }, "edges out of order");
});

// Third-order type II loop, crossover 10 MHz, 55 degrees: open loop K (1 + s/wz) / (s^2 (1 + s/wp))
// with wz = wc/b, wp = wc*b, b = tan(72.5 deg), K = wc^2/b. Returns the phase error (feedback
// minus reference) at each reference edge for a reference that starts 500 ps early and steps
// 100 ps late at step_s.
std::vector<double> loop_response_ps(double step_s, int edges) {
  const double pi = std::acos(-1.0);
  const double crossover = 2 * pi * 10e6;
  const double b = std::tan((90.0 + 55.0) / 2.0 * pi / 180.0);
  const double wz = crossover / b;
  const double wp = crossover * b;
  const double gain = crossover * crossover / b;

  // States w, w', w'' with s^2 (1 + s/wp) w = u and feedback phase y = gain (w + w'/wz)
  double w[3] = {0, 0, 0};
  const auto reference = [&](double t) { return t < step_s ? -500e-12 : 100e-12 - 500e-12; };
  const auto derivative = [&](const double* x, double t, double* dx) {
    const double u = reference(t) - gain * (x[0] + x[1] / wz);
    dx[0] = x[1];
    dx[1] = x[2];
    dx[2] = wp * (u - x[2]);
  };
  std::vector<double> errors;
  const double dt = 2e-12;
  double t = 0;
  for (int n = 0; n < edges; ++n) {
    const double edge = (n + 1) * period;
    while (t < edge - 0.5 * dt) {
      double k1[3], k2[3], k3[3], k4[3], x[3];
      derivative(w, t, k1);
      for (int i = 0; i < 3; ++i) x[i] = w[i] + 0.5 * dt * k1[i];
      derivative(x, t + 0.5 * dt, k2);
      for (int i = 0; i < 3; ++i) x[i] = w[i] + 0.5 * dt * k2[i];
      derivative(x, t + 0.5 * dt, k3);
      for (int i = 0; i < 3; ++i) x[i] = w[i] + dt * k3[i];
      derivative(x, t + dt, k4);
      for (int i = 0; i < 3; ++i) w[i] += dt / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
      t += dt;
    }
    errors.push_back((gain * (w[0] + w[1] / wz) - reference(edge)) / ps);
  }
  return errors;
}

const test::Register ten_megahertz("lock: a 10 MHz, 55 degree loop reads locked", [] {
  // Window from 300 ns, step at 502 ns, 40 edges after it
  const int step = 125;
  const auto response = loop_response_ps(edge_time(step) - 2 * ns, step + 40);
  check_near(response[0], 500, 60, "premise: starts near 500 ps");
  check(std::fabs(response[step + 3]) > 25, "premise: the step is still outside 25 ps 12 ns on");
  check(std::fabs(response[step + 1]) > 60, "premise: the step is seen");
  std::vector<meas::PhaseError> errors;
  for (std::size_t n = 0; n < response.size(); ++n)
    errors.push_back({edge_time(static_cast<int>(n)), response[n] * ps, true, n});
  meas::LockCriteria rules = criteria(32, 4);
  rules.window_from_s = 300 * ns;
  rules.step_time_s = edge_time(step) - 2 * ns;
  const auto judgement = meas::judge_lock(errors, rules);
  check(judgement.locked_before_step, "locked before the step");
  check(judgement.held, "held after the step");
  check(judgement.locked, "locked");

  // Cut 3 edges after the step: still outside at the end, not held
  errors.resize(step + 3);
  check(!meas::judge_lock(errors, rules).held, "not held 12 ns after the step");
});

}  // namespace
