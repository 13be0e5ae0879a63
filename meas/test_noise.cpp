// Loop noise measurement tests
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "noise.hpp"
#include "test.hpp"
#include "waveform.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;

constexpr double ps = 1e-12;
constexpr double ref_hz = 250e6;
const double pi = std::acos(-1.0);

// A device's amplitude density against frequency
using Density = std::function<double(double)>;

struct Device {
  std::string name;  // without onoise_
  Density density;
};

// Write a noise1 sweep as ngspice's wrdata does: frequency twice, then each device's total
// with two generators (the total's square split 3:1), then onoise_spectrum
std::string noise_text(const std::vector<double>& freq_hz, const std::vector<Device>& devices,
                       double spectrum_scale = 1.0) {
  std::ostringstream text;
  text.precision(12);
  text << "frequency frequency inoise_spectrum";
  for (const auto& device : devices)
    text << " onoise_" << device.name << " onoise_" << device.name << "_id onoise_" << device.name
         << "_1overf";
  text << " onoise_spectrum\n";
  for (double f : freq_hz) {
    double power = 0.0;
    text << f << ' ' << f << " 1e-9";
    for (const auto& device : devices) {
      const double value = device.density(f);
      power += value * value;
      text << ' ' << value << ' ' << value * std::sqrt(0.75) << ' ' << value * 0.5;
    }
    text << ' ' << std::sqrt(power) * spectrum_scale << '\n';
  }
  return text.str();
}

meas::NoiseSweep sweep_from(const std::string& text) {
  std::istringstream input(text);
  return meas::parse_noise(input, "noise");
}

std::vector<double> log_grid(double low, double high, int per_decade) {
  std::vector<double> grid;
  const int points = static_cast<int>(std::lround(std::log10(high / low) * per_decade));
  for (int k = 0; k <= points; ++k) grid.push_back(low * std::pow(10.0, double(k) / per_decade));
  return grid;
}

Density flat(double value) {
  return [value](double) { return value; };
}

// One-pole (Lorentzian) PSD s0 / (1 + (f/fc)^2), as an amplitude density
Density one_pole(double s0, double corner_hz) {
  return [=](double f) { return std::sqrt(s0 / (1.0 + (f / corner_hz) * (f / corner_hz))); };
}

// Sum over all integers k of s0 / (1 + ((f + k r)/fc)^2), in closed form
double folded_one_pole(double s0, double corner_hz, double f) {
  const double a = corner_hz / ref_hz;
  return s0 * pi * a * std::sinh(2 * pi * a) /
         (std::cosh(2 * pi * a) - std::cos(2 * pi * f / ref_hz));
}

const test::Register parse_sweep("noise: a noise1 sweep is read, a bad one fails", [] {
  const auto grid = log_grid(1e3, 1e6, 10);
  const auto sweep = sweep_from(noise_text(grid, {{"n.xcp.na", flat(2e-12)}}));
  check(sweep.freq_hz.size() == grid.size(), "31 frequencies");
  check(meas::noise_devices(sweep) == std::vector<std::string>{"n.xcp.na"}, "one device");
  check_throws([] { sweep_from("time v(a)\n1 2\n2 3\n"); }, "not a noise sweep");
  check_throws([] { sweep_from("frequency onoise_spectrum\n1e3 1e-9\n1e4 1x\n"); }, "garbled");
  check_throws([] { sweep_from("frequency onoise_spectrum\n1e4 1e-9\n1e3 1e-9\n"); }, "decreasing");
  check_throws([] { sweep_from("frequency onoise_spectrum\n1e3 1e-9\n1e4\n"); }, "short row");
  check_throws([] { sweep_from("frequency onoise_spectrum\n1e3 1e-9\n"); }, "one row");
  check_throws([] { meas::read_noise(test::scratch_file("absent.noise")); }, "missing file");
});

const test::Register select_devices("noise: devices are picked by instance and checked", [] {
  const auto grid = log_grid(1e3, 1e6, 10);
  const std::vector<Device> devices{{"n.xcp.na", flat(3e-12)},
                                    {"n.xcp.xservo.nb", flat(4e-12)},
                                    {"n.xbias.ncore", flat(1e-12)},
                                    {"rref", flat(2e-12)}};
  const auto sweep = sweep_from(noise_text(grid, devices));
  check_near(meas::selected_psd(sweep, {"xcp."})[5], 25e-24, 1e-30, "pump: 9 + 16");
  check_near(meas::selected_psd(sweep, {"xbias."})[5], 1e-24, 1e-30, "bias alone");
  check_near(meas::selected_psd(sweep, {"rref", "xbias."})[5], 5e-24, 1e-30, "two selectors");
  check_near(meas::selected_psd(sweep, {"xcp.xservo."})[0], 16e-24, 1e-30, "nested instance");
  check_throws([&] { meas::selected_psd(sweep, {"xlpf."}); }, "selector matching nothing");
  check_throws([&] { meas::selected_psd(sweep, {}); }, "no selector");
  const auto short_sum = sweep_from(noise_text(grid, devices, 1.01));
  check_throws([&] { meas::selected_psd(short_sum, {"xcp."}); }, "totals not making the spectrum");
  check_throws([&] { meas::selected_psd(sweep_from("frequency onoise_spectrum\n1e3 1\n1e4 1\n"), {"x"}); },
               "no device columns");
});

const test::Register grid("noise: the table grid is 1 kHz to 1 GHz, 10 a decade", [] {
  const auto grid = meas::table_grid_hz();
  check(grid.size() == 61, "61 points");
  check_near(grid[30], 1e6, 1e-3, "1 MHz at row 30");
  check_near(grid.back(), 1e9, 1.0, "1 GHz last");
  meas::check_table_grid(log_grid(1e3, 1e9, 10), "same grid");
  check_throws([] { meas::check_table_grid(log_grid(1e3, 1e8, 10), "short"); }, "short grid");
  check_throws([] { meas::check_table_grid(log_grid(1e2, 1e8, 10), "shifted"); }, "shifted grid");
});

const test::Register fold_white("noise: a sampled one-pole noise folds into the band", [] {
  const auto sweep = log_grid(1e3, 1e15, 10);
  const double s0 = 1e-15;
  for (double corner : {10e9, 0.2 * ref_hz}) {
    std::vector<double> psd;
    for (double f : sweep) psd.push_back(s0 / (1.0 + (f / corner) * (f / corner)));
    const std::vector<double> out{1e4, 1e6, 30e6, 100e6};
    const auto folded = meas::folded_psd(sweep, psd, ref_hz, out);
    for (std::size_t k = 0; k < out.size(); ++k) {
      const double expected = folded_one_pole(s0, corner, out[k]);
      check_near(folded[k] / expected, 1.0, 0.02,
                 "folded at " + std::to_string(out[k]) + " Hz, corner " + std::to_string(corner));
    }

    // The band 0 to half the rate holds the whole variance
    check_near(meas::integrated_psd(sweep, psd) / (s0 * pi * corner / 2), 1.0, 0.01, "variance");
  }

  // A sweep that stops while the noise is still flat fails
  std::vector<double> still_flat(sweep.size(), s0);
  check_throws([&] { meas::folded_psd(sweep, still_flat, ref_hz, {1e6}); }, "no roll-off");
  check_throws([&] { meas::folded_psd(sweep, still_flat, 0.0, {1e6}); }, "zero rate");
  std::vector<double> negative(sweep.size(), s0);
  negative[3] = -1e-20;
  check_throws([&] { meas::integrated_psd(sweep, negative); }, "negative PSD");
});

const test::Register fold_flicker("noise: flicker below the rate is not folded", [] {
  // 1/f to 1 MHz corner, then one pole at 10 GHz: in band the 1/f part stands alone
  const auto sweep = log_grid(1e3, 1e15, 10);
  std::vector<double> psd;
  for (double f : sweep) psd.push_back(1e-12 / f / (1.0 + (f / 10e9) * (f / 10e9)));
  const auto folded = meas::folded_psd(sweep, psd, ref_hz, {1e4, 1e5});
  check_near(folded[0] / (1e-12 / 1e4), 1.0, 0.01, "1/f at 10 kHz");
  check_near(folded[1] / (1e-12 / 1e5), 1.0, 0.05, "1/f at 100 kHz, images small");
});

// Waveform with a 10 ps rising ramp at 100 ps and a 20 ps falling then rising pair at 300 ps
std::vector<std::pair<double, double>> ramps() {
  return {{0, 0}, {95 * ps, 0}, {105 * ps, 0.7}, {290 * ps, 0.7}, {310 * ps, 0},
          {400 * ps, 0}, {420 * ps, 0.7}, {500 * ps, 0.7}};
}

const test::Register slope_edges("noise: edge slope of the chosen edge", [] {
  std::vector<double> time, value;
  const auto corners = ramps();
  for (double t = 0; t <= 500 * ps; t += 0.5 * ps) {
    std::size_t i = 0;
    while (i + 2 < corners.size() && corners[i + 1].first <= t) ++i;
    const auto& a = corners[i];
    const auto& b = corners[i + 1];
    value.push_back(a.second + (b.second - a.second) * (t - a.first) / (b.first - a.first));
    time.push_back(t);
  }
  check_near(meas::edge_slope_v_per_s(time, value, 0.35, 0.07, true, 0) * ps, 0.07, 1e-6,
             "first rise, 0.07 V/ps");
  check_near(meas::edge_slope_v_per_s(time, value, 0.35, 0.07, false, 0) * ps, 0.035, 1e-6,
             "fall, 0.035 V/ps");
  check_near(meas::edge_slope_v_per_s(time, value, 0.35, 0.07, true, 200 * ps) * ps, 0.035, 1e-6,
             "second rise after 200 ps");
  check_throws([&] { meas::edge_slope_v_per_s(time, value, 0.35, 0.07, true, 450 * ps); },
               "no edge after 450 ps");
  check_throws([&] { meas::edge_slope_v_per_s(time, value, 0.35, 0.5, true, 0); },
               "span past the rails");
});

const test::Register stage_reader("noise: stage file of switching points and held nodes", [] {
  std::istringstream good(
      "# name file slope selectors [current half_swing]\n"
      "\n"
      "a a.noise 5e10 xdrv.\n"
      "q q.noise 8e10 xq.nq_,xq.nrst_q 3e-05 0.35\n");
  const auto stages = meas::parse_timing_stages(good, "stages");
  check(stages.size() == 2, "two stages");
  check(!stages[0].held() && stages[0].selectors == std::vector<std::string>{"xdrv."}, "a switching point");
  check(stages[1].held() && stages[1].selectors.size() == 2, "a held node with two selectors");
  check_near(stages[1].held_current_a, 3e-5, 1e-18, "held current");
  check_near(stages[1].half_swing_v, 0.35, 1e-12, "half swing");
  for (const char* text : {"a a.noise 5e10\n", "a a.noise fast xdrv.\n", "a a.noise -5e10 xdrv.\n",
                           "a a.noise 5e10 xdrv. 3e-5\n", "a a.noise 5e10 xdrv. 0 0.35\n",
                           "a a.noise 5e10 xdrv. 3e-5 half\n", "a a.noise 5e10 , \n",
                           "a a.noise 5e10 xdrv. 3e-5 0.35 extra\n", "# only a comment\n"}) {
    std::istringstream bad(text);
    check_throws([&] { meas::parse_timing_stages(bad, "stages"); }, std::string("refused: ") + text);
  }
  check_throws([] { meas::read_timing_stages(test::scratch_file("no_such_stages.txt")); }, "missing file");

  // A weight as the last field, after a switching point or a held node
  std::istringstream weighted(
      "a a.noise 5e10 xdrv. weight=0.5\n"
      "q q.noise 8e10 xq. 3e-05 0.35 weight=0.25\n"
      "b b.noise 5e10 xdrv.\n");
  const auto w = meas::parse_timing_stages(weighted, "stages");
  check(w.size() == 3 && !w[0].held() && w[1].held(), "weighted stages of both kinds");
  check_near(w[0].weight, 0.5, 1e-15, "a switching point's weight");
  check_near(w[1].weight, 0.25, 1e-15, "a held node's weight");
  check_near(w[2].weight, 1.0, 1e-15, "weight 1 when none is given");
  for (const char* text : {"a a.noise 5e10 xdrv. weight=\n", "a a.noise 5e10 xdrv. weight=-1\n",
                           "a a.noise 5e10 xdrv. weight=half\n", "a a.noise 5e10 xdrv. weight=0\n",
                           "a a.noise 5e10 xdrv. 3e-5 weight=0.5\n", "a a.noise 5e10 weight=0.5\n"}) {
    std::istringstream bad(text);
    check_throws([&] { meas::parse_timing_stages(bad, "stages"); }, std::string("refused: ") + text);
  }
});

const test::Register held_timing("noise: a held node's timing is its noise charge over the discharge", [] {
  // White current noise S into a node discharged at I from the rail to mid-rail: the edge's variance is
  // S tau / (2 I^2) with tau = half_swing / slope, and the sampled sequence is white at S tau / (I^2 f_ref)
  const double s = 4e-24, current = 30e-6, slope = 8e10, half = 0.35, tau = half / slope;
  meas::TimingStage stage;
  stage.name = "q";
  stage.slope_v_per_s = slope;
  stage.held_current_a = current;
  stage.half_swing_v = half;
  const auto sweep = log_grid(1e3, 1e15, 10);
  const auto timing = meas::edge_timing_psd(stage, sweep, std::vector<double>(sweep.size(), s));
  check_near(timing.front() / (s * tau * tau / (current * current)), 1.0, 1e-9, "low-frequency value");
  const double variance = meas::integrated_psd(sweep, timing);
  check_near(variance / (s * tau / (2 * current * current)), 1.0, 0.01, "variance of one edge");
  const auto folded = meas::folded_psd(sweep, timing, ref_hz, {1e5, 1e7});
  for (double value : folded)
    check_near(value / (s * tau / (current * current * ref_hz)), 1.0, 0.01, "sampled white level");

  // At a switching point the same sweep reads as a voltage over the slope squared
  stage.held_current_a = 0.0;
  const auto voltage = meas::edge_timing_psd(stage, sweep, std::vector<double>(sweep.size(), s));
  check_near(voltage[5] / (s / (slope * slope)), 1.0, 1e-12, "switching point");

  // A weight scales the timing's PSD by its square, at a switching point and at a held node
  stage.weight = 0.5;
  const auto halved = meas::edge_timing_psd(stage, sweep, std::vector<double>(sweep.size(), s));
  check_near(halved[5] / voltage[5], 0.25, 1e-12, "a switching point at weight 0.5");
  stage.held_current_a = current;
  const auto held_halved = meas::edge_timing_psd(stage, sweep, std::vector<double>(sweep.size(), s));
  check_near(held_halved.front() / timing.front(), 0.25, 1e-12, "a held node at weight 0.5");
  stage.held_current_a = 0.0;
  stage.weight = 1.0;
  check_throws([&] { meas::edge_timing_psd(stage, sweep, {s}); }, "lengths differ");
});

// Run nskmeas; returns its exit status, figures and standard output
int run_tool(const std::string& arguments, std::map<std::string, double>& figures) {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const std::string out_path = test::scratch_file("noise.out");
  const int raw = std::system(
      ("'" + test::cli_path() + "' " + arguments + " >'" + out_path + "' 2>/dev/null").c_str());
  check(raw != -1 && WIFEXITED(raw), "nskmeas did not run");
  std::ifstream file(out_path);
  std::string name, equals;
  double value = 0;
  figures.clear();
  while (file >> name >> equals >> value)
    if (equals == "=") figures[name] = value;
  return WEXITSTATUS(raw);
}

const test::Register cli_slope("noise: slope command", [] {
  const std::string wave = test::scratch_file("slope.txt");
  {
    std::ofstream file(wave);
    file << "time v(up) v(dn)\n";
    for (int k = 0; k <= 200; ++k) {
      const double t = k * 0.5 * ps;
      const double up = std::clamp((t - 40 * ps) / (10 * ps), 0.0, 1.0) * 0.7;
      const double dn = std::clamp((t - 40 * ps) / (20 * ps), 0.0, 1.0) * 0.7;
      file << t << ' ' << up << ' ' << dn << '\n';
    }
  }
  std::map<std::string, double> figures;
  const std::string common = " --level 0.35 --span 0.07 --edge rise --from 0";
  check(run_tool("slope --wave '" + wave + "' --col 'v(up)'" + common, figures) == 0, "slope runs");
  check_near(figures["slope_v_per_ps"], 0.07, 1e-6, "up at 0.07 V/ps");
  check(run_tool("slope --wave '" + wave + "' --col 'v(dn)'" + common, figures) == 0, "slope runs");
  check_near(figures["slope_v_per_ps"], 0.035, 1e-6, "dn at 0.035 V/ps");
  check(run_tool("slope --wave '" + wave + "' --col 'v(dn)' --level 0.35 --span 0.07 --edge fall --from 0",
                 figures) == 2,
        "no falling edge fails");
  check(run_tool("slope --wave '" + wave + "' --col 'v(x)'" + common, figures) == 2, "missing column fails");
  check(run_tool("slope --wave '" + wave + "' --col 'v(up)'" + common.substr(0, 25) + " --edge both --from 0",
                 figures) == 2,
        "bad edge fails");
});

const test::Register cli_table("noise: noise-loop writes the table from known sources", [] {
  const auto grid = log_grid(1e3, 1e9, 10);
  const double kt4 = 4 * 1.380649e-23 * 300.0;
  const double r1 = 3.6e3, c_zero = 18e-12;
  auto write = [](const std::string& name, const std::string& text) {
    const std::string path = test::scratch_file(name);
    std::ofstream(path) << text;
    return path;
  };

  // Pump on: pump 10 pA/rtHz, bias 5; off: pump 1, bias 0.1 (leakage)
  const auto on = write("on.noise", noise_text(grid, {{"n.xcp.nsink", flat(10e-12)},
                                                      {"n.xbias.ncore", flat(5e-12)}}));
  const auto off = write("off.noise", noise_text(grid, {{"n.xcp.nsink", flat(1e-12)},
                                                        {"n.xbias.ncore", flat(0.1e-12)}}));

  // Filter: the resistor's short-circuit current through R1 and C1 in series
  const auto filter = write(
      "filter.noise", noise_text(grid, {{"r.xlpf.r1", [&](double f) {
                                           const double x = 1 / (2 * pi * f * c_zero);
                                           return std::sqrt(kt4 * r1 / (r1 * r1 + x * x));
                                         }}}));

  // Detector: two stages of one-pole noise with different slopes
  const auto wide = log_grid(1e3, 1e15, 10);
  const auto stage_a = write("a.noise", noise_text(wide, {{"n.xdrv.np", one_pole(1e-17, 20e9)},
                                                          {"n.xload.np", flat(1e-15)}}));
  const auto stage_b = write("b.noise", noise_text(wide, {{"n.xdrv.nn", one_pole(4e-17, 10e9)}}));
  const auto stages = write("stages.txt", "# name file slope\nstage_a " + stage_a +
                                              " 5e10 xdrv.\nstage_b " + stage_b + " 1e11 xdrv.\n");
  // Divider: one stage at a switching point, one held node with white current noise
  const auto stage_c = write("c.noise", noise_text(wide, {{"n.xdrv.np", one_pole(2e-17, 20e9)}}));
  const auto held = write("held.noise", noise_text(wide, {{"n.xq.nq_n1", flat(2e-12)},
                                                          {"n.xout.nout_n", flat(1e-12)}}));
  const auto divider = write("divider.txt", "stage_c " + stage_c + " 1e11 xdrv.\nheld_q " + held +
                                                " 8e10 xq. 3e-05 0.35\n");
  const std::string table = test::scratch_file("noise_loop.csv");
  const std::string common = " --pump-off '" + off + "' --filter '" + filter +
                             "' --r1 3600 --c-zero 18e-12 --reset-ps 40 --ref-hz 250e6 --stages '" +
                             stages + "' --divider-stages '" + divider + "' --trim 1 --icp-ua 72.5 --out '" +
                             table + "' --title 'test table'";

  std::map<std::string, double> figures;
  check(run_tool("noise-loop --pump-on '" + on + "'" + common, figures) == 0, "noise-loop runs");
  const double d = 0.01;
  check_near(figures["on_fraction"], d, 1e-12, "40 ps of 4 ns");
  check_near(figures["pump_noise_pa_rthz"], std::sqrt(d * 100 + (1 - d) * 1), 1e-6, "pump");
  check_near(figures["bias_noise_pa_rthz"], std::sqrt(d * 25 + (1 - d) * 0.01), 1e-6, "bias");
  check_near(figures["pump_on_noise_pa_rthz"], std::sqrt(125.0), 1e-6, "on-state, unaveraged");
  check_near(figures["r1_noise_nv_rthz"], std::sqrt(kt4 * r1) * 1e9, 1e-4, "4kTR1");

  // Each stage: variance s0 pi fc / 2 over its slope squared
  const double jitter_s2 = 1e-17 * pi * 20e9 / 2 / (5e10 * 5e10) + 4e-17 * pi * 10e9 / 2 / 1e22;
  check_near(figures["detector_jitter_ps"], std::sqrt(jitter_s2) / ps, 5e-3 * std::sqrt(jitter_s2) / ps,
             "rms edge jitter");
  const double in_band = folded_one_pole(1e-17, 20e9, 1e6) / 25e20 + folded_one_pole(4e-17, 10e9, 1e6) / 1e22;
  check_near(figures["detector_noise_fs_rthz"] / (std::sqrt(in_band) * 1e15), 1.0, 0.01, "folded in band");

  // The divider's stages add like the detector's, the held node's charge over its current
  const double tau = 0.35 / 8e10, current = 30e-6;
  const double divider_s2 = 2e-17 * pi * 20e9 / 2 / 1e22 + 4e-24 * tau / (2 * current * current);
  check_near(figures["divider_jitter_ps"] / (std::sqrt(divider_s2) / ps), 1.0, 0.01, "divider's rms edge jitter");
  const double divider_band = folded_one_pole(2e-17, 20e9, 1e6) / 1e22 + 4e-24 * tau / (current * current * ref_hz);
  check_near(figures["divider_noise_fs_rthz"] / (std::sqrt(divider_band) * 1e15), 1.0, 0.01,
             "divider folded in band");

  // The table has its comment, header and 61 rows
  std::ifstream file(table);
  std::string line, comment, header;
  std::getline(file, comment);
  std::getline(file, header);
  int rows = 0;
  while (std::getline(file, line)) ++rows;
  check(comment == "# test table; pump and bias at pump_trim=1 pump_icp_ua=72.5", "comment line, got: " + comment);
  check(header == "freq_hz,pump_a2_per_hz,bias_a2_per_hz,filter_v2_per_hz,detector_s2_per_hz,divider_s2_per_hz",
        "header, got: " + header);
  check(rows == 61, "61 rows, got " + std::to_string(rows));

  // Swapping on and off moves the pump's figure the other way
  check(run_tool("noise-loop --pump-on '" + off + "'" + common.substr(0, 0) + " --pump-off '" + on +
                     "'" + common.substr(common.find(" --filter")),
                 figures) == 0,
        "swapped runs");
  check_near(figures["pump_noise_pa_rthz"], std::sqrt(d * 1 + (1 - d) * 100), 1e-6, "swapped pump");

  // The off-time share is the worst over frequency, whether it lies low or high
  for (bool low : {true, false}) {
    const auto shaped = write("shaped.noise",
                              noise_text(grid, {{"n.xcp.nsink", [low](double f) {
                                                   return ((f < 1e5) == low ? 3e-12 : 1e-12);
                                                 }},
                                                {"n.xbias.ncore", flat(0.0)}}));
    const std::string rest = common.substr(common.find(" --filter"));
    check(run_tool("noise-loop --pump-on '" + on + "' --pump-off '" + shaped + "'" + rest, figures) == 0,
          "shaped off-state runs");
    const double worst = (1 - d) * 9 / (d * 125 + (1 - d) * 9);
    check_near(figures["off_time_share_pct"], 100 * worst, 1e-6, low ? "worst at low f" : "worst at high f");
  }

  // Missing or garbled inputs fail
  check(run_tool("noise-loop --pump-on '" + test::scratch_file("none.noise") + "'" + common, figures) == 2,
        "missing pump file");
  const auto garbled = write("garbled.txt", "stage_a " + stage_a + " fast xdrv.\n");
  check(run_tool("noise-loop --pump-on '" + on + "'" + common.substr(0, common.find(" --stages")) +
                     " --stages '" + garbled + "' --out '" + table + "' --title t",
                 figures) == 2,
        "garbled slope");
  const auto short_grid = write("short.noise", noise_text(log_grid(1e3, 1e8, 10), {{"n.xcp.nsink", flat(1e-12)},
                                                                                   {"n.xbias.ncore", flat(1e-12)}}));
  check(run_tool("noise-loop --pump-on '" + short_grid + "'" + common, figures) == 2, "short grid");
  check(run_tool("noise-loop --pump-on '" + on + "'" + common + " --reset-ps", figures) == 2,
        "option without value");
  const std::string before_divider = common.substr(0, common.find(" --divider-stages"));
  const std::string after_divider = common.substr(common.find(" --trim"));
  check(run_tool("noise-loop --pump-on '" + on + "'" + before_divider + after_divider, figures) == 2,
        "no divider stages");
  const auto garbled_held = write("garbled_held.txt", "held_q " + held + " 8e10 xq. 3e-05\n");
  check(run_tool("noise-loop --pump-on '" + on + "'" + before_divider + " --divider-stages '" + garbled_held +
                     "'" + after_divider,
                 figures) == 2,
        "held node without its half swing");
  const auto unmatched = write("unmatched.txt", "held_q " + held + " 8e10 xnone. 3e-05 0.35\n");
  check(run_tool("noise-loop --pump-on '" + on + "'" + before_divider + " --divider-stages '" + unmatched +
                     "'" + after_divider,
                 figures) == 2,
        "divider selector that matches no device");
  const std::string before_trim = common.substr(0, common.find(" --trim"));
  const std::string after_icp = common.substr(common.find(" --out"));
  for (const char* point : {" --trim 4 --icp-ua 72.5", " --trim 1.5 --icp-ua 72.5", " --trim 1 --icp-ua 0",
                            " --trim 1 --icp-ua x", " --icp-ua 72.5"})
    check(run_tool("noise-loop --pump-on '" + on + "'" + before_trim + point + after_icp, figures) == 2,
          std::string("pump point refused:") + point);
});

}  // namespace
