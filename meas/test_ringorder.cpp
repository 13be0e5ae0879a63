// Ring start-up order tests
#include <sys/wait.h>

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "ringorder.hpp"
#include "test.hpp"
#include "test_signals.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// Ten phases of period T from first_s, node k at k/10 of the cycle plus its offset
std::vector<std::vector<double>> ring_edges(double first_s, double period_s, std::size_t cycles,
                                            const std::vector<double>& offsets_s = {}) {
  std::vector<std::vector<double>> rises(10);
  for (std::size_t c = 0; c < cycles; ++c)
    for (std::size_t k = 0; k < 10; ++k) {
      const double offset = k < offsets_s.size() ? offsets_s[k] : 0.0;
      rises[k].push_back(first_s + c * period_s + k * period_s / 10 + offset);
    }
  return rises;
}

// Append edges of another stretch to each node
void append(std::vector<std::vector<double>>& rises, const std::vector<std::vector<double>>& more) {
  for (std::size_t k = 0; k < rises.size(); ++k)
    rises[k].insert(rises[k].end(), more[k].begin(), more[k].end());
}

const test::Register settles("ringorder: start after a disordered stretch", [] {
  // Swap n1 and n2 for five cycles, then run in order with n3 5 ps late
  const double period = 250 * ps;
  auto rises = ring_edges(1 * ns, period, 5, {0, 25 * ps, -25 * ps});
  append(rises, ring_edges(1 * ns + 5 * period, period, 20, {0, 0, 0, 5 * ps}));
  meas::RingOrderCriteria criteria;
  criteria.from_s = 0.9 * ns;
  criteria.tolerance = 0.3;
  criteria.hold = 8;
  const auto judgement = meas::judge_ring_order(rises, criteria);
  check(judgement.start_time_s.has_value(), "started");
  check_near(*judgement.start_time_s, 1 * ns + 5 * period, 0.01 * ps, "start at cycle 5");
  check_near(*judgement.period_s, period, 0.01 * ps, "period");
  check_near(*judgement.worst_error, 0.2, 1e-6, "n3 a fifth of a spacing late");
  check(judgement.cycles == 24, "24 cycles, got " + std::to_string(judgement.cycles));
  check(judgement.cycles_in_order == 19, "19 in order, got " +
                                             std::to_string(judgement.cycles_in_order));
});

const test::Register from_time("ringorder: judging starts at from", [] {
  const double period = 200 * ps;
  auto rises = ring_edges(1 * ns, period, 5, {0, 25 * ps, -25 * ps});
  append(rises, ring_edges(1 * ns + 5 * period, period, 20));
  meas::RingOrderCriteria criteria;
  criteria.from_s = 1 * ns + 7.5 * period;
  const auto judgement = meas::judge_ring_order(rises, criteria);
  check(judgement.start_time_s.has_value(), "started");
  check_near(*judgement.start_time_s, 1 * ns + 8 * period, 0.01 * ps, "first edge after from");
  check(judgement.cycles_in_order == judgement.cycles, "every judged cycle in order");
});

const test::Register wrong_modes("ringorder: wrong modes do not start", [] {
  const double period = 250 * ps;
  meas::RingOrderCriteria criteria;

  // Phases in pairs, as a hard-starved ring runs
  auto pairs = ring_edges(1 * ns, period, 20);
  for (std::size_t k = 1; k < 10; k += 2)
    for (auto& edge : pairs[k]) edge += 20 * ps;
  check(!meas::judge_ring_order(pairs, criteria).start_time_s, "pairs");

  // Reversed direction
  auto reversed = ring_edges(1 * ns, period, 20);
  for (std::size_t k = 1; k < 10; ++k)
    for (std::size_t c = 0; c < reversed[k].size(); ++c)
      reversed[k][c] = 1 * ns + c * period + (10 - k) * period / 10;
  check(!meas::judge_ring_order(reversed, criteria).start_time_s, "reversed");

  // Third harmonic: every node twice a node-0 cycle
  auto harmonic = ring_edges(1 * ns, period, 20);
  for (std::size_t k = 1; k < 10; ++k) {
    std::vector<double> doubled;
    for (double edge : harmonic[k]) doubled.insert(doubled.end(), {edge, edge + period / 20});
    harmonic[k] = doubled;
  }
  check(!meas::judge_ring_order(harmonic, criteria).start_time_s, "two edges a cycle");

  // Silent ring
  const std::vector<std::vector<double>> silent(10);
  const auto quiet = meas::judge_ring_order(silent, criteria);
  check(!quiet.start_time_s && quiet.cycles == 0, "silent");
});

const test::Register short_hold("ringorder: too few cycles in order at the end", [] {
  const double period = 250 * ps;
  auto rises = ring_edges(1 * ns, period, 12, {0, 25 * ps, -25 * ps});
  append(rises, ring_edges(1 * ns + 12 * period, period, 8));
  meas::RingOrderCriteria criteria;
  criteria.hold = 8;
  check(!meas::judge_ring_order(rises, criteria).start_time_s, "7 cycles in order, 8 needed");
  criteria.hold = 7;
  check(meas::judge_ring_order(rises, criteria).start_time_s.has_value(), "7 cycles, 7 needed");
});

const test::Register tolerance("ringorder: spacing error beyond the tolerance", [] {
  const double period = 250 * ps;
  meas::RingOrderCriteria criteria;
  criteria.tolerance = 0.3;
  const auto late = ring_edges(1 * ns, period, 20, {0, 0, 0, 0, 0, 0, 0, 0, 0, 10 * ps});
  check(!meas::judge_ring_order(late, criteria).start_time_s, "n9 0.4 spacing late");
  const auto early = ring_edges(1 * ns, period, 20, {0, 0, 0, 0, 0, 0, 0, 0, 0, -7 * ps});
  const auto judgement = meas::judge_ring_order(early, criteria);
  check(judgement.start_time_s.has_value(), "n9 0.28 spacing early");
  check_near(*judgement.worst_error, 0.28, 1e-6, "worst error");
});

const test::Register garbled("ringorder: garbled input fails", [] {
  meas::RingOrderCriteria criteria;
  auto unsorted = ring_edges(1 * ns, 250 * ps, 10);
  std::swap(unsorted[4][2], unsorted[4][3]);
  check_throws([&] { meas::judge_ring_order(unsorted, criteria); }, "unsorted edges");
  check_throws([&] { meas::judge_ring_order({{1 * ns}}, criteria); }, "one phase");
  criteria.hold = 0;
  check_throws([&] { meas::judge_ring_order(ring_edges(1 * ns, 250 * ps, 10), criteria); },
               "zero hold");
});

// Command line: the same start written as waveforms
std::string run(const std::string& arguments, std::string& out) {
  const std::string out_path = test::scratch_file("ringorder.out");
  const std::string command = "'" + test::cli_path() + "' " + arguments + " >'" + out_path +
                              "' 2>/dev/null";
  const int raw = std::system(command.c_str());
  check(raw != -1 && WIFEXITED(raw), "nskmeas did not run");
  std::ifstream file(out_path);
  std::stringstream text;
  text << file.rdbuf();
  out = text.str();
  return std::to_string(WEXITSTATUS(raw));
}

double figure(const std::string& out, const std::string& name) {
  std::istringstream lines(out);
  std::string line, key, equals;
  double value = 0;
  while (std::getline(lines, line)) {
    std::istringstream fields(line);
    if (fields >> key >> equals >> value && key == name && equals == "=") return value;
  }
  throw test::Failure("no figure " + name + " in:\n" + out);
}

const test::Register command_line("ringorder: command line", [] {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const double period = 250 * ps;
  auto rises = ring_edges(1 * ns, period, 4, {0, 25 * ps, -25 * ps});
  append(rises, ring_edges(1 * ns + 4 * period, period, 16));
  std::vector<std::string> names;
  std::vector<test::Pwl> waves;
  for (std::size_t k = 0; k < 10; ++k) {
    names.push_back("v(n" + std::to_string(k) + ")");
    waves.push_back(test::clock_wave(rises[k], period / 2, 10 * ps, 0.7));
  }
  std::vector<const test::Pwl*> pointers;
  for (const auto& wave : waves) pointers.push_back(&wave);
  const auto time = test::uniform_time(7 * ns, 1 * ps);
  std::vector<std::vector<double>> columns;
  for (const auto& wave : waves) columns.push_back(test::sample(wave, time));
  const std::string path = test::scratch_file("ring.txt");
  test::write_wrdata(path, names, time, columns);

  std::string cols;
  for (const auto& name : names) cols += (cols.empty() ? "" : ",") + name;
  std::string out;
  const std::string base = "ringorder --wave '" + path + "' --level 0.35 --from 0.5e-9";
  check(run(base + " --cols '" + cols + "'", out) == "0", "exit status 0");
  check_near(figure(out, "started"), 1, 0, "started");
  check_near(figure(out, "start_ns"), 0.5 + 4 * 0.25, 1e-4, "start_ns from --from");
  check_near(figure(out, "freq_ghz"), 4.0, 1e-4, "frequency");

  // A missing column and a missing option fail
  check(run(base + " --cols 'v(n0),v(n1),v(nx)'", out) == "2", "missing column");
  check(run("ringorder --wave '" + path + "' --level 0.35 --cols '" + cols + "'", out) == "2",
        "missing --from");
  check(run("ringorder --wave '" + path + "x' --level 0.35 --from 0 --cols '" + cols + "'", out) ==
            "2",
        "missing file");
});

}  // namespace
