// Rotator tests: positions through a code sweep, periods and pulses through a ramp, edge charge
#include <cmath>
#include <vector>

#include "rotator.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double ps = 1e-12;
constexpr double T = 250 * ps;
constexpr double step = T / 160;

// Ten ring nodes 25 ps apart and ten outputs that follow them by delay + code * step + error(code),
// one update a period with the word changing at word_phase after node 0 rises
struct Rotator {
  std::vector<std::vector<double>> ring, rises, falls;
  std::vector<meas::RotatorUpdate> updates;
};

Rotator rotate(const std::vector<long>& codes, double delay, double word_phase,
               double (*error)(long code) = [](long) { return 0.0; }) {
  Rotator r;
  r.ring.assign(10, {});
  r.rises.assign(10, {});
  r.falls.assign(10, {});
  const std::size_t cycles = codes.size() + 4;
  for (std::size_t n = 0; n < cycles; ++n)
    for (std::size_t j = 0; j < 10; ++j) r.ring[j].push_back(n * T + j * T / 10);
  for (std::size_t u = 0; u < codes.size(); ++u) r.updates.push_back({(u + 1) * T + word_phase, codes[u]});
  // each output edge takes the code of the last word change before it, k steps on from the first
  for (std::size_t j = 0; j < 10; ++j)
    for (std::size_t n = 1; n < cycles; ++n) {
      const double nominal = n * T + j * T / 10 + delay;
      std::size_t k = 0;
      while (k + 1 < codes.size() && r.updates[k + 1].word_s <= nominal) ++k;
      const double edge = nominal + static_cast<double>(k) * step + error(codes[k]);
      r.rises[j].push_back(edge);
      r.falls[j].push_back(edge + T / 2);
    }
  return r;
}

std::vector<long> up(long from, long count) {
  std::vector<long> codes;
  for (long k = 0; k < count; ++k) codes.push_back((from + k) % 160);
  return codes;
}

const test::Register ideal("rotator: ideal steps read no step error and no deviation", [] {
  const auto r = rotate(up(159, 34), 40 * ps, 100 * ps);
  const auto sweep = meas::measure_rotator_sweep(r.ring, r.rises, r.updates, 0, 32, 90 * ps, T);
  check_near(sweep.dnl_s, 0, 1e-6 * ps, "no step error");
  check_near(sweep.inl_s, 0, 1e-6 * ps, "no deviation");
  check(sweep.first_update == 1, "code 0 is the second update");
  check(!sweep.clean.empty() && sweep.clean.size() < 10, "some outputs clear of the word changes, not all");
  check(sweep.positions_s.size() == 33, "33 positions");
});

const test::Register bow("rotator: a bow of known size reads its step error and deviation", [] {
  // error 1 ps * (c/16)(1 - c/16) over codes 0..16, repeated: the step error at the ends is 1 ps / 16
  const auto r = rotate(up(159, 34), 40 * ps, 100 * ps, [](long c) {
    const double a = static_cast<double>(c % 16) / 16;
    return 1 * ps * 4 * a * (1 - a);
  });
  const auto sweep = meas::measure_rotator_sweep(r.ring, r.rises, r.updates, 0, 32, 90 * ps, T);
  check_near(sweep.dnl_s, 4 * ps / 16 * (1 - 1.0 / 16) + 0 * ps, 0.02 * ps, "step error of the bow's ends");
  check(sweep.inl_s > 0.4 * ps && sweep.inl_s < 0.7 * ps, "deviation about half the bow");
  check_throws([&] { meas::measure_rotator_sweep(r.ring, r.rises, r.updates, 40, 60, 90 * ps, T); },
               "codes the updates never reach");
});

const test::Register glitch("rotator: a doubled step and a runt show in the periods and pulses", [] {
  const auto r = rotate(up(159, 34), 40 * ps, 100 * ps);
  auto g = meas::measure_rotator_glitch(r.rises, r.falls, r.updates.front().word_s, r.updates.back().word_s, T);
  check_near(g.worst_period_error_s, step, 1e-6 * ps, "one step a period");
  check_near(g.least_pulse_s, T / 2, 2 * step, "half-period pulses");
  auto bad = r;
  bad.rises[3][10] += 3 * ps;
  g = meas::measure_rotator_glitch(bad.rises, bad.falls, bad.updates.front().word_s, bad.updates.back().word_s, T);
  check(g.worst_period_error_s > 4 * ps && g.worst_output == 3, "a 3 ps jump on output 3");
  bad = r;
  bad.falls[6][10] += 3 * ps;
  g = meas::measure_rotator_glitch(bad.rises, bad.falls, bad.updates.front().word_s, bad.updates.back().word_s, T);
  check_near(g.worst_period_error_s, step, 1e-6 * ps, "a falling edge's jump leaves the rising periods");
  check(g.worst_fall_period_error_s > 4 * ps, "and shows in the falling periods");
  bad = r;
  bad.rises[5].push_back(bad.falls[5][12] + 10 * ps);
  bad.falls[5].push_back(bad.falls[5][12] + 20 * ps);
  std::sort(bad.rises[5].begin(), bad.rises[5].end());
  std::sort(bad.falls[5].begin(), bad.falls[5].end());
  g = meas::measure_rotator_glitch(bad.rises, bad.falls, bad.updates.front().word_s, bad.updates.back().word_s, T);
  check(g.least_pulse_s < 11 * ps, "a 10 ps runt");
});

const test::Register charge("rotator: the charge of a current pulse over a rising edge", [] {
  std::vector<double> time, current;
  for (int k = 0; k <= 1000; ++k) {
    const double t = k * 1 * ps;
    time.push_back(t);
    // a 20 ps wide, 10 uA pulse from 500 ps: 0.2 fC
    current.push_back(t >= 500 * ps && t < 520 * ps ? 10e-6 : 0.0);
  }
  const double q = meas::edge_charge_c(time, current, {505 * ps}, 400 * ps, 60 * ps);
  check_near(q, 0.2e-15, 0.011e-15, "0.2 fC");
  check_throws([&] { meas::edge_charge_c(time, current, {505 * ps}, 600 * ps, 60 * ps); }, "no edge after");
});

}  // namespace
