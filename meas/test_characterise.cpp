// Characterisation measurement tests
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "characterise.hpp"
#include "test.hpp"
#include "test_signals.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

std::vector<meas::Span> spans_from(const std::string& text) {
  std::istringstream input(text);
  return meas::parse_spans(input, "spans");
}

const test::Register span_file("characterise: span file", [] {
  const auto spans = spans_from("# start end\n0 1e-9\n\n  1e-9 2.5e-9\n");
  check(spans.size() == 2, "two spans, got " + std::to_string(spans.size()));
  check_near(spans[1].start_s, 1 * ns, 1e-9 * ps, "second start");
  check_near(spans[1].end_s, 2.5 * ns, 1e-9 * ps, "second end");
  check_throws([] { spans_from("0 1e-9 3\n"); }, "extra field");
  check_throws([] { spans_from("0\n"); }, "missing end");
  check_throws([] { spans_from("0 1e-9x\n"); }, "garbled number");
  check_throws([] { spans_from("2e-9 1e-9\n"); }, "end before start");
  check_throws([] { spans_from("0 2e-9\n1e-9 3e-9\n"); }, "overlap");
  check_throws([] { spans_from("# nothing\n"); }, "no spans");
  check_throws([] { meas::read_spans(test::scratch_file("absent.txt")); }, "missing file");
});

const test::Register span_periods("characterise: one period a span after settling", [] {
  // 250 ps, then 200 ps from a step at 1 ns whose first period is stretched to 300 ps
  std::vector<double> rises{0.1 * ns, 0.35 * ns, 0.6 * ns, 0.85 * ns};
  double t = 1.15 * ns;
  rises.push_back(t);
  for (int n = 0; n < 6; ++n) rises.push_back(t += 200 * ps);
  const std::vector<meas::Span> spans{{0, 1 * ns}, {1 * ns, 2.5 * ns}};

  const auto settled = meas::span_frequencies_hz(rises, spans, 0.2 * ns);
  check(settled.size() == 2, "two frequencies");
  check_near(settled[0] * ns, 4.0, 1e-9, "4 GHz before the step");
  check_near(settled[1] * ns, 5.0, 1e-9, "5 GHz once settled");

  // Without settling the stretched period is taken
  const auto early = meas::span_frequencies_hz(rises, {{0.85 * ns, 2.5 * ns}}, 0.0);
  check_near(early[0] * ns, 1.0 / 0.3, 1e-9, "stretched period without settling");
});

const test::Register span_mean("characterise: mean frequency over every whole period of a span", [] {
  // 250 ps, then 200 ps from a step at 1 ns whose first period is stretched to 300 ps
  std::vector<double> rises{0.1 * ns, 0.35 * ns, 0.6 * ns, 0.85 * ns};
  double t = 1.15 * ns;
  rises.push_back(t);
  for (int n = 0; n < 6; ++n) rises.push_back(t += 200 * ps);
  const auto mean = meas::span_mean_frequencies_hz(rises, {{0, 1 * ns}, {1 * ns, 2.5 * ns}}, 0.2 * ns);
  check(mean.size() == 2, "two frequencies");
  check_near(mean[0] * ns, 4.0, 1e-9, "4 GHz over three periods before the step");
  check_near(mean[1] * ns, 5.0, 1e-9, "5 GHz over five periods once settled");
  // Without settling the stretched period joins the mean: 0.3 + 6 x 0.2 ns over seven periods
  const auto early = meas::span_mean_frequencies_hz(rises, {{0.8 * ns, 2.5 * ns}}, 0.0);
  check_near(early[0] * ns, 7.0 / 1.5, 1e-9, "stretched period without settling");
  check_throws([&] { meas::span_mean_frequencies_hz(rises, {{2.3 * ns, 2.5 * ns}}, 0.0); }, "one edge left");
  check_throws([&] { meas::span_mean_frequencies_hz(rises, {{0, 1 * ns}}, -1 * ps); }, "negative settling");
});

const test::Register span_short("characterise: a span without a whole period fails", [] {
  const std::vector<double> rises{0.1 * ns, 0.35 * ns, 0.6 * ns};
  check_throws([&] { meas::span_frequencies_hz(rises, {{0, 0.5 * ns}}, 0.2 * ns); },
               "second edge past the span");
  check_throws([&] { meas::span_frequencies_hz(rises, {{0.5 * ns, 2 * ns}}, 0.0); },
               "one edge left");
  check_throws([&] { meas::span_frequencies_hz(rises, {{0, 1 * ns}}, -1 * ps); },
               "negative settling");
});

// First-order approach to final_v from start_v, starting at t0_s
std::vector<double> approach(const std::vector<double>& time, double t0_s, double tau_s,
                             double start_v, double final_v) {
  std::vector<double> value;
  for (double t : time)
    value.push_back(t < t0_s ? start_v
                             : final_v + (start_v - final_v) * std::exp(-(t - t0_s) / tau_s));
  return value;
}

const test::Register settle_rising("characterise: settling from below and above", [] {
  const auto time = test::uniform_time(400 * ns, 0.1 * ns);
  const double tau = 20 * ns;
  const double expected = tau * std::log(0.35 / (0.01 * 0.35));

  const auto rising = approach(time, 1 * ns, tau, 0.0, 0.35);
  check_near(meas::settle_time_s(time, rising, 1 * ns, 0.01), expected, 0.2 * ns, "from below");

  // From above the band is entered at the same time
  const auto falling = approach(time, 1 * ns, tau, 0.7, 0.35);
  check_near(meas::settle_time_s(time, falling, 1 * ns, 0.01), expected, 0.2 * ns, "from above");
  check(std::fabs(meas::settle_time_s(time, falling, 1 * ns, 0.02) - expected) > 10 * ns,
        "a wider band settles earlier");
});

const test::Register settle_fails("characterise: settling that can't be measured fails", [] {
  const auto time = test::uniform_time(100 * ns, 0.1 * ns);
  const auto slow = approach(time, 1 * ns, 200 * ns, 0.0, 0.35);
  check_throws([&] { meas::settle_time_s(time, slow, 1 * ns, 0.01); }, "still moving at the end");
  const std::vector<double> zero(time.size(), 0.0);
  check_throws([&] { meas::settle_time_s(time, zero, 1 * ns, 0.01); }, "zero final value");
  check_throws([&] { meas::settle_time_s(time, slow, 200 * ns, 0.01); }, "start past the end");
  check_throws([&] { meas::settle_time_s({0, 1}, {0}, 0, 0.01); }, "unequal lengths");
  check_throws([&] { meas::settle_time_s(time, slow, 1 * ns, 0.0); }, "zero tolerance");
});

// Run nskmeas; returns its exit status and standard output
int run_tool(const std::string& arguments, std::string& out) {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const std::string out_path = test::scratch_file("characterise.out");
  const std::string command =
      "'" + test::cli_path() + "' " + arguments + " >'" + out_path + "' 2>/dev/null";
  const int raw = std::system(command.c_str());
  check(raw != -1 && WIFEXITED(raw), "nskmeas did not run");
  std::ifstream file(out_path);
  std::stringstream text;
  text << file.rdbuf();
  out = text.str();
  return WEXITSTATUS(raw);
}

const test::Register cli_spans("characterise: spans and settle commands", [] {
  // Write a 4 GHz then 5 GHz square wave and its spans
  std::vector<double> rises = test::regular_edges(0.1 * ns, 250 * ps, 4);
  for (double t = 1.1 * ns; t < 2.4 * ns; t += 200 * ps) rises.push_back(t);
  const auto clock = test::clock_wave(rises, 100 * ps, 10 * ps, 0.7);
  const auto time = test::uniform_time(2.5 * ns, 1 * ps);
  const auto value = test::sample(clock, time);
  const std::string wave = test::scratch_file("spans.txt");
  {
    std::ofstream file(wave);
    file << "time v(n0) v(slow)\n";
    file.precision(12);
    for (std::size_t k = 0; k < time.size(); ++k)
      file << time[k] << ' ' << value[k] << ' ' << 0.35 * (1 - std::exp(-time[k] / (0.2 * ns)))
           << '\n';
  }
  const std::string spans = test::scratch_file("spans.in");
  std::ofstream(spans) << "0 1e-9\n1e-9 2.5e-9\n";

  std::string out;
  check(run_tool("spans --wave '" + wave + "' --col 'v(n0)' --level 0.35 --spans '" + spans +
                     "' --settle 5e-11",
                 out) == 0,
        "spans runs");
  check(out == "span,freq_ghz\n0,4\n1,5\n", "spans table, got:\n" + out);
  check(run_tool("spans --wave '" + wave + "' --col 'v(n9)' --level 0.35 --spans '" + spans + "'",
                 out) == 2,
        "missing column fails");

  check(run_tool("settle --wave '" + wave + "' --col 'v(slow)' --from 0 --tol 0.01", out) == 0,
        "settle runs");
  std::istringstream line(out);
  std::string name, equals;
  double value_ns = 0;
  check(static_cast<bool>(line >> name >> equals >> value_ns) && name == "settle_ns",
        "settle_ns printed, got: " + out);
  check_near(value_ns, 0.2 * std::log(100.0), 0.01, "settle time in ns");
});

}  // namespace
