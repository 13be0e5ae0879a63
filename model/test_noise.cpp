// Tests: noise tables, the loop's noise transfers, the jitter integral and the worst lock point
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "noise.hpp"
#include "test.hpp"

namespace {

using test::check;
using test::check_near;
using test::check_throws;
using test::check_table_error;
using test::read_text;

constexpr double pi = 3.14159265358979323846;

void replace(const std::string& path, const std::string& from, const std::string& to) {
  std::string text = read_text(path);
  const auto at = text.find(from);
  if (at == std::string::npos) throw test::Failure("no " + from + " in " + path);
  text.replace(at, from.size(), to);
  test::write_file(path, text);
}

// A synthetic table folder with the committed synthetic noise tables beside it
std::string folder_with_noise(const std::string& name) {
  const std::string folder = test::Synthetic().write(name);
  for (const char* file : {"noise_osc.csv", "noise_loop.csv"}) {
    std::filesystem::copy_file(std::string(NSK_MODEL_TESTS_DIR) + "/noise_synthetic/" + file, folder + "/" + file,
                               std::filesystem::copy_options::overwrite_existing);
  }
  return folder;
}

// 1 kHz to 1 GHz at ten points a decade, as the noise tables have it
std::vector<double> table_frequencies() {
  std::vector<double> freq;
  for (int k = 0; k <= 60; ++k) freq.push_back(std::pow(10.0, 3 + k / 10.0));
  return freq;
}

nsk::LogLogCurve tabulate(const std::function<double(double)>& density) {
  std::vector<double> freq = table_frequencies();
  std::vector<double> value;
  for (double f : freq) value.push_back(density(f));
  return nsk::LogLogCurve(freq, value);
}

// Noise tables with every source silent, to switch one on at a time
void silence(nsk::Tables& tables, double f0_hz) {
  const auto zero = [](double) { return 0.0; };
  nsk::OscNoiseTable osc;
  osc.f0_hz = f0_hz;
  osc.thermal_rad2_per_hz = tabulate(zero);
  osc.flicker_rad2_per_hz = tabulate(zero);
  nsk::LoopNoiseTable loop;
  loop.pump_a2_per_hz = tabulate(zero);
  loop.bias_a2_per_hz = tabulate(zero);
  loop.filter_v2_per_hz = tabulate(zero);
  loop.detector_s2_per_hz = tabulate(zero);
  loop.divider_s2_per_hz = tabulate(zero);
  loop.pump_trim = 2;
  loop.pump_icp_a = 100e-6;
  tables.osc_noise = osc;
  tables.loop_noise = loop;
}

// Lorentzian S0 / (1 + (f/fc)^2): its integral is S0 fc (atan(f2/fc) - atan(f1/fc))
constexpr double lorentz_s0 = 1e-10;
constexpr double lorentz_corner_hz = 1e6;
double lorentzian(double f) { return lorentz_s0 / (1 + std::pow(f / lorentz_corner_hz, 2)); }
double lorentzian_integral(double low_hz, double high_hz) {
  const double fc = lorentz_corner_hz;
  return lorentz_s0 * fc * (std::atan(high_hz / fc) - std::atan(low_hz / fc));
}

test::Register lorentzian_direct("noise: log-grid integral of a Lorentzian within 1e-4 of its closed form", [] {
  const double exact = lorentzian_integral(nsk::jitter_low_hz, nsk::jitter_high_hz);
  const double got = nsk::integrate_log(lorentzian, nsk::jitter_low_hz, nsk::jitter_high_hz);
  check_near(got / exact, 1.0, 1e-4, "integral over ten kHz to 125 MHz");
  // A band that ends below the corner sees the flat part alone: S0 times the width
  check_near(nsk::integrate_log(lorentzian, 1e3, 1e4) / (lorentz_s0 * 9e3), 1.0, 1e-3, "flat part");
});

test::Register lorentzian_table("noise: a Lorentzian read at ten points a decade integrates within 1 %", [] {
  const nsk::LogLogCurve table = tabulate(lorentzian);
  const double exact = lorentzian_integral(nsk::jitter_low_hz, nsk::jitter_high_hz);
  const double got = nsk::integrate_log([&](double f) { return table(f); }, nsk::jitter_low_hz, nsk::jitter_high_hz);
  check_near(got / exact, 1.0, 0.01, "integral through the log-log table");
  // Between rows a power law is exact
  const nsk::LogLogCurve power = tabulate([](double f) { return 3.2e-9 * std::pow(1e6 / f, 2); });
  check_near(power(2.2e6) / (3.2e-9 * std::pow(1e6 / 2.2e6, 2)), 1.0, 1e-9, "1/f^2 between rows");
  check_throws([&] { power(500.0); }, "below the table");
  check_throws([&] { power(2e9); }, "above the table");
});

test::Register open_loop_jitter("noise: oscillator jitter with the loop open is the Lorentzian's rms time", [] {
  nsk::Tables tables = nsk::read_tables(test::Synthetic().write("noise_open"));
  nsk::LockPoint point;
  point.ref_hz = 250e6;
  point.out_hz = 4e9;
  point.icp_a = 1e-15;  // |G| below 1e-5 over the band: 1/(1 + G) is 1
  point.kvco_hz_per_v = 3e9;
  point.r1_ohm = 5.6e3;
  point.c1_f = 11e-12;
  point.c2_f = 0.7e-12;
  silence(tables, 2e9);  // the table's oscillator at half the lock frequency: its phase noise scales by 4
  tables.osc_noise->thermal_rad2_per_hz = tabulate(lorentzian);
  const nsk::Jitter jitter = nsk::integrated_jitter(tables, point);
  const double expected_ps =
      std::sqrt(4 * lorentzian_integral(nsk::jitter_low_hz, nsk::jitter_high_hz)) / (2 * pi * 4e9) * 1e12;
  check_near(jitter.osc_ps / expected_ps, 1.0, 0.01, "oscillator jitter");
  check_near(jitter.total_ps / expected_ps, 1.0, 0.01, "total with the other sources silent");
  check(jitter.pump_ps == 0 && jitter.bias_ps == 0 && jitter.filter_ps == 0 && jitter.detector_ps == 0 &&
            jitter.divider_ps == 0,
        "silent sources give nothing");
});

test::Register tracking_jitter("noise: white detector timing inside a wide loop comes out as itself", [] {
  nsk::Tables tables = nsk::read_tables(test::Synthetic().write("noise_wide"));
  nsk::LockPoint point;
  point.ref_hz = 1e11;  // no lag to speak of
  point.out_hz = 16 * point.ref_hz;
  point.icp_a = 1.0;    // |G| above 400 over the band: G/(1 + G) is 1
  point.kvco_hz_per_v = 3e9;
  point.r1_ohm = 5.6e3;
  point.c1_f = 11e-12;
  point.c2_f = 0.7e-12;
  silence(tables, point.out_hz);
  const double white_s2_per_hz = 1e-33;
  tables.loop_noise->detector_s2_per_hz = tabulate([&](double) { return white_s2_per_hz; });
  const nsk::Jitter jitter = nsk::integrated_jitter(tables, point);
  const double expected_ps = std::sqrt(white_s2_per_hz * (nsk::jitter_high_hz - nsk::jitter_low_hz)) * 1e12;
  check_near(jitter.detector_ps / expected_ps, 1.0, 0.01, "the reference's timing at the output edge");
  check(jitter.osc_ps == 0, "silent oscillator");

  // fdiv's timing meets the reference's at the detector: the same white level gives the same figure
  tables.loop_noise->detector_s2_per_hz = tabulate([](double) { return 0.0; });
  tables.loop_noise->divider_s2_per_hz = tabulate([&](double) { return white_s2_per_hz; });
  const nsk::Jitter divider = nsk::integrated_jitter(tables, point);
  check_near(divider.divider_ps / expected_ps, 1.0, 0.01, "the divider's timing at the output edge");
  check(divider.detector_ps == 0, "silent detector");
  check_near(divider.total_ps / divider.divider_ps, 1.0, 1e-9, "the divider alone makes the total");
});

test::Register divider_transfer("noise: the divider's timing goes through the detector's transfer", [] {
  nsk::Tables tables = nsk::read_tables(folder_with_noise("noise_divider"));
  const nsk::LockPoint point = nsk::lock_point(tables, 250.0, 2, 2);
  const double ref_rad_per_s = 2 * pi * point.ref_hz;
  for (double f : {1e4, 1e6, 1e8}) {
    const nsk::PhaseNoise noise = nsk::phase_noise(tables, point, f);
    const double expected = std::norm(nsk::transfers(point, f).detector) * ref_rad_per_s * ref_rad_per_s *
                            tables.loop_noise->divider_s2_per_hz(f);
    check_near(noise.divider / expected, 1.0, 1e-12, "divider's phase noise at " + std::to_string(f) + " Hz");
  }
  // In band the divider's timing is N times its phase at the reference: at 10 kHz within 0.1 %
  const double low_rad2 = nsk::phase_noise(tables, point, 1e4).divider;
  const double expected_low = std::pow(16.0 * ref_rad_per_s, 2) * 1.5e-34 * (1 + 2e6 / 1e4);
  check_near(low_rad2 / expected_low, 1.0, 0.002, "N fold at 10 kHz");
});

test::Register pump_scaling("noise: the pump's and bias's table scales with the square of the current", [] {
  nsk::Tables tables = nsk::read_tables(folder_with_noise("noise_pump_scale"));
  check(tables.loop_noise->pump_trim == 2, "the table's trim");
  check_near(tables.loop_noise->pump_icp_a, 100e-6, 1e-12, "the table's current");
  const nsk::LockPoint point = nsk::lock_point(tables, 250.0, 2, 2);
  check_near(point.icp_a, 100e-6, 1e-12, "the synthetic pump runs 100 uA at every trim");
  check_near(nsk::pump_noise_scale(*tables.loop_noise, point), 1.0, 1e-12, "the table's own current");
  const nsk::PhaseNoise at_table = nsk::phase_noise(tables, point, 1e6);

  // A table taken at 80 uA, read at a 100 uA point: the pump and bias 1.5625 times, the rest unchanged
  tables.loop_noise->pump_icp_a = 80e-6;
  check_near(nsk::pump_noise_scale(*tables.loop_noise, point), 1.5625, 1e-12, "(100 / 80)^2");
  const nsk::PhaseNoise scaled = nsk::phase_noise(tables, point, 1e6);
  check_near(scaled.pump / at_table.pump, 1.5625, 1e-12, "pump");
  check_near(scaled.bias / at_table.bias, 1.5625, 1e-12, "bias");
  check(scaled.filter == at_table.filter && scaled.detector == at_table.detector &&
            scaled.divider == at_table.divider && scaled.osc() == at_table.osc(),
        "the other sources unchanged");
  // The pump's jitter falls as 1/Icp at low frequency, so a square law leaves it where it was
  nsk::LockPoint doubled = point;
  doubled.icp_a = 2 * point.icp_a;
  tables.loop_noise->pump_icp_a = 100e-6;
  const double ratio = nsk::phase_noise(tables, doubled, 1e4).pump / nsk::phase_noise(tables, point, 1e4).pump;
  check_near(ratio, 1.0, 0.01, "pump's phase noise in band at twice the current");
  nsk::LockPoint dead = point;
  dead.icp_a = 0;
  check_throws([&] { nsk::pump_noise_scale(*tables.loop_noise, dead); }, "no current");
});

test::Register grid("noise: 200 points a decade is fine enough: a grid ten times finer agrees within 0.1 %", [] {
  const nsk::Tables tables = nsk::read_tables(folder_with_noise("noise_grid"));
  const nsk::LockPoint point = nsk::lock_point(tables, 250.0, 2, 2);
  const nsk::Jitter jitter = nsk::integrated_jitter(tables, point);
  const double fine_rad2 = nsk::integrate_log([&](double f) { return nsk::phase_noise(tables, point, f).total(); },
                                              nsk::jitter_low_hz, nsk::jitter_high_hz, 2000);
  const double fine_ps = std::sqrt(fine_rad2) / (2 * pi * point.out_hz) * 1e12;
  check_near(jitter.total_ps / fine_ps, 1.0, 1e-3, "total jitter on the two grids");
  // The parts add in power
  const double parts = std::pow(jitter.osc_ps, 2) + std::pow(jitter.pump_ps, 2) + std::pow(jitter.bias_ps, 2) +
                       std::pow(jitter.filter_ps, 2) + std::pow(jitter.detector_ps, 2) +
                       std::pow(jitter.divider_ps, 2);
  check_near(std::sqrt(parts) / jitter.total_ps, 1.0, 1e-9, "root sum of squares of the parts");
});

test::Register limits("noise: the transfers' limits far from the crossover", [] {
  const nsk::Tables tables = nsk::read_tables(test::Synthetic().write("noise_limits"));
  const nsk::LoopGain gain = nsk::loop_gain(tables, 250.0, 2, 2);
  const nsk::LockPoint point = nsk::lock_point(tables, 250.0, 2, 2);
  check_near(point.icp_a, gain.icp_ua * 1e-6, 1e-15, "the lock point's current is the loop's");
  check_near(point.kvco_hz_per_v, gain.kvco_ghz_per_v * 1e9, 1.0, "the lock point's gain is the loop's");
  const double n = 16.0;

  // Far above the crossover the loop lets the oscillator's phase through: within 2 % at 100 times
  const double high_hz = 100 * gain.crossover_mhz * 1e6;
  check_near(std::abs(nsk::transfers(point, high_hz).osc), 1.0, 0.02, "oscillator high-pass at 100 fc");
  // Far below it the oscillator is held: its transfer falls as f^2
  const double low_hz = 1e3;
  const nsk::Transfers low = nsk::transfers(point, low_hz);
  check(std::abs(low.osc) < 1e-4, "oscillator suppressed at 1 kHz");
  const double low2 = std::abs(nsk::transfers(point, 2 * low_hz).osc);
  check_near(low2 / std::abs(low.osc), 4.0, 0.01, "oscillator transfer rises as f^2");

  // The detector's reference phase is multiplied by N at low frequency: within 0.1 %
  check_near(std::abs(low.detector), n, 0.001 * n, "detector at 1 kHz");
  check(std::abs(std::arg(low.detector)) < 0.01, "detector in phase at 1 kHz");
  // and falls away above the crossover
  check(std::abs(nsk::transfers(point, high_hz).detector) < 0.05 * n, "detector at 100 fc");

  // A current into vctrl is cancelled by a phase error of 2 pi I / Icp at the divider: N times that at the output
  const double current_low = 2 * pi * n / point.icp_a;
  check_near(std::abs(low.current) / current_low, 1.0, 0.005, "current at 1 kHz");
  // R1's voltage moves vctrl only through C1's current: 2 pi N omega C1 / Icp at low frequency
  const double filter_low = 2 * pi * n * 2 * pi * low_hz * point.c1_f / point.icp_a;
  check_near(std::abs(low.filter) / filter_low, 1.0, 0.01, "R1's voltage at 1 kHz");
});

test::Register worst("noise: the worst lock point is the largest total in either order", [] {
  nsk::Jitter small, large;
  small.total_ps = 1.2;
  small.osc_ps = 1.0;
  large.total_ps = 2.5;
  large.osc_ps = 0.5;  // the pick is by the total, not by a part
  check(nsk::worst_jitter({small, large}) == 1, "larger second");
  check(nsk::worst_jitter({large, small}) == 0, "larger first");
  check(nsk::worst_jitter({small, large, small}) == 1, "larger in the middle");
  check_throws([] { nsk::worst_jitter({}); }, "no lock point");
});

test::Register committed("noise: the committed synthetic tables read back", [] {
  const nsk::Tables tables = nsk::read_tables(folder_with_noise("noise_good"));
  check(tables.osc_noise.has_value() && tables.loop_noise.has_value(), "both noise tables read");
  check_near(tables.osc_noise->f0_hz, 4.0e9, 1.0, "f0 from the comment line");
  check_near(tables.osc_noise->thermal_rad2_per_hz(1e6) / 3.2e-9, 1.0, 1e-6, "thermal at 1 MHz");
  check_near(tables.osc_noise->flicker_rad2_per_hz(1e6) / (1.28e-8 / 8), 1.0, 1e-6, "flicker at 1 MHz");
  check_near(tables.loop_noise->pump_a2_per_hz(1e7) / 2.6e-24, 1.0, 1e-6, "pump at its corner");
  check_near(tables.loop_noise->detector_s2_per_hz(1e9) / (2e-34 * 1.001), 1.0, 1e-6, "detector at 1 GHz");
  check_near(tables.loop_noise->divider_s2_per_hz(1e6) / (1.5e-34 * 3), 1.0, 1e-6, "divider at its corner");
  check(tables.loop_noise->pump_trim == 2, "pump's trim from the comment line");
  check_near(tables.loop_noise->pump_icp_a, 100e-6, 1e-12, "pump's current from the comment line");
});

test::Register optional("noise: the tables are optional except for the bench", [] {
  const std::string folder = test::Synthetic().write("noise_none");
  const nsk::Tables tables = nsk::read_tables(folder);
  check(!tables.osc_noise && !tables.loop_noise, "no noise tables");
  check_throws([&] { nsk::phase_noise(tables, nsk::lock_point(tables, 250.0, 2, 2), 1e6); }, "phase noise");
  check(!test::cli_path().empty(), "nskmodel path given to the runner");
  const std::string gain = test::cli_path() + " loopgain --tables " + folder +
                           " --ref-mhz 250 --band 2 --trim 2 > /dev/null 2>&1";
  check(std::system(gain.c_str()) == 0, "loopgain without noise tables");
  const std::string bench = test::cli_path() + " bench --tables " + folder + " > /dev/null 2>&1";
  check(std::system(bench.c_str()) != 0, "bench without noise tables");
  const std::string bench_no = test::cli_path() + " bench --tables " + folder + " --jitter no > " + folder +
                               "/bench_no.out 2> /dev/null";
  check(std::system(bench_no.c_str()) == 0, "bench without noise tables and --jitter no");
  check(read_text(folder + "/bench_no.out").find("jitter_ps") == std::string::npos, "no jitter figure with --jitter no");
  const std::string bench_bad = test::cli_path() + " bench --tables " + folder + " --jitter maybe > /dev/null 2>&1";
  check(std::system(bench_bad.c_str()) != 0, "bench with a garbled --jitter");
  const std::string noise = test::cli_path() + " noise --tables " + folder + " --csv " + folder +
                            "/noise_out.csv > /dev/null 2>&1";
  check(std::system(noise.c_str()) != 0, "noise without noise tables");
});

test::Register cli("noise: the bench prints every jitter figure, the noise command writes its rows", [] {
  check(!test::cli_path().empty(), "nskmodel path given to the runner");
  const std::string folder = folder_with_noise("noise_cli");
  const std::string out = folder + "/bench.out";
  const std::string bench = test::cli_path() + " bench --tables " + folder + " > " + out + " 2> /dev/null";
  check(std::system(bench.c_str()) == 0, "bench with noise tables");
  const std::string text = read_text(out);
  for (const char* name : {"jitter_ps = ", "jitter_osc_ps = ", "jitter_pump_ps = ", "jitter_bias_ps = ",
                           "jitter_filter_ps = ", "jitter_detector_ps = ", "jitter_divider_ps = "}) {
    const auto at = text.find(std::string("\n") + name);
    check(at != std::string::npos, std::string("bench prints ") + name);
    const double value = std::atof(text.c_str() + at + 1 + std::string(name).size());
    check(value > 0 && value < 100, std::string(name) + "in a plausible range");
  }

  const std::string csv = folder + "/noise.csv";
  const std::string noise = test::cli_path() + " noise --tables " + folder + " --ref-mhz 250 --band 2 --trim 2 --csv " +
                            csv + " > /dev/null 2>&1";
  check(std::system(noise.c_str()) == 0, "noise command");
  std::ifstream file(csv);
  std::string line;
  int rows = 0;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#' || line[0] == 'f') continue;
    ++rows;
  }
  check(rows == 121, "1 kHz to 1 GHz at 20 points a decade");
  check(read_text(csv).find("detector_rad2_per_hz,divider_rad2_per_hz,total_rad2_per_hz") != std::string::npos,
        "the divider's column in the noise command's header");
});

test::Register garbled("noise: a missing or garbled noise table fails", [] {
  struct Damage {
    const char* file;
    const char* from;
    const char* to;
    const char* what;
  };
  const Damage damages[] = {
      {"noise_osc.csv", "flicker_rad2_per_hz", "flicker", "a missing column"},
      {"noise_loop.csv", "detector_s2_per_hz", "detector_s2", "a missing column"},
      {"noise_osc.csv", "\n1.000000e+06,3.200000e-09", "\n1.000000e+06,-3.200000e-09", "a negative value"},
      {"noise_loop.csv", "\n1.000000e+06,", "\n1.000000e+06,x", "a garbled number"},
      {"noise_loop.csv", "\n1.000000e+06,1.430000e-23", "\n1.000000e+06,nan", "a value that is not finite"},
      {"noise_osc.csv", "f0_hz=4.0e9", "f0=4.0e9", "no f0_hz"},
      {"noise_osc.csv", "f0_hz=4.0e9", "f0_hz=4.0GHz", "a garbled f0_hz"},
      {"noise_osc.csv", "\n1.000000e+06,", "\n1.000000e+08,", "frequencies out of order"},
      {"noise_loop.csv", "\n1.000000e+09,", "\n9.000000e+08,", "a table that stops short of 1 GHz"},
      {"noise_osc.csv", "\n1.000000e+03,", "\n1.000000e+03,1,", "an extra field"},
      {"noise_loop.csv", "divider_s2_per_hz", "divider", "a missing divider column"},
      {"noise_loop.csv", "2.002000e-31,3.001500e-31", "2.002000e-31,-3.001500e-31", "a negative divider value"},
      {"noise_loop.csv", "pump_trim=2", "trim=2", "no pump_trim"},
      {"noise_loop.csv", "pump_trim=2", "pump_trim=4", "a pump_trim out of range"},
      {"noise_loop.csv", "pump_trim=2", "pump_trim=1.5", "a pump_trim that is not whole"},
      {"noise_loop.csv", "pump_icp_ua=100", "pump_icp=100", "no pump_icp_ua"},
      {"noise_loop.csv", "pump_icp_ua=100", "pump_icp_ua=100uA", "a garbled pump_icp_ua"},
      {"noise_loop.csv", "pump_icp_ua=100", "pump_icp_ua=0", "a pump_icp_ua of zero"},
      {"noise_loop.csv", "pump_icp_ua=100", "pump_icp_ua=100 pump_icp_ua=90", "pump_icp_ua given twice"},
  };
  int index = 0;
  for (const Damage& damage : damages) {
    const std::string folder = folder_with_noise("noise_garbled_" + std::to_string(index++));
    replace(folder + "/" + damage.file, damage.from, damage.to);
    check_table_error([&] { nsk::read_tables(folder); }, std::string(damage.file) + ": " + damage.what);
  }

  // Too few rows: drop one
  {
    const std::string folder = folder_with_noise("noise_short");
    std::string text = read_text(folder + "/noise_loop.csv");
    const auto at = text.find("\n1.000000e+06,");
    text.erase(at, text.find('\n', at + 1) - at);
    test::write_file(folder + "/noise_loop.csv", text);
    check_table_error([&] { nsk::read_tables(folder); }, "60 rows");
  }

  // One table without the other: the bench can't run
  {
    const std::string folder = folder_with_noise("noise_half");
    std::filesystem::remove(folder + "/noise_loop.csv");
    check(!test::cli_path().empty(), "nskmodel path given to the runner");
    const std::string bench = test::cli_path() + " bench --tables " + folder + " > /dev/null 2>&1";
    check(std::system(bench.c_str()) != 0, "bench with noise_osc.csv alone");
  }
});

}  // namespace
