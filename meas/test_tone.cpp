// Tone fit tests: peak time deviation of a clock's edges at a supply tone
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "test.hpp"
#include "test_signals.hpp"
#include "tone.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double two_pi = 6.283185307179586;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double f_tone = 200e6;

// Rising edges of a clock of the given period from first_s to end_s, each moved by
// peak cos(w_tone t - phase) and by a frequency drift (a quadratic in time)
std::vector<double> modulated_edges(double period_s, double peak_s, double phase_deg, double end_s,
                                    double first_s = 0.0137 * ns, double tone_hz = f_tone,
                                    double drift_per_s = 0.0) {
  std::vector<double> edges;
  const double phase = phase_deg * two_pi / 360;
  for (double nominal = first_s; nominal < end_s; nominal += period_s)
    edges.push_back(nominal + peak_s * std::cos(two_pi * tone_hz * nominal - phase) +
                    drift_per_s * nominal * nominal);
  return edges;
}

const test::Register known("tone: peak deviation, phase and mean period of a modulated clock", [] {
  // 4 GHz clock, 0.3 ps peak at 200 MHz and 40 degrees; six tone periods from 2.5 ns
  const auto edges = modulated_edges(250 * ps, 0.3 * ps, 40, 40 * ns);
  const double from = 2.5 * ns;
  const meas::ToneFit fit = meas::fit_tone(edges, f_tone, from, 6);
  check_near(fit.peak_s, 0.3 * ps, 0.001 * ps, "0.3 ps peak");
  check_near(fit.period_s, 250 * ps, 1e-6 * ps, "mean period");
  const double expected = std::remainder(40 - 360 * f_tone * from, 360.0);
  check_near(std::remainder(fit.phase_rad * 360 / two_pi - expected, 360.0), 0, 0.5, "phase from the start");
  check_near(fit.rms_s, 0, 0.001 * ps, "nothing left over but the tone's own edge shift in its argument");
  check(fit.edges == 120, "120 edges in 30 ns at 4 GHz, got " + std::to_string(fit.edges));
  // a clock off 4 GHz by a fifth of a percent (a line) reads the same deviation
  const auto off = modulated_edges(250.5 * ps, 0.3 * ps, 40, 40 * ns);
  check_near(meas::fit_tone(off, f_tone, from, 6).peak_s, 0.3 * ps, 0.001 * ps, "off-frequency clock");
});

const test::Register factor_of_two("tone: a factor of 2, a peak-to-peak and a wrong frequency show", [] {
  const double one = meas::fit_tone(modulated_edges(250 * ps, 0.2 * ps, 0, 40 * ns), f_tone, 3 * ns, 6).peak_s;
  const double two = meas::fit_tone(modulated_edges(250 * ps, 0.4 * ps, 0, 40 * ns), f_tone, 3 * ns, 6).peak_s;
  check_near(one, 0.2 * ps, 0.001 * ps, "0.2 ps");
  check_near(two / one, 2, 0.005, "twice the deviation reads twice");
  // the peak-to-peak of the edge deviation would read 0.4 ps for the 0.2 ps sinusoid
  check(std::fabs(one - 0.4 * ps) > 0.1 * ps, "peak, not peak to peak");
  // the same deviation at 100 MHz, asked at 200 MHz, reads nearly nothing
  const auto slow = modulated_edges(250 * ps, 0.2 * ps, 0, 40 * ns, 0.0137 * ns, 100e6);
  check(meas::fit_tone(slow, f_tone, 3 * ns, 6).peak_s < 0.02 * ps, "a tone at another frequency");
  // an inverted tone reads the same peak, half a turn away
  const double plus = meas::fit_tone(modulated_edges(250 * ps, 0.2 * ps, 0, 40 * ns), f_tone, 3 * ns, 6).phase_rad;
  const double minus = meas::fit_tone(modulated_edges(250 * ps, 0.2 * ps, 180, 40 * ns), f_tone, 3 * ns, 6).phase_rad;
  check_near(std::fabs(std::remainder(plus - minus, two_pi)), two_pi / 2, 0.01, "inverted tone");
});

const test::Register drift("tone: a drifting clock is not a tone", [] {
  // A frequency drift of 0.1 % over 30 ns (a rail still settling) leaves a quadratic that the line does not
  // take: it shows in the rms, and the fit of a clean clock has none
  const auto drifting = modulated_edges(250 * ps, 0.2 * ps, 0, 40 * ns, 0.0137 * ns, f_tone, 5e-4 / (30 * ns));
  const meas::ToneFit fit = meas::fit_tone(drifting, f_tone, 3 * ns, 6);
  check(fit.rms_s > 0.5 * ps, "drift left in the rms");
  check(meas::fit_tone(modulated_edges(250 * ps, 0.2 * ps, 0, 40 * ns), f_tone, 3 * ns, 6).rms_s < 0.001 * ps,
        "clean clock");
});

const test::Register bad_input("tone: bad input fails", [] {
  const auto edges = modulated_edges(250 * ps, 0.2 * ps, 0, 20 * ns);
  check_throws([&] { meas::fit_tone(edges, f_tone, 3 * ns, 6); }, "periods past the last edge");
  check_throws([&] { meas::fit_tone(edges, f_tone, 3 * ns, 0); }, "no period");
  check_throws([&] { meas::fit_tone(edges, 0, 3 * ns, 1); }, "no frequency");
  check_throws([&] { meas::fit_tone(edges, f_tone, NAN, 1); }, "start not a number");
  check_throws([&] { meas::fit_tone({}, f_tone, 0, 1); }, "no edges");
  // a 1 GHz clock has five edges a 200 MHz period; asked at 300 MHz it has under four
  const auto slow = modulated_edges(1 * ns, 0.2 * ps, 0, 40 * ns);
  check_throws([&] { meas::fit_tone(slow, 300e6, 3 * ns, 6); }, "too few edges a tone period");
  // a lost edge moves every later edge by a period off the line
  auto lost = modulated_edges(250 * ps, 0.2 * ps, 0, 40 * ns);
  lost.erase(lost.begin() + 60);
  check_throws([&] { meas::fit_tone(lost, f_tone, 3 * ns, 6); }, "lost edge");
  // a clock that stops halfway leaves the later periods without edges
  auto stopped = modulated_edges(250 * ps, 0.2 * ps, 0, 18 * ns);
  check_throws([&] { meas::fit_tone(stopped, f_tone, 3 * ns, 6); }, "stopped clock");
  auto backwards = modulated_edges(250 * ps, 0.2 * ps, 0, 40 * ns);
  std::swap(backwards[10], backwards[11]);
  check_throws([&] { meas::fit_tone(backwards, f_tone, 3 * ns, 6); }, "edges out of order");
});

// Run nskmeas; returns its exit status and standard output
int run_tool(const std::string& arguments, std::string& out) {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const std::string out_path = test::scratch_file("tone.out");
  const std::string command = "'" + test::cli_path() + "' " + arguments + " >'" + out_path + "' 2>/dev/null";
  const int raw = std::system(command.c_str());
  check(raw != -1 && WIFEXITED(raw), "nskmeas did not run");
  std::ifstream file(out_path);
  std::stringstream text;
  text << file.rdbuf();
  out = text.str();
  return WEXITSTATUS(raw);
}

double printed(const std::string& out, const std::string& name) {
  std::istringstream lines(out);
  std::string key, equals;
  double value = 0;
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream fields(line);
    if (fields >> key >> equals >> value && key == name && equals == "=") return value;
  }
  throw test::Failure("no " + name + " in:\n" + out);
}

const test::Register cli("tone: the command on a written wave", [] {
  // A 4 GHz clock with 0.5 ps peak at 200 MHz, 25 ps edges, written every 1 ps for 36 ns
  const auto edges = modulated_edges(250 * ps, 0.5 * ps, 0, 36 * ns, 0.1 * ns);
  const test::Pwl clock = test::clock_wave(edges, 125 * ps, 25 * ps, 0.6);
  const auto time = test::uniform_time(36 * ns, 1 * ps);
  const std::string wave = test::scratch_file("tone.txt");
  test::write_wrdata(wave, {"v(n0)"}, time, {test::sample(clock, time)});
  std::string out;
  const std::string base = "tone --wave '" + wave + "' --col 'v(n0)' --level 0.3 --freq-hz 200e6";
  check(run_tool(base + " --from 2.5e-9 --periods 6", out) == 0, "exit status");
  check_near(printed(out, "tone_peak_ps"), 0.5, 0.01, "0.5 ps peak");
  check_near(printed(out, "tone_freq_ghz"), 4.0, 1e-5, "4 GHz");
  check_near(printed(out, "tone_edges"), 120, 0, "edges");
  check_near(printed(out, "tone_periods"), 6, 0, "periods");
  check(run_tool(base + " --from 2.5e-9 --periods 7", out) == 2, "periods past the wave's end");
  check(run_tool(base + " --from 2.5e-9", out) == 2, "no period count");
  check(run_tool("tone --wave '" + wave + "' --col 'v(n9)' --level 0.3 --freq-hz 200e6 --from 2.5e-9 --periods 6",
                 out) == 2, "missing column");
  check(run_tool("tone --wave '" + test::scratch_file("absent.txt") +
                     "' --col 'v(n0)' --level 0.3 --freq-hz 200e6 --from 2.5e-9 --periods 6", out) == 2,
        "missing file");
  const std::string garbled = test::scratch_file("tone_garbled.txt");
  std::ofstream(garbled) << " time v(n0)\n0 0\n1e-12 0.6x\n2e-12 0\n";
  check(run_tool("tone --wave '" + garbled + "' --col 'v(n0)' --level 0.3 --freq-hz 200e6 --from 0 --periods 1",
                 out) == 2, "garbled wave");
});

}  // namespace
