// Impulse sensitivity tests
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "isf.hpp"
#include "test.hpp"
#include "waveform.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double two_pi = 6.283185307179586;
constexpr double ps = 1e-12;

// A ring of ten nodes, period 250 ps, kicked with a known sensitivity h(x) = dc + amplitude sin(2 pi x);
// edges within `disturbed_s` after a kick are moved by a settling error the fit must not see
struct KickedRing {
  std::vector<std::vector<double>> rises_s;
  std::vector<meas::Kick> kicks;
  std::vector<double> true_phase;
};

KickedRing kicked_ring(double dc, double amplitude, double charge_c, std::size_t count,
                       double disturbed_s) {
  const double period_s = 250 * ps;
  const double first_s = 1.0e-9;
  const std::size_t nodes = 10;
  KickedRing ring;

  // Place kick k about 2k periods after 1.3 ns, at its phase of node 0's shifted cycle
  std::vector<double> centre_s, shift_s{0.0};
  for (std::size_t k = 0; k < count; ++k) {
    // Spread the kicks over the cycle in an order that is not monotone
    const double phase = std::fmod(0.37 + 7.0 * static_cast<double>(k) / count, 1.0);
    const double cycle = std::floor((1.3e-9 + 3.0 * k * period_s - first_s - shift_s[k]) / period_s);
    centre_s.push_back(first_s + shift_s[k] + (cycle + phase) * period_s);
    ring.true_phase.push_back(phase);
    ring.kicks.push_back({centre_s[k] - 2 * ps, centre_s[k] + 2 * ps, charge_c});
    const double h = dc + amplitude * std::sin(two_pi * phase);
    shift_s.push_back(shift_s[k] - h * charge_c * period_s / two_pi);
  }

  // Move each edge by the shift of the kicks before it
  ring.rises_s.resize(nodes);
  for (std::size_t node = 0; node < nodes; ++node)
    for (std::size_t m = 0; m < 3 * count + 8; ++m) {
      const double ideal = first_s + static_cast<double>(m) * period_s + node * period_s / nodes;
      std::size_t k = 0;
      while (k < count && ideal + shift_s[k] > centre_s[k]) ++k;
      double t = ideal + shift_s[k];
      if (k > 0 && t < centre_s[k - 1] + disturbed_s) t += 3 * ps;
      ring.rises_s[node].push_back(t);
    }
  return ring;
}

test::Register isf_sine("isf: a sinusoidal sensitivity comes back with its rms and dc", [] {
  const double charge_c = 50e-18;
  const double amplitude = 4e14;  // rad/C: 0.4 rad/fC
  const double dc = 0.5e14;
  const KickedRing ring = kicked_ring(dc, amplitude, charge_c, 30, 120 * ps);
  const auto isf = meas::isf_from_edges(ring.rises_s, ring.kicks, 1.0e-9, 150 * ps);
  check_near(isf.period_s, 250 * ps, 1e-6 * ps, "period");
  check(isf.points.size() == 30, "one point a kick");
  std::vector<meas::CycleFunction::Sample> samples;
  for (std::size_t k = 0; k < isf.points.size(); ++k) {
    check_near(isf.points[k].phase, ring.true_phase[k], 1e-6, "kick phase " + std::to_string(k));
    const double expected = dc + amplitude * std::sin(two_pi * ring.true_phase[k]);
    check_near(isf.points[k].isf_rad_per_c, expected, 1e-6 * amplitude, "isf " + std::to_string(k));
    samples.push_back({isf.points[k].phase, isf.points[k].isf_rad_per_c});
  }
  const meas::CycleFunction function(samples);
  // 30 linear pieces of a sine: rms and mean within 1 %
  check_near(function.rms(), std::sqrt(dc * dc + amplitude * amplitude / 2), 0.01 * amplitude, "rms");
  check_near(function.mean(), dc, 0.01 * amplitude, "dc");
});

test::Register isf_sign("isf: a kick that makes the edges earlier is a positive shift", [] {
  const KickedRing ring = kicked_ring(2e14, 0.0, 50e-18, 20, 0.0);
  const auto isf = meas::isf_from_edges(ring.rises_s, ring.kicks, 1.0e-9, 100 * ps);
  for (const auto& point : isf.points) check(point.shift_rad > 0.0, "advance is positive");
  const KickedRing late = kicked_ring(-2e14, 0.0, 50e-18, 20, 0.0);
  const auto isf_late = meas::isf_from_edges(late.rises_s, late.kicks, 1.0e-9, 100 * ps);
  for (const auto& point : isf_late.points) check(point.shift_rad < 0.0, "delay is negative");
});

test::Register isf_settling("isf: edges disturbed after a kick fail the fit unless left out", [] {
  const KickedRing ring = kicked_ring(1e14, 3e14, 50e-18, 20, 120 * ps);
  // A 3 ps settling error in the fit moves the points far from the truth
  const auto isf = meas::isf_from_edges(ring.rises_s, ring.kicks, 1.0e-9, 0.0);
  double worst = 0.0;
  for (std::size_t k = 0; k < isf.points.size(); ++k)
    worst = std::max(worst, std::fabs(isf.points[k].isf_rad_per_c -
                                      (1e14 + 3e14 * std::sin(two_pi * ring.true_phase[k]))));
  check(worst > 1e13, "settling error is visible without a settling time");
  const auto clean = meas::isf_from_edges(ring.rises_s, ring.kicks, 1.0e-9, 150 * ps);
  check(clean.residual_worst_s < 1e-3 * ps, "clean fit with the settling time");
});

test::Register isf_lost_edge("isf: a lost edge fails", [] {
  KickedRing ring = kicked_ring(1e14, 3e14, 50e-18, 20, 0.0);
  ring.rises_s[3].erase(ring.rises_s[3].begin() + 20);
  test::check_throws([&] { meas::isf_from_edges(ring.rises_s, ring.kicks, 1.0e-9, 100 * ps); },
                     "lost edge");
});

test::Register isf_short_window("isf: kicks with no settled edges between them fail", [] {
  const KickedRing ring = kicked_ring(1e14, 3e14, 50e-18, 20, 0.0);
  test::check_throws([&] { meas::isf_from_edges(ring.rises_s, ring.kicks, 1.0e-9, 480 * ps); },
                     "settling longer than the gap");
});

test::Register kicks_garbled("isf: missing or garbled kick lists fail", [] {
  std::istringstream good("# kicks\n1e-9 1.004e-9 5e-17\n2e-9 2.004e-9 5e-17\n");
  check(meas::parse_kicks(good, "good").size() == 2, "two kicks");
  std::istringstream empty("# nothing\n");
  test::check_throws([&] { meas::parse_kicks(empty, "empty"); }, "empty list");
  std::istringstream garbled("1e-9 1.004e-9 fifty\n");
  test::check_throws([&] { meas::parse_kicks(garbled, "garbled"); }, "garbled charge");
  std::istringstream short_line("1e-9 1.004e-9\n");
  test::check_throws([&] { meas::parse_kicks(short_line, "short"); }, "two fields");
  std::istringstream overlap("1e-9 1.004e-9 5e-17\n1.002e-9 1.006e-9 5e-17\n");
  test::check_throws([&] { meas::parse_kicks(overlap, "overlap"); }, "overlapping kicks");
  test::check_throws([] { meas::read_kicks("/nonexistent/kicks.txt"); }, "missing file");
});

test::Register cycle_function("isf: the cycle function interpolates across the cycle's end", [] {
  const meas::CycleFunction f({{0.75, 4.0}, {0.25, 2.0}});
  check_near(f.at(0.5), 3.0, 1e-12, "inside");
  check_near(f.at(0.0), 3.0, 1e-12, "across the end");
  check_near(f.at(0.95), 3.2, 1e-12, "after the last sample");
  check_near(f.at(1.25), 2.0, 1e-12, "wraps");
  check_near(f.mean(), 3.0, 1e-12, "mean");
  // Two linear pieces from 2 to 4 and back: mean square (4 + 8 + 16) / 3
  check_near(f.rms(), std::sqrt(28.0 / 3.0), 1e-12, "rms");
  test::check_throws([] { meas::CycleFunction({{0.5, 1.0}}); }, "one sample");
  test::check_throws([] { meas::CycleFunction({{0.5, 1.0}, {1.5, 1.0}}); }, "phase past 1");
  test::check_throws([] { meas::CycleFunction({{0.5, 1.0}, {0.5, 2.0}}); }, "equal phases");
});

test::Register snapshot("isf: the cycle snapshot samples each node at its phase", [] {
  std::vector<double> time_s, ramp, other;
  for (int k = 0; k <= 1000; ++k) {
    time_s.push_back(k * 1e-12);
    ramp.push_back(k * 1e-3);
    other.push_back(2.0);
  }
  const auto snap = meas::cycle_snapshot(time_s, {ramp, other}, {100e-12, 300e-12, 500e-12}, 150e-12, 4);
  check_near(snap.period_s, 200e-12, 1e-18, "period");
  check_near(snap.start_s, 300e-12, 1e-18, "first edge from the start time");
  check_near(snap.volts[1][0], 0.35, 1e-9, "ramp at a quarter cycle");
  check_near(snap.volts[3][1], 2.0, 1e-12, "second column");
  test::check_throws([&] { meas::cycle_snapshot(time_s, {ramp}, {100e-12, 300e-12}, 200e-12, 4); },
                     "no whole cycle");
});

}  // namespace

namespace {

int run_nskmeas(const std::string& arguments) {
  const std::string command = test::cli_path() + " " + arguments + " >/dev/null 2>&1";
  const int raw = std::system(command.c_str());
  return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
}

test::Register isf_command_inputs("isf: the commands fail on a missing or garbled input", [] {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const std::string wave = test::scratch_file("ring.txt");
  {
    std::ofstream file(wave);
    file << "time v(n0) v(n1)\n";
    for (int k = 0; k <= 400; ++k)
      file << k * 1e-12 << " " << (k % 100 < 50 ? 0.7 : 0.0) << " " << (k % 100 < 50 ? 0.0 : 0.7) << "\n";
  }
  const std::string kicks = test::scratch_file("kicks.txt");
  {
    std::ofstream file(kicks);
    file << "1e-10 1.04e-10 fifty\n";
  }
  check(run_nskmeas("isf --wave /nonexistent/ring.txt --cols 'v(n0),v(n1)' --level 0.35 --kicks " + kicks +
                    " --from 0") == 2, "missing wave");
  check(run_nskmeas("isf --wave " + wave + " --cols 'v(n0),v(n1)' --level 0.35 --kicks " + kicks +
                    " --from 0") == 2, "garbled kicks");
  check(run_nskmeas("isf --wave " + wave + " --cols 'v(n0),v(n9)' --level 0.35 --kicks " + kicks +
                    " --from 0") == 2, "missing column");
  const std::string out = test::scratch_file("cycle.csv");
  check(run_nskmeas("cycle-points --wave " + wave + " --cols 'v(n0),v(n1)' --level 0.35 --from 0 --points ten --out " +
                    out) == 2, "garbled point count");
  check(run_nskmeas("cycle-points --wave " + wave + " --cols 'v(n0),v(n1)' --level 0.35 --from 0 --points 4 --out " +
                    out) == 0, "a good call runs");
});

}  // namespace
