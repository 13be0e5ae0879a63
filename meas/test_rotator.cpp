// Rotator tests: positions through a walk of codes, periods and pulses through a ramp, edge charge
#include <algorithm>
#include <cmath>
#include <string>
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

// Ten ring nodes 25 ps apart and ten outputs that follow them by delay + code * step + error, each code held
// two periods (three where sel_extra marks a select change before it) with its word changing at word_phase
// after node 0 rises. An output edge within 90 ps after a word change is off by unsettled (the rotator still
// settling), and later ones take the code's position. The ring's period is ring_T, T unless a test gives the run
// a period that differs from the line timing's.
struct Rotator {
  std::vector<std::vector<double>> ring, rises, falls;
  std::vector<meas::RotatorUpdate> updates;
};

// Error of an output at update u of the walk (its code and the code before)
using PositionError = double (*)(long code, long before);

Rotator walk(const std::vector<long>& codes, double delay, double word_phase, PositionError error,
             double unsettled = 0.0, const std::vector<bool>& sel_extra = {}, double ring_T = T) {
  Rotator r;
  r.ring.assign(10, {});
  r.rises.assign(10, {});
  r.falls.assign(10, {});
  std::vector<std::size_t> cycle;
  std::size_t c = 1;
  for (std::size_t u = 0; u < codes.size(); ++u) {
    if (u > 0) c += 2 + ((u < sel_extra.size() && sel_extra[u]) ? 1 : 0);
    cycle.push_back(c);
  }
  const std::size_t cycles = c + 5;
  for (std::size_t n = 0; n < cycles; ++n)
    for (std::size_t j = 0; j < 10; ++j) r.ring[j].push_back(n * ring_T + j * ring_T / 10);
  std::vector<long> unwrapped{0};  // steps from the first code
  for (std::size_t u = 1; u < codes.size(); ++u) {
    const long move = ((codes[u] - codes[u - 1]) % 160 + 160) % 160;
    unwrapped.push_back(unwrapped.back() + (move == 1 ? 1 : move == 159 ? -1 : 0));
  }
  for (std::size_t u = 0; u < codes.size(); ++u) {
    const double word = cycle[u] * T + word_phase;
    const double next = u + 1 < codes.size() ? cycle[u + 1] * T + word_phase - (cycle[u + 1] - cycle[u] - 2) * T
                                             : (cycle[u] + 3) * T;
    r.updates.push_back({word, codes[u], next});
  }
  for (std::size_t j = 0; j < 10; ++j)
    for (std::size_t n = 1; n < cycles; ++n) {
      const double nominal = n * ring_T + j * ring_T / 10 + delay;
      // the last word change before this edge with that change's code (edges before the first take the first
      // update's code)
      std::size_t k = 0;
      while (k + 1 < codes.size() && r.updates[k + 1].word_s <= nominal + unwrapped[k] * step) ++k;
      double edge = nominal + static_cast<double>(unwrapped[k]) * step +
                    error(codes[k], k > 0 ? codes[k - 1] : codes[k]);
      if (edge < r.updates[k].word_s + 90 * ps && k > 0) edge += unsettled;
      r.rises[j].push_back(edge);
      r.falls[j].push_back(edge + T / 2);
    }
  return r;
}

double no_error(long, long) { return 0.0; }

// A walk: from a code, a string of u, d and h
std::vector<long> steps(long from, const std::string& moves) {
  std::vector<long> codes{from};
  for (char m : moves) codes.push_back((codes.back() + (m == 'u' ? 1 : m == 'd' ? 159 : 0)) % 160);
  return codes;
}

std::string repeat(char c, int n) { return std::string(static_cast<std::size_t>(n), c); }

// Up from 152 through 0 and 16 to 24 with holds and reversals around 0 and 16, then down to 158
const std::string the_walk = repeat('u', 7) + "uuhhdduuu" + repeat('u', 13) + "uuhhdduuu" + repeat('u', 6) +
                             repeat('d', 26);

const test::Register ideal("rotator: an ideal walk reads no step error, deviation or spread, on every output", [] {
  const auto codes = steps(152, the_walk);
  const auto r = walk(codes, 40 * ps, 100 * ps, no_error, 5 * ps);
  const auto w = meas::measure_rotator_walk(r.ring, r.rises, r.updates, T);
  check(w.outputs_read == 10, "ten outputs read");
  check(w.holds == 4 && w.moving_updates == codes.size() - 5, "four holds, the rest moving");
  check_near(w.dnl_s, 0, 1e-6 * ps, "no step error, the first period's unsettled edges left out");
  check_near(w.inl_s, 0, 1e-6 * ps, "no deviation");
  check_near(w.spread_s, 0, 1e-6 * ps, "no spread over the visits");
  check(w.positions_s.size() == 10 && w.positions_s[3].size() == codes.size(), "a position an output an update");
  check(w.walk_code.back() == 152 + 32 - 26, "the walk's codes unwrapped");
  // every edge read comes a period or more after its word change, and none within 90 ps is: the unsettled
  // edges are in the first period's
  const auto late = walk(codes, 40 * ps, 100 * ps, no_error, 50 * ps);
  check_near(meas::measure_rotator_walk(late.ring, late.rises, late.updates, T).dnl_s, 0, 1e-6 * ps,
             "unsettled edges 50 ps off are not read");
});

const test::Register bow("rotator: a bow of known size reads its step error and deviation both ways", [] {
  // error 1 ps * 4 a (1 - a), a = (c mod 16) / 16: the step error at the segments' ends is 4 ps / 16 (1 - 1/16)
  const auto codes = steps(152, the_walk);
  const auto r = walk(codes, 40 * ps, 100 * ps, [](long c, long) {
    const double a = static_cast<double>(c % 16) / 16;
    return 1 * ps * 4 * a * (1 - a);
  });
  const auto w = meas::measure_rotator_walk(r.ring, r.rises, r.updates, T);
  check_near(w.dnl_s, 4 * ps / 16 * (1 - 1.0 / 16), 0.02 * ps, "step error of the bow's ends");
  check(w.inl_s > 0.4 * ps && w.inl_s < 0.7 * ps, "deviation about half the bow");
  check_near(w.spread_s, 0, 1e-6 * ps, "a bow that depends on the code alone has no spread");
});

const test::Register path("rotator: a position that depends on the path shows as a spread and a step", [] {
  // code 16 reached from 15 sits 0.3 ps later than reached from 17 or held
  const auto codes = steps(152, the_walk);
  const auto r = walk(codes, 40 * ps, 100 * ps, [](long c, long before) {
    return (c == 16 && before == 15) ? 0.3 * ps : 0.0;
  });
  const auto w = meas::measure_rotator_walk(r.ring, r.rises, r.updates, T);
  check_near(w.spread_s, 0.3 * ps, 1e-6 * ps, "0.3 ps between the histories of code 16");
  check(w.spread_code == 16, "at code 16");
  check_near(w.dnl_s, 0.3 * ps, 1e-6 * ps, "the step into 16 from 15 and the one after it 0.3 ps off");
  // a hold at 17 that moves the output (a select moved on the hold) is a spread as well
  const auto held = walk(codes, 40 * ps, 100 * ps, [](long c, long before) {
    return (c == 17 && before == 17) ? 0.25 * ps : 0.0;
  });
  const auto h = meas::measure_rotator_walk(held.ring, held.rises, held.updates, T);
  check_near(h.spread_s, 0.25 * ps, 1e-6 * ps, "a hold that moves the output");
});

const test::Register reads("rotator: a walk fails where an output can't be read or a code jumps", [] {
  const auto codes = steps(152, the_walk);
  auto r = walk(codes, 40 * ps, 100 * ps, no_error);
  auto gap = r;
  // output 4 loses its edges over one update's read period, from 7/8 of a period after its word change
  const double from = gap.updates[20].word_s + 0.875 * T, to = gap.updates[20].word_s + 2 * T;
  auto& edges = gap.rises[4];
  edges.erase(std::remove_if(edges.begin(), edges.end(), [&](double t) { return t >= from && t < to; }),
              edges.end());
  check_throws([&] { meas::measure_rotator_walk(gap.ring, gap.rises, gap.updates, T); }, "an output not read");
  auto short_hold = r;
  short_hold.updates[10].next_s = short_hold.updates[10].word_s + 1.5 * T;
  check_throws([&] { meas::measure_rotator_walk(short_hold.ring, short_hold.rises, short_hold.updates, T); },
               "a code held under two periods");
  auto jump = r;
  jump.updates[12].code = (jump.updates[12].code + 2) % 160;
  check_throws([&] { meas::measure_rotator_walk(jump.ring, jump.rises, jump.updates, T); }, "a code that jumps");
  // a select change's extra period before an update moves nothing
  std::vector<bool> extra(codes.size(), false);
  extra[8] = extra[9] = extra[24] = true;
  const auto slow = walk(codes, 40 * ps, 100 * ps, no_error, 5 * ps, extra);
  const auto w = meas::measure_rotator_walk(slow.ring, slow.rises, slow.updates, T);
  check_near(w.dnl_s, 0, 1e-6 * ps, "three-period updates read as the others");
});

const test::Register drift("rotator: a ring period a little off the line timing's reads every output", [] {
  // The run's ring 0.06 ps a cycle slower than the period the lines were laid out with (as at ss, 2026-12-24),
  // with every output's edge placed in turn at every 2.5 ps of the cycle against the word changes: an edge that
  // falls a whole period after a change comes a hair before it at some update, and each must still be read. The
  // walk is measured with the run's own period, as nskmeas rotator takes it from the ring's edges.
  const auto codes = steps(152, the_walk);
  bool all_read = true;
  double worst_dnl = 0;
  for (int k = 0; k < 100; ++k) {
    const auto r = walk(codes, k * 2.5 * ps, 100 * ps, no_error, 0.0, {}, T + 0.06 * ps);
    try {
      worst_dnl = std::max(worst_dnl, meas::measure_rotator_walk(r.ring, r.rises, r.updates, T + 0.06 * ps).dnl_s);
    } catch (const std::exception&) {
      all_read = false;
    }
  }
  check(all_read, "every output read at every update, wherever its edges fall");
  check(worst_dnl < 0.001 * ps, "no step error from the period's difference: " + std::to_string(worst_dnl / ps) + " ps");
});

const test::Register glitch("rotator: a doubled step and a runt show in the periods and pulses", [] {
  const auto r = walk(steps(159, repeat('u', 33)), 40 * ps, 100 * ps, no_error);
  auto g = meas::measure_rotator_glitch(r.rises, r.falls, r.updates.front().word_s, r.updates.back().word_s, T);
  check_near(g.worst_period_error_s, step, 1e-6 * ps, "one step a period");
  check_near(g.least_pulse_s, T / 2, 2 * step, "half-period pulses");
  auto bad = r;
  bad.rises[3][10] += 3 * ps;
  g = meas::measure_rotator_glitch(bad.rises, bad.falls, bad.updates.front().word_s, bad.updates.back().word_s, T);
  check(g.worst_period_error_s > 2.9 * ps && g.worst_output == 3, "a 3 ps jump on output 3");
  bad = r;
  bad.falls[6][10] += 3 * ps;
  g = meas::measure_rotator_glitch(bad.rises, bad.falls, bad.updates.front().word_s, bad.updates.back().word_s, T);
  check_near(g.worst_period_error_s, step, 1e-6 * ps, "a falling edge's jump leaves the rising periods");
  check(g.worst_fall_period_error_s > 2.9 * ps, "and shows in the falling periods");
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
