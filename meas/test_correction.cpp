// Count and correction tests
#include <cmath>

#include "correction.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double period = 4 * ns;

struct Run {
  std::vector<double> reference, feedback, clock;
};

// Reference edges from 10 ns, feedback late by error(n) ps, 16 clock edges a feedback cycle
Run make_run(int cycles, double (*error_ps)(int), int clock_per_cycle = 16) {
  Run run;
  for (int n = 0; n < cycles; ++n) {
    const double reference = 10 * ns + n * period;
    run.reference.push_back(reference);
    run.feedback.push_back(reference + error_ps(n) * ps);
  }
  for (std::size_t n = 0; n + 1 < run.feedback.size(); ++n)
    for (int k = 0; k < clock_per_cycle; ++k)
      run.clock.push_back(run.feedback[n] - 90 * ps +
                          (run.feedback[n + 1] - run.feedback[n]) * (k + 1) / clock_per_cycle);
  return run;
}

double shrinking(int n) { return 150 * std::exp(-n / 5.0) + 3; }
double growing(int n) { return 150 + 4.0 * n; }
double overshoot(int n) { return n == 0 ? 150 : -60 + 40 * std::exp(-n / 3.0); }
double negative_start(int n) { return -150 * std::exp(-n / 5.0); }

const test::Register corrects("correction: shrinking error with the right count", [] {
  const Run run = make_run(14, shrinking);
  const auto check_result = meas::check_correction(run.reference, run.feedback, run.clock, 16,
                                                   10 * ns, 10);
  check(check_result.all_paired && check_result.count_ok, "count right");
  check(check_result.feedback_cycles == 10 && check_result.reference_cycles == 10, "10 and 10");
  check(*check_result.clock_per_feedback_min == 16 && *check_result.clock_per_feedback_max == 16,
        "16 clock edges a cycle");
  check(check_result.errors_s.size() == 11, "11 edges");
  check_near(check_result.errors_s.front(), 153 * ps, 1e-6 * ps, "first error");
  check_near(check_result.errors_s.back(), shrinking(10) * ps, 1e-6 * ps, "last error");
  check_near(check_result.first_correction_s, (shrinking(1) - shrinking(0)) * ps, 1e-6 * ps,
             "first correction");
  check(check_result.sign_ok && check_result.shrinks, "right sign, shrinking");
});

const test::Register negative("correction: a negative start corrects upwards", [] {
  const Run run = make_run(14, negative_start);
  const auto result = meas::check_correction(run.reference, run.feedback, {}, 0, 10 * ns, 10);
  check(result.count_ok && result.sign_ok && result.shrinks, "right sign, shrinking");
  check(!result.clock_per_feedback_min, "no clock counted");
});

const test::Register wrong_way("correction: growing error fails both", [] {
  const Run run = make_run(14, growing);
  const auto result = meas::check_correction(run.reference, run.feedback, run.clock, 16, 10 * ns, 10);
  check(result.count_ok, "count still right");
  check(!result.sign_ok && !result.shrinks, "wrong sign, growing");
});

const test::Register overshooting("correction: an overshoot larger than the start does not shrink", [] {
  const Run run = make_run(14, [](int n) { return n == 0 ? 50.0 : -60.0; });
  const auto result = meas::check_correction(run.reference, run.feedback, {}, 0, 10 * ns, 10);
  check(result.sign_ok && !result.shrinks, "right sign, not shrinking");
  const Run settling = make_run(14, overshoot);
  const auto other = meas::check_correction(settling.reference, settling.feedback, {}, 0, 10 * ns, 10);
  check(other.sign_ok && other.shrinks, "overshoot under the start shrinks");
});

const test::Register wrong_ratio("correction: 15 or 17 clock edges a cycle fail the count", [] {
  for (int ratio : {15, 17}) {
    const Run run = make_run(14, shrinking, ratio);
    const auto result = meas::check_correction(run.reference, run.feedback, run.clock, 16, 10 * ns, 10);
    check(!result.count_ok, "ratio " + std::to_string(ratio));
    check(*result.clock_per_feedback_min == static_cast<std::size_t>(ratio), "counted");
  }
});

const test::Register extra_edge("correction: an extra feedback edge fails the count", [] {
  Run run = make_run(14, shrinking);
  run.feedback.insert(run.feedback.begin() + 5, run.feedback[4] + 2 * ns);
  const auto result = meas::check_correction(run.reference, run.feedback, {}, 0, 10 * ns, 10);
  check(result.all_paired && !result.count_ok, "11 feedback cycles in 10");
});

const test::Register missing_edge("correction: a missing feedback edge fails", [] {
  Run run = make_run(14, shrinking);
  run.feedback.erase(run.feedback.begin() + 5);
  const auto result = meas::check_correction(run.reference, run.feedback, {}, 0, 10 * ns, 10);
  check(!result.all_paired && !result.count_ok && !result.sign_ok, "unpaired edge");
});

const test::Register too_short("correction: a run short of its cycles fails", [] {
  const Run run = make_run(10, shrinking);
  test::check_throws(
      [&] { meas::check_correction(run.reference, run.feedback, {}, 0, 10 * ns, 10); },
      "10 edges for 10 cycles");
  test::check_throws(
      [&] { meas::check_correction(run.reference, run.feedback, {}, 0, 10 * ns, 1); }, "1 cycle");
  test::check_throws(
      [&] { meas::check_correction(run.reference, run.feedback, {}, 16, 10 * ns, 5); },
      "ratio without clock edges");
});

}  // namespace
