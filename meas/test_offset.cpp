// Detector offset tests: net charge a cycle, its zero and the seeds' statistics
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include "offset.hpp"
#include "power.hpp"
#include "test.hpp"
#include "test_signals.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double period = 4 * ns;
constexpr double pump_a = 100e-6;

// Pump current a cycle: pump_a for the time fb lags ref (negative while it leads), less a fixed
// 5 ps worth of pump_a at 1 ns after the reference edge, so the net charge is zero at +5 ps
test::Pwl pump_current(const std::vector<double>& ref, const std::vector<double>& fb) {
  test::Pwl current;
  current.time_s.push_back(0.0);
  current.value.push_back(0.0);
  const double ramp = 0.1 * ps;
  auto pulse = [&](double from, double to, double amps) {
    current.time_s.insert(current.time_s.end(), {from - ramp / 2, from + ramp / 2, to - ramp / 2, to + ramp / 2});
    current.value.insert(current.value.end(), {0.0, amps, amps, 0.0});
  };
  for (std::size_t k = 0; k < ref.size(); ++k) {
    if (fb[k] > ref[k]) pulse(ref[k], fb[k], pump_a);
    if (fb[k] < ref[k]) pulse(fb[k], ref[k], -pump_a);
    pulse(ref[k] + 1 * ns, ref[k] + 1 * ns + 5 * ps, -pump_a);
  }
  return current;
}

struct Run {
  std::vector<double> time, ref, fb, current;
};

// Ten cycles, fb offsets in a pattern: -30, +30 ps (or the given pattern)
Run make_run(const std::vector<double>& pattern_s) {
  const auto ref_edges = test::regular_edges(2 * ns, period, 10);
  std::vector<double> fb_edges;
  for (std::size_t k = 0; k < ref_edges.size(); ++k) fb_edges.push_back(ref_edges[k] + pattern_s[k % pattern_s.size()]);
  const auto ref = test::clock_wave(ref_edges, 0.5 * period, 20 * ps, 0.7);
  const auto fb = test::clock_wave(fb_edges, 0.5 * period, 20 * ps, 0.7);
  const auto current = pump_current(ref_edges, fb_edges);
  Run run;
  run.time = test::merged_time({&ref, &fb, &current}, 44 * ns);
  run.ref = test::sample(ref, run.time);
  run.fb = test::sample(fb, run.time);
  run.current = test::sample(current, run.time);
  return run;
}

const test::Register charges("offset: each cycle's offset and net charge", [] {
  const Run run = make_run({-30 * ps, 30 * ps});
  const auto cycles = meas::cycle_charges(run.time, run.ref, run.fb, run.current, 0.35, 0.02, 5 * ns, 6);
  check(cycles.size() == 6, "six cycles");
  check_near(cycles[0].reference_s, 6 * ns, 1e-15, "first cycle at or after 5 ns");
  check_near(cycles[0].offset_s, 30 * ps, 1e-15, "second edge's offset");
  check_near(cycles[0].charge_c, pump_a * 25 * ps, 1e-21, "charge at +30 ps");
  check_near(cycles[1].offset_s, -30 * ps, 1e-15, "third edge's offset");
  check_near(cycles[1].charge_c, -pump_a * 35 * ps, 1e-21, "charge at -30 ps");
  // The edges from 6 ns have a quarter period before them; the last at 38 ns has 6 ns after it
  const auto all = meas::cycle_charges(run.time, run.ref, run.fb, run.current, 0.35, 0.02, 5 * ns, 9);
  check(all.size() == 9 && all.back().reference_s > 37.9 * ns, "every edge's cycle to the last");
  check_throws([&] { meas::cycle_charges(run.time, run.ref, run.fb, run.current, 0.35, 0.02, 5 * ns, 10); },
               "more cycles than the run holds");
  std::vector<double> time(run.time), ref(run.ref), fb(run.fb), current(run.current);
  while (time.back() > 39 * ns) {
    time.pop_back(); ref.pop_back(); fb.pop_back(); current.pop_back();
  }
  check_throws([&] { meas::cycle_charges(time, ref, fb, current, 0.35, 0.02, 30 * ns, 3); },
               "the last cycle's window ends after the run");
});

const test::Register far_fb("offset: an fb edge far from every reference edge fails", [] {
  const Run run = make_run({0, 1.5 * ns});
  check_throws([&] { meas::cycle_charges(run.time, run.ref, run.fb, run.current, 0.35, 0.02, 5 * ns, 4); },
               "fb 1.5 ns late");
});

const test::Register zero("offset: the pattern's points and the zero of the charge", [] {
  const Run run = make_run({-30 * ps, 0, 30 * ps});
  const auto cycles = meas::cycle_charges(run.time, run.ref, run.fb, run.current, 0.35, 0.02, 5 * ns, 6);
  const auto points = meas::pattern_points(cycles, 3);
  check(points.size() == 3, "three points");
  check_near(points[0].offset_s, -30 * ps, 1e-15, "points in order of offset");
  check_near(points[2].offset_s, 30 * ps, 1e-15, "last point");
  const auto crossing = meas::zero_charge(points);
  check(crossing.has_value(), "a zero between 0 and 30 ps");
  check_near(crossing->offset_s, 5 * ps, 1e-16, "zero at +5 ps");
  check_near(crossing->gain_c_per_s, pump_a, 1e-9, "charge gain is the pump current");
  // Charges of one sign have no zero; a falling chord is no zero either
  check(!meas::zero_charge({{-30 * ps, 1e-15}, {30 * ps, 2e-15}}).has_value(), "all positive");
  check(!meas::zero_charge({{-30 * ps, 1e-15}, {30 * ps, -1e-15}}).has_value(), "falling");
  check_throws([&] { meas::pattern_points(cycles, 1); }, "a pattern of one");
  check_throws([&] { meas::pattern_points({cycles[0]}, 2); }, "fewer cycles than places");
});

const test::Register stats("offset: seeds' worst, mean and sigma", [] {
  const std::string path = test::scratch_file("offset_seeds.csv");
  std::ofstream(path) << "seed,error_ps\n1,-3\n2,5\n3,1\n\n";
  const auto errors = meas::read_seed_errors(path);
  check(errors.size() == 3, "three seeds, the blank line skipped");
  const auto result = meas::offset_stats(errors);
  check_near(result.worst_ps, 5, 0, "worst |error|");
  check(result.worst_seed == 2, "worst seed");
  check(result.median_seed == 3, "median seed");
  check(result.best_seed == 3, "best seed");
  const auto even = meas::offset_stats({{4, 2.0}, {5, -1.0}, {6, 7.0}, {7, 0.5}});
  check(even.median_seed == 7 && even.best_seed == 7 && even.worst_seed == 6, "four seeds: lower middle");
  check_near(result.mean_ps, 1, 1e-12, "mean");
  check_near(result.sigma_ps, 4, 1e-12, "sample sigma of -3, 5, 1");
  std::ofstream(path) << "seed,error\n1,3\n";
  check_throws([&] { meas::read_seed_errors(path); }, "wrong header");
  std::ofstream(path) << "seed,error_ps\n1,3,4\n";
  check_throws([&] { meas::read_seed_errors(path); }, "three fields");
  std::ofstream(path) << "seed,error_ps\n1.5,3\n";
  check_throws([&] { meas::read_seed_errors(path); }, "seed not whole");
  check_throws([&] { meas::offset_stats({{1, 2.0}}); }, "one seed");
});

const test::Register integral("power: trapezoidal integral inside a window", [] {
  const std::vector<double> time{0, 1, 2, 3};
  const std::vector<double> value{0, 2, 2, 0};
  check_near(meas::integral(time, value, 0, 3), 4, 1e-12, "whole");
  check_near(meas::integral(time, value, 0.5, 1.5), 1.75, 1e-12, "window between samples");
  check_throws([&] { meas::integral(time, value, -1, 1); }, "outside");
});

}  // namespace
