// Oscillator phase noise combination tests
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "osc_noise.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double two_pi = 6.283185307179586;
constexpr double pi = 3.141592653589793;
constexpr std::size_t count = 16;

std::vector<double> grid_hz() {
  std::vector<double> f;
  for (int k = 0; k <= 60; ++k) f.push_back(std::pow(10.0, 3.0 + k / 10.0));
  return f;
}

// Bias points at 16 even phases: white current `white` everywhere; device a's flicker b0 * 1 kHz / f
// over the whole cycle, device b's only in the first half
std::vector<meas::NoisePoint> points_with(double white, double b0) {
  std::vector<meas::NoisePoint> points;
  for (std::size_t k = 0; k < count; ++k) {
    meas::NoisePoint point;
    point.phase = static_cast<double>(k) / count;
    point.capacitance_f = 2e-15;
    point.spectrum.freq_hz = grid_hz();
    point.spectrum.flicker_names = {"onoise_a_1overf", "onoise_b_1overf"};
    point.spectrum.flicker_a2_per_hz.resize(2);
    for (double f : point.spectrum.freq_hz) {
      const double flicker = b0 * 1e3 / f;
      const double flicker_b = k < count / 2 ? flicker : 0.0;
      point.spectrum.flicker_a2_per_hz[0].push_back(flicker);
      point.spectrum.flicker_a2_per_hz[1].push_back(flicker_b);
      point.spectrum.total_a2_per_hz.push_back(white + flicker + flicker_b);
    }
    points.push_back(point);
  }
  return points;
}

meas::CycleFunction isf_of(double dc, double amplitude) {
  std::vector<meas::CycleFunction::Sample> samples;
  for (std::size_t k = 0; k < count; ++k) {
    const double x = static_cast<double>(k) / count;
    samples.push_back({x, dc + amplitude * std::sin(two_pi * x)});
  }
  return meas::CycleFunction(samples);
}

test::Register white_sine("osc noise: white part is nodes <h^2> S / (2 pi f)^2", [] {
  const double h = 4e14;     // rad/C
  const double white = 1e-23;  // A^2/Hz
  const auto noise = meas::combine_osc_noise(isf_of(0.0, h), points_with(white, 0.0), 10);
  for (std::size_t k = 0; k < noise.freq_hz.size(); ++k) {
    const double omega = two_pi * noise.freq_hz[k];
    const double expected = 10.0 * h * h / 2.0 * white / (omega * omega);
    check_near(noise.thermal_rad2_per_hz[k], expected, 1e-9 * expected, "white at " + std::to_string(k));
    check(noise.flicker_rad2_per_hz[k] == 0.0, "no flicker");
  }
});

test::Register flicker_devices("osc noise: flicker is the square of each device's cycle mean of h alpha", [] {
  const double dc = 1e14, h = 4e14, b0 = 1e-20;
  const auto noise = meas::combine_osc_noise(isf_of(dc, h), points_with(0.0, b0), 3);
  // Device a sees only the dc; device b sees the dc for half the cycle plus the sine's first
  // half sampled at 16 points: sum of sin(pi k / 8), k = 0..7, is cot(pi / 16)
  const double mean_a = dc;
  const double mean_b = dc / 2.0 + h / std::tan(pi / 16.0) / count;
  for (std::size_t k = 0; k < noise.freq_hz.size(); k += 10) {
    const double f = noise.freq_hz[k];
    const double omega = two_pi * f;
    const double psd = b0 * 1e3 / f;
    const double expected = 3.0 * (mean_a * mean_a + mean_b * mean_b) * psd / (omega * omega);
    check_near(noise.flicker_rad2_per_hz[k], expected, 1e-9 * expected, "flicker at " + std::to_string(f));
    check_near(noise.thermal_rad2_per_hz[k], 0.0, 1e-12 * expected, "no white part");
  }
  // Summing the devices' noise before the mean would give a different answer
  const double merged = std::pow(mean_a + mean_b, 2);
  check(std::fabs(noise.flicker_rad2_per_hz[0] / (3.0 * (mean_a * mean_a + mean_b * mean_b)) -
                  noise.flicker_rad2_per_hz[0] / (3.0 * merged)) > 0.1 * noise.flicker_rad2_per_hz[0] /
                                                                    (3.0 * merged),
        "per-device sum differs from the merged sum");
});

test::Register corner_both_orders("osc noise: flicker corner found where flicker falls to the white part", [] {
  meas::OscNoise noise;
  noise.freq_hz = grid_hz();
  for (double f : noise.freq_hz) {
    noise.thermal_rad2_per_hz.push_back(1e-6 / (f * f));
    noise.flicker_rad2_per_hz.push_back(1e-6 / (f * f) * 1e5 / f);
  }
  const auto corner = meas::flicker_corner_hz(noise);
  check(corner.has_value(), "corner found");
  check_near(*corner, 1e5, 1e-3 * 1e5, "corner at 100 kHz");
  // Swap the parts: flicker never rises above white from above, so no corner
  std::swap(noise.thermal_rad2_per_hz, noise.flicker_rad2_per_hz);
  check(!meas::flicker_corner_hz(noise).has_value(), "no corner when flicker starts below");
});

test::Register grid("osc noise: the table grid is 61 points, 1 kHz to 1 GHz", [] {
  meas::check_table_grid(grid_hz());
  auto short_grid = grid_hz();
  short_grid.pop_back();
  test::check_throws([&] { meas::check_table_grid(short_grid); }, "60 points");
  auto moved = grid_hz();
  moved[30] *= 1.01;
  test::check_throws([&] { meas::check_table_grid(moved); }, "off-grid point");
});

test::Register spectrum_parse("osc noise: noise files parse, square and reject garbled input", [] {
  std::istringstream good("frequency onoise_spectrum onoise_n.x.n1_1overf\n1e3 2e-10 1e-10\n1e4 3e-11 1e-11\n");
  const auto spectrum = meas::parse_noise_spectrum(good, "good");
  check_near(spectrum.total_a2_per_hz[0], 4e-20, 1e-32, "total squared");
  check_near(spectrum.flicker_a2_per_hz[0][1], 1e-22, 1e-34, "flicker squared");
  std::istringstream header("freq onoise_spectrum\n1e3 1e-10\n1e4 1e-10\n");
  test::check_throws([&] { meas::parse_noise_spectrum(header, "header"); }, "wrong header");
  std::istringstream thermal("frequency onoise_spectrum onoise_n1_id\n1e3 1 1\n1e4 1 1\n");
  test::check_throws([&] { meas::parse_noise_spectrum(thermal, "thermal"); }, "not a flicker column");
  std::istringstream garbled("frequency onoise_spectrum\n1e3 nan\n1e4 1e-10\n");
  test::check_throws([&] { meas::parse_noise_spectrum(garbled, "garbled"); }, "not a number");
  std::istringstream ragged("frequency onoise_spectrum\n1e3 1e-10 3\n1e4 1e-10\n");
  test::check_throws([&] { meas::parse_noise_spectrum(ragged, "ragged"); }, "extra field");
  std::istringstream one("frequency onoise_spectrum\n1e3 1e-10\n");
  test::check_throws([&] { meas::parse_noise_spectrum(one, "one"); }, "one row");
  test::check_throws([] { meas::read_noise_spectrum("/nonexistent/noise.txt"); }, "missing file");
  test::check_throws([] { meas::read_noise_points("/nonexistent/points.txt"); }, "missing list");
});

test::Register mismatched_points("osc noise: bias points on different frequencies fail", [] {
  auto points = points_with(1e-23, 1e-20);
  points[5].spectrum.freq_hz[7] *= 1.1;
  test::check_throws([&] { meas::combine_osc_noise(isf_of(0.0, 1e14), points, 10); }, "frequencies");
  auto excess = points_with(1e-23, 1e-20);
  excess[3].spectrum.total_a2_per_hz[0] *= 0.5;
  test::check_throws([&] { meas::combine_osc_noise(isf_of(0.0, 1e14), excess, 10); }, "flicker above total");
});

// Write a case on disk and run the command
std::string write_case(double white) {
  const std::string isf_path = test::scratch_file("isf.csv");
  std::ofstream isf(isf_path);
  isf.precision(17);
  isf << "phase,shift_rad,isf_rad_per_c\n";
  for (std::size_t k = 0; k < count; ++k) {
    const double x = static_cast<double>(k) / count;
    isf << x << ",0," << 4e14 * std::sin(two_pi * x) << "\n";
  }
  const std::string list_path = test::scratch_file("points.txt");
  std::ofstream list(list_path);
  for (std::size_t k = 0; k < count; ++k) {
    const std::string name = "point" + std::to_string(k) + ".txt";
    std::ofstream point(test::scratch_file(name));
    point.precision(17);
    point << "frequency onoise_spectrum\n";
    for (double f : grid_hz()) point << f << " " << std::sqrt(white) << "\n";
    list << static_cast<double>(k) / count << " " << name << " 2e-15\n";
  }
  return list_path;
}

int run(const std::string& arguments, std::string& out) {
  const std::string out_path = test::scratch_file("osc_noise.out");
  const std::string command = test::cli_path() + " osc-noise " + arguments + " >" + out_path + " 2>/dev/null";
  const int raw = std::system(command.c_str());
  std::ifstream file(out_path);
  std::stringstream text;
  text << file.rdbuf();
  out = text.str();
  return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
}

test::Register command("osc noise: the command writes the table and the 1 MHz figure", [] {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const double white = 1e-23;
  const std::string list = write_case(white);
  const std::string table = test::scratch_file("noise_osc.csv");
  const std::string common = "--isf " + test::scratch_file("isf.csv") + " --points " + list +
                             " --nodes 10 --vdd 0.7 --f0-hz 4e9 --corner tt --writer test";
  std::string out;
  check(run(common + " --table-out " + table, out) == 0, "command runs");
  // 10 nodes, <h^2> = 8e28 / 1e-12... : S = 10 * 8e28 * 1e-23 / (2 pi 1e6)^2, L = S / 2
  const double psd = 10.0 * 4e14 * 4e14 / 2.0 * white / std::pow(two_pi * 1e6, 2);
  char expected[64];
  std::snprintf(expected, sizeof expected, "phase_noise_1mhz_dbc = %.4f", 10.0 * std::log10(psd / 2));
  check(out.find(std::string(expected).substr(0, 28)) != std::string::npos,
        "1 MHz figure: expected " + std::string(expected) + " in\n" + out);
  // 0.4 rad/fC times 1.4 fC over root 2 is 0.396; linear pieces between 16 samples give 0.391
  check(out.find("isf_rms = 0.3909") != std::string::npos, "normalised rms in\n" + out);
  std::ifstream written(table);
  std::string line;
  std::size_t rows = 0;
  std::getline(written, line);
  check(line.find("f0_hz=4.000000e+09") != std::string::npos, "comment names f0: " + line);
  std::getline(written, line);
  check(line == "freq_hz,thermal_rad2_per_hz,flicker_rad2_per_hz", "header");
  while (std::getline(written, line)) ++rows;
  check(rows == 61, "61 rows");

  // A missing ISF table and a garbled node count fail
  check(run("--isf /nonexistent/isf.csv --points " + list +
                " --nodes 10 --vdd 0.7 --f0-hz 4e9 --corner tt --writer test --table-out " + table,
            out) == 2, "missing isf table");
  check(run("--isf " + test::scratch_file("isf.csv") + " --points " + list +
                " --nodes ten --vdd 0.7 --f0-hz 4e9 --corner tt --writer test --table-out " + table,
            out) == 2, "garbled node count");
});

}  // namespace
