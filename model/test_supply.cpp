// Tests: the supply table, the supply transfer through the loop and its commands
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "supply.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;
using test::check_table_error;
using test::read_text;

constexpr double pi = 3.14159265358979323846;

// supply.csv from a transfer, ten rows a decade from low_hz to high_hz
void write_supply(const std::string& folder, const std::function<std::complex<double>(double)>& transfer,
                  double low_hz = 1e4, double high_hz = 1e10) {
  std::ostringstream text;
  text.precision(12);
  text << "# synthetic rail transfer\nfreq_hz,re,im\n";
  const int rows = static_cast<int>(std::lround(std::log10(high_hz / low_hz) * 10));
  for (int k = 0; k <= rows; ++k) {
    const double f = low_hz * std::pow(10.0, k / 10.0);
    const std::complex<double> h = transfer(f);
    text << f << "," << h.real() << "," << h.imag() << "\n";
  }
  test::write_file(folder + "/supply.csv", text.str());
}

std::complex<double> flat_half(double) { return 0.5; }

// A push file line at the linear loop's lock point of a band
std::string push_line(const nsk::Tables& tables, double ref_mhz, unsigned band, unsigned trim, double push_ghz_per_v) {
  char line[128];
  std::snprintf(line, sizeof line, "%.4f,%u,%u,%.6f,%.4f\n", ref_mhz, band, trim,
                nsk::lock_vctrl_v(tables, band, ref_mhz), push_ghz_per_v);
  return line;
}

const std::string push_header = "# synthetic pushing\nref_mhz,band,trim,vctrl_v,push_ghz_per_v\n";

// Run a command; its stdout's 'name = value' lines
std::map<std::string, double> run_figures(const std::string& arguments, const std::string& out, bool& ok) {
  check(!test::cli_path().empty(), "nskmodel path given to the runner");
  const std::string command = test::cli_path() + " " + arguments + " > " + out + " 2> " + out + ".log";
  ok = std::system(command.c_str()) == 0;
  std::map<std::string, double> figures;
  std::istringstream lines(read_text(out));
  std::string line;
  while (std::getline(lines, line)) {
    const auto at = line.find(" = ");
    if (at == std::string::npos) throw test::Failure(out + ": not a figure line: " + line);
    char* end = nullptr;
    const double value = std::strtod(line.c_str() + at + 3, &end);
    if (*end != '\0') throw test::Failure(out + ": not a number: " + line);
    figures[line.substr(0, at)] = value;
  }
  return figures;
}

double figure(const std::map<std::string, double>& figures, const std::string& name) {
  const auto found = figures.find(name);
  if (found == figures.end()) throw test::Failure("no figure " + name);
  return found->second;
}

// |E| = 1 / |1 + G| from G's magnitude and phase, written out again: two integrators, the zero, the pole, the lag
double error_magnitude(const test::Synthetic& synthetic, double icp_a, double kvco_hz_per_v, double ref_hz, double f) {
  const double w = 2 * pi * f;
  const double c = synthetic.c1_f + synthetic.c2_f;
  const double tz = synthetic.r1_ohm * synthetic.c1_f;
  const double tp = tz * synthetic.c2_f / c;
  const double g =
      icp_a * kvco_hz_per_v / 16.0 * std::sqrt(1 + w * w * tz * tz) / (w * w * c * std::sqrt(1 + w * w * tp * tp));
  const double phase = -pi + std::atan(w * tz) - std::atan(w * tp) - w * 0.5 / ref_hz;
  return 1.0 / std::sqrt(std::pow(1 + g * std::cos(phase), 2) + std::pow(g * std::sin(phase), 2));
}

test::Register known("supply: H = 0.5 flat through a loop worked by hand, within 1 %", [] {
  const test::Synthetic synthetic;
  const std::string folder = synthetic.write("supply_known");
  write_supply(folder, flat_half);
  const nsk::Tables tables = nsk::read_tables(folder);
  check(tables.supply.has_value(), "supply.csv read");

  // Band 2 at 250 MHz, trim 2: Icp 100 uA, Kvco the band's slope, f0 = 4 GHz
  const double kvco_hz_per_v = 4.6e9 * std::pow(0.95, 2) * 0.8;
  const double push_ghz_per_v = 1.5;
  nsk::PushPoint push;
  push.ref_mhz = 250.0;
  push.band = 2;
  push.trim = 2;
  push.vctrl_v = nsk::lock_vctrl_v(tables, 2, 250.0);
  push.push_ghz_per_v = push_ghz_per_v;
  const nsk::SupplyCurve curve = nsk::supply_curve(tables, push);
  check(curve.freq_hz.size() == 401, "100 kHz to 1 GHz at 100 points a decade");
  check_near(curve.freq_hz.front(), 1e5, 1e-6, "grid starts at 100 kHz");
  check_near(curve.freq_hz.back(), 1e9, 1e-3, "grid ends at 1 GHz");

  // At 10 MHz, the 200th point: t = |K H E| 1 mV / (2 pi f f0)
  const std::size_t k = 200;
  const double f = curve.freq_hz[k];
  check_near(f, 1e7, 1e-3, "the 200th point is 10 MHz");
  const double e = error_magnitude(synthetic, 100e-6, kvco_hz_per_v, 250e6, f);
  check(e > 0.3 && e < 3, "|E| at 10 MHz not far from 1: " + std::to_string(e));
  const double expected_ps = push_ghz_per_v * 1e9 * 0.5 * e * 1e-3 / (2 * pi * f * 4e9) * 1e12;
  check_near(curve.vring_ps_per_mv[k] / expected_ps, 1.0, 0.01, "on vring at 10 MHz");
  check_near(curve.vdd_ps_per_mv[k] / (2 * expected_ps), 1.0, 0.01, "on vdd at 10 MHz");

  // Without the loop: 1.5 GHz/V, 0.5, 1 mV, 1 MHz and 4 GHz make 1.5e9 0.5 1e-3 / (2 pi 1e6 4e9) s
  const double open_ps = nsk::open_supply_ps_per_mv(1.5e9, 0.5, 1e6, 4e9);
  check_near(open_ps / 29.8415518, 1.0, 1e-6, "open transfer at 1 MHz");

  // The command: the worst is H = 0.5 of the vdd figure, at the same frequency
  bool ok = false;
  test::write_file(folder + "/push.csv", push_header + push_line(tables, 250.0, 2, 2, push_ghz_per_v));
  const auto figures = run_figures("supply --tables " + folder + " --push " + folder + "/push.csv --curve-out " +
                                       folder + "/curve.csv", folder + "/supply.out", ok);
  check(ok, "supply command");
  check_near(figure(figures, "supply_ps_per_mv") / curve.vring_ps_per_mv[curve.worst], 1.0, 1e-3, "worst figure");
  check_near(figure(figures, "supply_vdd_ps_per_mv") / figure(figures, "supply_ps_per_mv"), 2.0, 2e-3, "vdd worst");
  check_near(figure(figures, "supply_worst_mhz"), curve.freq_hz[curve.worst] * 1e-6, 1e-3, "worst frequency");
  check_near(figure(figures, "supply_worst_ref_mhz"), 250.0, 1e-9, "worst reference");
  check(figures.size() == 4, "four figures");

  // The curve's row at 10 MHz is the hand figure
  const std::string curve_text = read_text(folder + "/curve.csv");
  check(curve_text.rfind("# generated by nskmodel supply", 0) == 0, "curve's comment line");
  check(curve_text.find("\nfreq_hz,vring_ps_per_mv,vdd_ps_per_mv\n") != std::string::npos, "curve's header");
  const auto row = curve_text.find("\n1e+07,");
  check(row != std::string::npos, "a row at 10 MHz");
  check_near(std::atof(curve_text.c_str() + row + 7) / expected_ps, 1.0, 0.01, "curve at 10 MHz");

  // The tone command without the loop
  const auto tone = run_figures("supply-tone --tables " + folder + " --push-ghz-per-v 1.5 --freq-hz 1e6 --f0-ghz 4",
                                folder + "/tone.out", ok);
  check(ok, "supply-tone command");
  check_near(figure(tone, "open_ps_per_mv") / 29.8415518, 1.0, 1e-5, "tone command at 1 MHz");

  // The tone command reads the supply table alone: a folder with no loop tables gives the same figure
  const std::string alone = folder + "_alone";
  std::filesystem::create_directories(alone);
  std::filesystem::copy_file(folder + "/supply.csv", alone + "/supply.csv",
                             std::filesystem::copy_options::overwrite_existing);
  const auto tone_alone = run_figures("supply-tone --tables " + alone + " --push-ghz-per-v 1.5 --freq-hz 1e6 --f0-ghz 4",
                                      alone + "/tone.out", ok);
  check(ok, "supply-tone command on the supply table alone");
  check_near(figure(tone_alone, "open_ps_per_mv") / figure(tone, "open_ps_per_mv"), 1.0, 1e-9, "same figure");
  std::filesystem::remove(alone + "/supply.csv");
  run_figures("supply-tone --tables " + alone + " --push-ghz-per-v 1.5 --freq-hz 1e6 --f0-ghz 4", alone + "/tone.out", ok);
  check(!ok, "supply-tone with no supply table fails");
});

test::Register order("supply: the worst lock point is picked in either order", [] {
  const test::Synthetic synthetic;
  const std::string folder = synthetic.write("supply_order");
  write_supply(folder, [](double f) { return 0.3 / (1.0 + std::complex<double>(0, f / 2e7)); });
  const nsk::Tables tables = nsk::read_tables(folder);
  const std::string low = push_line(tables, 240.0, 2, 0, 1.0);
  const std::string high = push_line(tables, 250.0, 2, 3, 1.2);

  // The library's pick
  test::write_file(folder + "/both.csv", push_header + low + high);
  const std::vector<nsk::PushPoint> points = nsk::read_push_points(folder + "/both.csv");
  check(points.size() == 2, "two lock points read");
  std::vector<nsk::SupplyCurve> curves = {nsk::supply_curve(tables, points[0]), nsk::supply_curve(tables, points[1])};
  const double first = curves[0].vring_ps_per_mv[curves[0].worst];
  const double second = curves[1].vring_ps_per_mv[curves[1].worst];
  check(std::fabs(first / second - 1) > 0.05, "the two points differ");
  const std::size_t pick = nsk::worst_supply(curves);
  std::swap(curves[0], curves[1]);
  check(nsk::worst_supply(curves) == 1 - pick, "the same point picked after the swap");
  check_throws([] { nsk::worst_supply({}); }, "no lock point");

  // The command in both orders
  const double worst_ref_mhz = first > second ? 240.0 : 250.0;
  double worst = 0;
  for (const std::string& rows : {low + high, high + low}) {
    test::write_file(folder + "/push.csv", push_header + rows);
    bool ok = false;
    const auto figures = run_figures("supply --tables " + folder + " --push " + folder + "/push.csv",
                                     folder + "/order.out", ok);
    check(ok, "supply command");
    check_near(figure(figures, "supply_worst_ref_mhz"), worst_ref_mhz, 1e-9, "the worst point's reference");
    check_near(figure(figures, "supply_ps_per_mv"), std::max(first, second), 1e-4, "the worst figure");
    if (worst == 0) worst = figure(figures, "supply_ps_per_mv");
    check(figure(figures, "supply_ps_per_mv") == worst, "the same figure in both orders");
    check(figure(figures, "supply_vdd_ps_per_mv") > worst, "the rail helps");
  }
});

test::Register interpolation("supply: H between rows in log magnitude and unwrapped phase against log f", [] {
  const std::string folder = test::scratch_folder("supply_interp");

  // Two rows: 1 at 1 MHz, 0.01 at -1 rad at 100 MHz; at 10 MHz 0.1 at -0.5 rad
  std::ostringstream rows;
  rows.precision(15);
  rows << "# two rows\nfreq_hz,re,im\n1e6,1,0\n1e8," << 0.01 * std::cos(-1.0) << "," << 0.01 * std::sin(-1.0) << "\n";
  test::write_file(folder + "/two.csv", rows.str());
  const nsk::SupplyTable two = nsk::read_supply(folder + "/two.csv");
  const std::complex<double> middle = two.transfer_at(1e7);
  check_near(std::abs(middle), 0.1, 1e-6, "magnitude at 10 MHz");
  check_near(std::arg(middle), -0.5, 1e-9, "phase at 10 MHz");
  const std::complex<double> quarter = two.transfer_at(std::pow(10.0, 6.5));
  check_near(std::abs(quarter), std::pow(10.0, -0.5), 1e-6, "magnitude a quarter of the way in log f");
  check_near(std::arg(quarter), -0.25, 1e-9, "phase a quarter of the way in log f");
  check_near(std::abs(two.transfer_at(1e6) - 1.0), 0.0, 1e-12, "the first row itself");

  // Three rows whose phase passes -pi: -2.5 and -5 rad unwrap, so 31.6 MHz is at -3.75 rad
  std::ostringstream text;
  text.precision(15);
  text << "freq_hz,re,im\n";
  const double magnitude[] = {1.0, 0.1, 0.01};
  const double phase[] = {0.0, -2.5, -5.0};
  for (int k = 0; k < 3; ++k) {
    text << std::pow(10.0, 6 + k) << "," << magnitude[k] * std::cos(phase[k]) << ","
         << magnitude[k] * std::sin(phase[k]) << "\n";
  }
  test::write_file(folder + "/three.csv", text.str());
  const nsk::SupplyTable three = nsk::read_supply(folder + "/three.csv");
  check_near(three.phase_rad[2], -5.0, 1e-9, "the last row's phase unwrapped");
  const std::complex<double> expected = std::polar(std::sqrt(0.1 * 0.01), -3.75);
  const std::complex<double> got = three.transfer_at(std::sqrt(1e7 * 1e8));
  check_near(got.real(), expected.real(), 1e-9, "real part past -pi");
  check_near(got.imag(), expected.imag(), 1e-9, "imaginary part past -pi");
});

test::Register failures("supply: a missing file, a garbled row and a frequency outside the table fail", [] {
  const test::Synthetic synthetic;

  // The table is optional for the folder, required by the commands
  {
    const std::string folder = synthetic.write("supply_missing");
    const nsk::Tables tables = nsk::read_tables(folder);
    check(!tables.supply, "no supply.csv, no table");
    nsk::PushPoint push;
    push.ref_mhz = 250.0;
    push.band = 2;
    push.trim = 2;
    push.vctrl_v = nsk::lock_vctrl_v(tables, 2, 250.0);
    push.push_ghz_per_v = 1.0;
    check_table_error([&] { nsk::supply_curve(tables, push); }, "a curve with no supply table");
    check_table_error([&] { nsk::read_supply(folder + "/supply.csv"); }, "reading a missing supply.csv");
    test::write_file(folder + "/push.csv", push_header + push_line(tables, 250.0, 2, 2, 1.0));
    bool ok = true;
    run_figures("supply --tables " + folder + " --push " + folder + "/push.csv", folder + "/out", ok);
    check(!ok, "supply command with no supply.csv");
    run_figures("supply-tone --tables " + folder + " --push-ghz-per-v 1 --freq-hz 1e6 --f0-ghz 4", folder + "/out", ok);
    check(!ok, "supply-tone command with no supply.csv");
    write_supply(folder, flat_half);
    run_figures("supply --tables " + folder + " --push " + folder + "/absent.csv", folder + "/out", ok);
    check(!ok, "supply command with no push file");
  }

  // A garbled supply table stops every command's read
  struct Damage {
    const char* row;
    const char* what;
  };
  const Damage damages[] = {
      {"1e6,0.5x,0", "a number with a tail"},     {"1e6,0.5", "a missing field"},
      {"1e6,0.5,0,1", "an extra field"},          {"1e6,nan,0", "a value that is not finite"},
      {"1e6,0,0", "a transfer of zero"},          {"1e3,0.5,0", "a frequency out of order"},
      {"-1e6,0.5,0", "a negative frequency"},
  };
  int index = 0;
  for (const Damage& damage : damages) {
    const std::string folder = synthetic.write("supply_garbled_" + std::to_string(index++));
    test::write_file(folder + "/supply.csv", std::string("freq_hz,re,im\n1e5,0.5,0\n") + damage.row + "\n1e10,0.5,0\n");
    check_table_error([&] { nsk::read_tables(folder); }, damage.what);
  }
  {
    const std::string folder = synthetic.write("supply_column");
    test::write_file(folder + "/supply.csv", "freq_hz,real,im\n1e5,0.5,0\n1e10,0.5,0\n");
    check_table_error([&] { nsk::read_tables(folder); }, "a missing column");
    test::write_file(folder + "/supply.csv", "# no rows\nfreq_hz,re,im\n");
    check_table_error([&] { nsk::read_tables(folder); }, "no rows");
    test::write_file(folder + "/supply.csv", "freq_hz,re,im\n1e5,0.5,0\n");
    check_table_error([&] { nsk::read_tables(folder); }, "one row");
  }

  // A garbled or empty push file, a band that can't reach 16 times the reference, pushing taken elsewhere
  {
    const std::string folder = synthetic.write("supply_push");
    write_supply(folder, flat_half);
    const nsk::Tables tables = nsk::read_tables(folder);
    const std::string good = push_line(tables, 250.0, 2, 2, 1.0);
    char elsewhere[128];
    std::snprintf(elsewhere, sizeof elsewhere, "250,2,2,%.6f,1.0\n", nsk::lock_vctrl_v(tables, 2, 250.0) + 0.01);
    const std::string bad_files[] = {
        push_header,                                     // no lock point
        "",                                              // nothing at all
        push_header + good + "250,2,2,0.3x,1.0\n",       // a garbled number
        push_header + good + "250,16,2,0.3,1.0\n",       // a band out of range
        push_header + good + "250,2,4,0.3,1.0\n",        // a trim out of range
        push_header + good + "250,2,2,0.3\n",            // a missing field
        push_header + good + "287.5,15,2,0.3,1.0\n",     // band 15 can't reach 4.6 GHz
        push_header + good + elsewhere,                  // pushing 10 mV away from the lock point
        "ref_mhz,band,trim,vctrl_v,push\n" + good,       // a missing column
    };
    int k = 0;
    for (const std::string& text : bad_files) {
      const std::string push_file = folder + "/push_" + std::to_string(k++) + ".csv";
      test::write_file(push_file, text);
      bool ok = true;
      run_figures("supply --tables " + folder + " --push " + push_file, folder + "/out", ok);
      check(!ok, "supply command on bad push file " + std::to_string(k - 1));
    }
    test::write_file(folder + "/push.csv", push_header + good);
    bool ok = false;
    run_figures("supply --tables " + folder + " --push " + folder + "/push.csv", folder + "/out", ok);
    check(ok, "the good push file alone passes");
  }

  // A frequency outside the table: the lookup, the grid's 100 kHz, and the tone command
  {
    const std::string folder = synthetic.write("supply_outside");
    write_supply(folder, flat_half, 1e6, 1e10);
    const nsk::Tables tables = nsk::read_tables(folder);
    check_throws([&] { tables.supply->transfer_at(5e5); }, "below the table");
    check_throws([&] { tables.supply->transfer_at(2e10); }, "above the table");
    check_near(std::abs(tables.supply->transfer_at(1e10)), 0.5, 1e-9, "the last row itself");
    test::write_file(folder + "/push.csv", push_header + push_line(tables, 250.0, 2, 2, 1.0));
    bool ok = true;
    run_figures("supply --tables " + folder + " --push " + folder + "/push.csv", folder + "/out", ok);
    check(!ok, "supply command with a table from 1 MHz");
    run_figures("supply-tone --tables " + folder + " --push-ghz-per-v 1 --freq-hz 1e5 --f0-ghz 4", folder + "/out", ok);
    check(!ok, "supply-tone below the table");
    run_figures("supply-tone --tables " + folder + " --push-ghz-per-v 1 --freq-hz 1e7 --f0-ghz 0", folder + "/out", ok);
    check(!ok, "supply-tone at no output frequency");
  }
});

test::Register bench_points("supply: the bench writes its lock points, and the supply command reads them", [] {
  const test::Synthetic synthetic;
  const std::string folder = synthetic.write("supply_bench");
  write_supply(folder, flat_half);
  const nsk::Tables tables = nsk::read_tables(folder);
  const std::string points = folder + "/lockpoints.csv";
  bool ok = false;
  const auto figures = run_figures("bench --tables " + folder + " --jitter no --lockpoints-out " + points,
                                   folder + "/bench.out", ok);
  check(ok, "bench");
  check(figure(figures, "cold_lock_flag_us") >= figure(figures, "cold_lock_us") - 0.01,
        "the flag rises after the error settles");
  const std::string out = read_text(folder + "/bench.out");
  check(out.find("cold_lock_us = ") != std::string::npos &&
            out.find("\ncold_lock_flag_us = ") == out.find('\n', out.find("cold_lock_us = ")),
        "cold_lock_flag_us right after cold_lock_us");

  // Each line at the linear loop's lock point of its band
  std::istringstream lines(read_text(points));
  std::string line;
  std::getline(lines, line);
  check(line.rfind("# generated by nskmodel bench", 0) == 0, "comment line first");
  std::getline(lines, line);
  check(line == "ref_mhz,band,trim,vctrl_v", "header");
  std::string push_text = push_header;
  int rows = 0;
  while (std::getline(lines, line)) {
    double ref_mhz = 0, vctrl_v = 0;
    unsigned band = 0, trim = 0;
    check(std::sscanf(line.c_str(), "%lf,%u,%u,%lf", &ref_mhz, &band, &trim, &vctrl_v) == 4, "a row: " + line);
    check_near(vctrl_v, nsk::loop_gain(tables, ref_mhz, band, trim).lock_vctrl_v, 2e-6, "vctrl of " + line);
    push_text += line + ",1.0\n";
    ++rows;
  }
  check(rows >= 3, "212.5, 250 and 287.5 MHz at least: " + std::to_string(rows));

  // The supply command on them
  test::write_file(folder + "/push.csv", push_text);
  const auto supply =
      run_figures("supply --tables " + folder + " --push " + folder + "/push.csv", folder + "/supply.out", ok);
  check(ok, "supply command on the bench's lock points");
  check(figure(supply, "supply_ps_per_mv") > 0, "a figure");
});

}  // namespace
