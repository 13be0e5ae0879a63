// Tests of the rotator's spacing from per-device sensitivities
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "rot_spacing.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double ps = 1e-12;

// A deck log: nominal edges at 100, 350, 600, 850 and 1100 ps; each other run moves them as given
std::string deck_log() {
  std::ostringstream log;
  const auto run = [&](const std::string& head, const std::vector<double>& moves_ps) {
    log << "x1 = 1.0e-10\n" << "sens " << head << "\n";
    for (std::size_t k = 0; k < 5; ++k)
      log << "e" << k + 1 << " = " << (100.0 + 250.0 * static_cast<double>(k) + moves_ps[k]) * 1e-12 << "\n";
  };
  run("nominal - 0", {0, 0, 0, 0, 0});
  run("shift_a - 1e-12", {1, 1.0, 0.4, 0.0, 0.4});
  run("shift_b - 1e-12", {0, 0.0, 0.6, 1.0, 0.6});
  // the selected input's data NMOS: 0.2 ps at 10 mV on side A at codes 0 and mid
  run("moved xcell.xma0.nd_n 0.01", {0, 0.2, 0.1, 0.0, 0.0});
  run("moved xcell.xma1.nd_n 0.01", {0, 0.0, 0.0, 0.0, 0.1});
  run("moved xbufa.nin_n 0.01", {0, 0.3, 0.15, 0.0, 0.15});
  return log.str();
}

const test::Register parse("rot-sens: log runs, their edges and sensitivities", [] {
  std::istringstream log(deck_log());
  const auto runs = meas::parse_sens_log(log, "deck.log", 5);
  check(runs.size() == 6, "six runs");
  check(runs[3].device == "xcell.xma0.nd_n", "device path");
  const auto classes = meas::cell_sensitivity(runs, {{"0", 1}, {"mid", 2}, {"16", 3}, {"check", 4}}, 5 * ps);
  check_near(classes.at("0").gain_a, 1.0, 1e-9, "gain A at 0");
  check_near(classes.at("mid").gain_a, 0.4, 1e-9, "gain A at mid");
  check_near(classes.at("mid").gain_b, 0.6, 1e-9, "gain B at mid");
  check_near(classes.at("0").s_per_v.at("xcell.xma0.nd_n"), 0.2 * ps / 0.01, 1e-18, "S at code 0");
  check_near(classes.at("mid").s_per_v.at("xcell.xma0.nd_n"), 0.1 * ps / 0.01, 1e-18, "S at mid");
  // at code 40 input 1 is selected: its 0.1 ps against input 0's 0.1 ps at mid, and input 0 idle (0) against
  // input 1 idle at mid (0); the buffer 0.15 against 0.15
  const double worst = meas::symmetry_error_s(classes.at("mid"), classes.at("check"), [](const std::string&) { return 0.01; });
  check_near(worst, 0.0, 1e-18, "symmetric deck");
});

const test::Register refuse("rot-sens: a log cut short or a run that moved too far is refused", [] {
  std::istringstream cut("sens nominal - 0\ne1 = 1e-10\n");
  check_throws([&] { meas::parse_sens_log(cut, "cut.log", 2); }, "missing edge");
  std::istringstream order("sens nominal - 0\ne2 = 1e-10\ne1 = 2e-10\n");
  check_throws([&] { meas::parse_sens_log(order, "order.log", 2); }, "edges out of order");
  std::istringstream log(deck_log());
  const auto runs = meas::parse_sens_log(log, "deck.log", 5);
  check_throws([&] { meas::cell_sensitivity(runs, {{"0", 1}}, 0.25 * ps); }, "a move over the bound");
  check_throws([&] { meas::code_class({5, "0000000000011111", 0, 0}); }, "a word outside the classes");
});

// Every seed's ring spacings even: the outputs' spacings carry only the devices' moves
const test::Register known("rot-sens: one device of cell 3 and one buffer move known spacings", [] {
  meas::ClassSensitivity sens;
  sens.gain_a = 0.5;
  sens.gain_b = 0.5;
  const std::vector<std::string> cell = {"xma0.nd_n", "xma1.nd_n", "xleg0.xto_a.nn", "xleg9.xto_a.nn"};
  const std::vector<std::string> buffer = {"nin_n"};
  const std::vector<std::string> sampler = {"nm0", "nm1"};
  sens.s_per_v = {{"xcell.xma0.nd_n", 10 * ps}, {"xcell.xma1.nd_n", 1 * ps}, {"xcell.xleg0.xto_a.nn", 0.0},
                  {"xcell.xleg8.xto_a.nn", 0.0}, {"xbufa.nin_n", 20 * ps}, {"xbufb.nin_n", 30 * ps},
                  {"xsample.nm0", 0.0}};
  meas::SpacingRow ring;
  ring.seed = 7;
  ring.period_ps = 250.0;
  ring.spacing_ps.assign(10, 25.0);
  // code 8's state: word 00FF, sa = sb = 0; cell 3 mixes ph3 (A) and ph4 (B)
  const meas::RotState state{8, "0000000011111111", 0, 0};
  const auto draw = [](const std::string& path) {
    if (path == "n.xrot.xcell3.xma0.nd_n") return 0.01;   // 0.1 ps later
    if (path == "n.xrot.xcell3.xma1.nd_n") return -0.02;  // idle input: -0.02 ps
    if (path == "n.xphbuf.xphase4.nin_n") return 0.005;   // B of cell 3 (+0.15 ps) and A of cell 4 (+0.1 ps)
    return 0.0;
  };
  const auto out = meas::rotated_spacing(ring, state, sens, cell, buffer, sampler, draw);
  check(out.omitted == 1, "one sampler device left");
  check_near(out.row.spacing_ps[2], 25.0 + 0.1 - 0.02 + 0.15, 1e-9, "spacing 2 (cell 2 to 3)");
  check_near(out.row.spacing_ps[3], 25.0 - (0.1 - 0.02 + 0.15) + 0.1, 1e-9, "spacing 3 (cell 3 to 4)");
  check_near(out.row.spacing_ps[4], 25.0 - 0.1, 1e-9, "spacing 4");
  double sum = 0.0;
  for (double s : out.row.spacing_ps) sum += s;
  check_near(sum, 250.0, 1e-9, "the spacings add to the period");
  // a ring node 1 ps late at ph5 moves cell 4 (B) and cell 5 (A) by half each
  ring.spacing_ps[4] = 26.0;
  ring.spacing_ps[5] = 24.0;
  const auto late = meas::rotated_spacing(ring, state, sens, cell, buffer, sampler, [](const std::string&) { return 0.0; });
  check_near(late.row.spacing_ps[3], 25.5, 1e-9, "cell 3 to 4 with ph5 late");
  check_near(late.row.spacing_ps[4], 25.0, 1e-9, "cell 4 to 5 with ph5 late");
  check_near(late.row.spacing_ps[5], 24.5, 1e-9, "cell 5 to 6 with ph5 late");
  // a word that splits a half of the legs is refused
  check_throws([&] { meas::rotated_spacing(ring, {9, "0000000111111111", 0, 0}, sens, cell, buffer, sampler, draw); },
               "split legs");
});

const test::Register fourier("periodic-source: the series of a known wave", [] {
  std::vector<double> t, v;
  const double period = 250 * ps;
  for (int n = 0; n <= 2000; ++n) {
    t.push_back(n * 0.5 * ps);
    v.push_back(0.35 + 0.3 * std::sin(6.283185307179586 * t.back() / period) +
                0.05 * std::cos(3 * 6.283185307179586 * t.back() / period));
  }
  const auto series = meas::fourier_series(t, v, 100 * ps, period, 5);
  check_near(series.mean, 0.35, 1e-6, "mean");
  // the series' time starts at 100 ps, 0.4 of a period later
  check_near(series.value(37 * ps), v[(100 + 37) * 2], 1e-5, "value inside the period");
  check_near(series.value(37 * ps + period), v[(100 + 37) * 2], 1e-5, "value a period on");
  check_throws([&] { meas::fourier_series(t, v, 900 * ps, period, 5); }, "a period past the waveform");
});

}  // namespace
