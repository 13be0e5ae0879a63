// nskmodel: the loop model's command line
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "noise.hpp"
#include "pllmodel.hpp"
#include "supply.hpp"

namespace {

constexpr double ref_low_mhz = 212.5;
constexpr double ref_high_mhz = 287.5;
constexpr double divide_ratio = 16.0;

struct Arguments {
  std::map<std::string, std::string> values;

  bool has(const std::string& name) const { return values.count(name) != 0; }
  std::string text(const std::string& name) const {
    const auto found = values.find(name);
    if (found == values.end()) throw std::invalid_argument("missing --" + name);
    return found->second;
  }
  std::string text(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
  }
  double number(const std::string& name) const {
    const std::string value = text(name);
    char* end = nullptr;
    const double result = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || !std::isfinite(result)) {
      throw std::invalid_argument("--" + name + ": not a number: " + value);
    }
    return result;
  }
  double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }
  unsigned code(const std::string& name, unsigned limit) const {
    const double value = number(name);
    if (value < 0 || value >= limit || value != std::floor(value)) {
      throw std::invalid_argument("--" + name + " out of range");
    }
    return static_cast<unsigned>(value);
  }
};

Arguments parse(int argc, char** argv) {
  Arguments arguments;
  for (int i = 2; i < argc; ++i) {
    const std::string word = argv[i];
    if (word.rfind("--", 0) != 0 || i + 1 >= argc) throw std::invalid_argument("unexpected argument " + word);
    arguments.values[word.substr(2)] = argv[++i];
  }
  return arguments;
}

void figure(const std::string& name, double value, int digits = 3) {
  std::printf("%s = %.*f\n", name.c_str(), digits, value);
}

// References at which 16 times the reference falls midway between two adjacent bands' vmid frequencies
std::vector<double> midway_references(const nsk::Tables& tables) {
  std::vector<double> refs;
  for (unsigned band = 0; band + 1 < 16; ++band) {
    const double mid_ghz = 0.5 * (tables.osc.freq_ghz_at(band, tables.blocks.vmid_v) +
                                  tables.osc.freq_ghz_at(band + 1, tables.blocks.vmid_v));
    const double ref_mhz = mid_ghz * 1e3 / divide_ratio;
    if (ref_mhz >= ref_low_mhz && ref_mhz <= ref_high_mhz) refs.push_back(ref_mhz);
  }
  return refs;
}

// The bring-up code's result in a cold start, on stderr
void print_bringup(const nsk::ColdResult& cold) {
  const nsk_result& r = cold.bringup;
  std::fprintf(stderr, "  bring-up: %s at %.3f us (first count %u, whole-window count %u, %lu kHz, range %u, "
               "%u range writes, band %u, trim %u, status 0x%02X)\n", nsk_status_name(cold.bringup_status),
               cold.bringup_us, r.first_count, r.ref_count, r.ref_khz, r.ref_range, r.range_writes, r.band, r.trim,
               r.last_status);
}

int bench(const Arguments& arguments) {
  const nsk::Tables tables = nsk::read_tables(arguments.text("tables"));
  const std::string jitter_mode = arguments.text("jitter", "yes");
  if (jitter_mode != "yes" && jitter_mode != "no") throw std::invalid_argument("--jitter: yes or no, not " + jitter_mode);
  const bool has_noise = tables.osc_noise && tables.loop_noise;
  std::vector<double> refs = {ref_low_mhz, 250.0, ref_high_mhz};
  for (double ref_mhz : midway_references(tables)) refs.push_back(ref_mhz);

  nsk::ColdOptions options;
  options.reg_mhz = arguments.number("reg-mhz", 200.0);

  bool failed = false;
  double worst_lock_us = 0;
  double worst_flag_us = 0;
  std::vector<std::string> lock_points;  // ref_mhz,band,trim,vctrl_v of each start that locked
  std::vector<nsk::Jitter> jitters;
  std::vector<double> jitter_refs;
  double crossover_min_mhz = INFINITY;
  double crossover_max_mhz = 0;
  double margin_min_deg = INFINITY;
  nsk::ColdResult nominal;
  int bringup_cases = 0;
  int bringup_wrong = 0;
  for (double ref_mhz : refs) {
    options.ref_mhz = ref_mhz;
    const nsk::ColdResult cold = nsk::cold_start(tables, options);
    if (ref_mhz == 250.0) nominal = cold;
    const bool agree = cold.rtl_locked && !cold.rtl_false_lock;
    std::fprintf(stderr, "ref %.3f MHz: %s in %.3f us, lock flag at %.3f us, band %u, trim %u, vctrl %.4f V, end "
                 "error %.2f ps, rtl %s%s\n", ref_mhz, cold.locked ? "locked" : "NOT LOCKED", cold.cold_lock_us,
                 cold.lock_flag_us, cold.band, cold.trim, cold.vctrl_v, cold.end_error_ps,
                 cold.rtl_locked ? "locked" : "NOT LOCKED",
                 cold.rtl_false_lock ? ", RTL READ LOCKED WITH THE ERROR OUTSIDE" : "");
    print_bringup(cold);
    ++bringup_cases;
    if (cold.bringup_status != NSK_OK) ++bringup_wrong;
    if (!cold.locked || !agree) {
      failed = true;
      continue;
    }
    worst_lock_us = std::max(worst_lock_us, cold.cold_lock_us);
    worst_flag_us = std::max(worst_flag_us, cold.lock_flag_us);

    // Linear loop at the lock point with the trim the logic picked
    try {
      const nsk::LoopGain gain = nsk::loop_gain(tables, ref_mhz, cold.band, cold.trim);
      std::fprintf(stderr, "  linear loop: crossover %.3f MHz, margin %.2f deg, Kvco %.3f GHz/V, Icp %.2f uA, "
                   "lock vctrl %.4f V\n", gain.crossover_mhz, gain.phase_margin_deg, gain.kvco_ghz_per_v,
                   gain.icp_ua, gain.lock_vctrl_v);
      crossover_min_mhz = std::min(crossover_min_mhz, gain.crossover_mhz);
      crossover_max_mhz = std::max(crossover_max_mhz, gain.crossover_mhz);
      margin_min_deg = std::min(margin_min_deg, gain.phase_margin_deg);
      char line[128];
      std::snprintf(line, sizeof line, "%.6f,%u,%u,%.6f", ref_mhz, cold.band, cold.trim, gain.lock_vctrl_v);
      lock_points.push_back(line);
    } catch (const std::exception& error) {
      std::fprintf(stderr, "  linear loop: %s\n", error.what());
      failed = true;
      continue;
    }

    // Jitter at the same lock point, from the noise tables
    if (!has_noise) continue;
    const nsk::Jitter jitter = nsk::integrated_jitter(tables, nsk::lock_point(tables, ref_mhz, cold.band, cold.trim));
    std::fprintf(stderr, "  jitter 10 kHz to 125 MHz: %.3f ps rms (oscillator %.3f, pump %.3f, bias %.3f, "
                 "filter %.3f, detector %.3f, divider %.3f)\n", jitter.total_ps, jitter.osc_ps, jitter.pump_ps,
                 jitter.bias_ps, jitter.filter_ps, jitter.detector_ps, jitter.divider_ps);
    jitters.push_back(jitter);
    jitter_refs.push_back(ref_mhz);
  }

  // The bring-up code just outside the range, far above it and with no reference: each run stops at its error
  struct Outside {
    double ref_mhz;
    bool reference;
    nsk_status expected;
  };
  const Outside outside[] = {{212.0, true, NSK_REF_TOO_SLOW},
                             {288.0, true, NSK_REF_TOO_FAST},
                             {300.0, true, NSK_REF_TOO_FAST},
                             {250.0, false, NSK_REF_ABSENT}};
  for (const Outside& run : outside) {
    options.ref_mhz = run.ref_mhz;
    options.reference = run.reference;
    const nsk::ColdResult cold = nsk::cold_start(tables, options);
    const bool right = cold.bringup_status == run.expected;
    char where[64];
    if (run.reference) {
      std::snprintf(where, sizeof where, "at %.3f MHz", run.ref_mhz);
    } else {
      std::snprintf(where, sizeof where, "with no reference");
    }
    std::fprintf(stderr, "bring-up %s: %s (%s%s), returned at %.3f us, whole-window count %u\n", where,
                 nsk_status_name(cold.bringup_status), right ? "expected" : "WRONG, expected ",
                 right ? "" : nsk_status_name(run.expected), cold.bringup_us, cold.bringup.ref_count);
    ++bringup_cases;
    if (!right) ++bringup_wrong;
  }
  options.reference = true;

  // Every run of the bring-up code above, and those whose result was not the expected one; no row reads these
  // two figures: a wrong result fails the bench (exit 1)
  std::printf("bringup_cases = %d\n", bringup_cases);
  std::printf("bringup_wrong = %d\n", bringup_wrong);
  if (bringup_wrong > 0) {
    std::fprintf(stderr, "nskmodel bench: the bring-up code returned a wrong result in %d of %d runs\n", bringup_wrong,
                 bringup_cases);
    failed = true;
  }

  // The lock points at which the ring's pushing is measured, only when every cold start locked: no stale file
  const std::string lock_points_csv = arguments.text("lockpoints-out", "");
  if (!lock_points_csv.empty() && failed) std::filesystem::remove(lock_points_csv);
  if (failed) {
    std::fprintf(stderr, "nskmodel bench: a cold start failed to lock, the RTL's lock flag disagreed, or the "
                 "bring-up code returned a wrong result\n");
    return 1;
  }
  if (!lock_points_csv.empty()) {
    std::ofstream out(lock_points_csv);
    if (!out) throw std::runtime_error("cannot write " + lock_points_csv);
    out << "# generated by nskmodel bench: tables " << arguments.text("tables") << ", one line a cold start that "
        << "locked, vctrl the linear loop's lock point at the band\n";
    out << "ref_mhz,band,trim,vctrl_v\n";
    for (const std::string& line : lock_points) out << line << "\n";
    out.close();
    if (!out) throw std::runtime_error("short write to " + lock_points_csv);
    std::fprintf(stderr, "nskmodel bench: %zu lock points written to %s\n", lock_points.size(),
                 lock_points_csv.c_str());
  }
  figure("cold_lock_us", worst_lock_us);
  figure("cold_lock_flag_us", worst_flag_us);
  figure("crossover_min_mhz", crossover_min_mhz);
  figure("crossover_max_mhz", crossover_max_mhz);
  figure("phase_margin_deg", margin_min_deg, 2);
  std::printf("lock_band = %u\n", nominal.band);
  std::printf("lock_trim = %u\n", nominal.trim);
  figure("lock_vctrl_v", nominal.vctrl_v, 4);

  // The jitter row needs both noise tables: without them the bench fails after its other figures, unless
  // the caller asked for no jitter (the loop bench, which has no jitter row)
  if (jitter_mode == "no") {
    std::fprintf(stderr, "nskmodel bench: --jitter no, so no jitter figures\n");
    return 0;
  }
  if (!has_noise) {
    std::fprintf(stderr, "nskmodel bench: no noise_osc.csv or no noise_loop.csv in the table folder, so no jitter\n");
    return 1;
  }
  const std::size_t worst = nsk::worst_jitter(jitters);
  const nsk::Jitter& jitter = jitters[worst];
  std::fprintf(stderr, "jitter: an estimate from the simulated impulse sensitivity and device noise in the noise "
               "tables, through the linear loop; not from a noiseless transient. Worst of %zu lock points at "
               "%.3f MHz\n", jitters.size(), jitter_refs[worst]);
  figure("jitter_ps", jitter.total_ps);
  figure("jitter_osc_ps", jitter.osc_ps);
  figure("jitter_pump_ps", jitter.pump_ps);
  figure("jitter_bias_ps", jitter.bias_ps);
  figure("jitter_filter_ps", jitter.filter_ps);
  figure("jitter_detector_ps", jitter.detector_ps);
  figure("jitter_divider_ps", jitter.divider_ps);
  std::fprintf(stderr, "the pump's and bias's noise table is at trim %u, %.2f uA; the model scales it by the square "
               "of each lock point's current over that\n", tables.loop_noise->pump_trim,
               tables.loop_noise->pump_icp_a * 1e6);
  return 0;
}

// Output phase noise by source at one lock point, for a plot
int noise(const Arguments& arguments) {
  const nsk::Tables tables = nsk::read_tables(arguments.text("tables"));
  if (!tables.osc_noise || !tables.loop_noise) {
    throw nsk::TableError("no noise_osc.csv or no noise_loop.csv in " + arguments.text("tables"));
  }
  const double ref_mhz = arguments.number("ref-mhz", tables.blocks.ref_mhz_nominal);

  // The band and trim given, or those the logic picks in a cold start at this reference
  unsigned band = 0;
  unsigned trim = 0;
  if (arguments.has("band")) {
    band = arguments.code("band", 16);
    const std::string trim_text = arguments.text("trim");
    trim = trim_text == "auto" ? nsk::rtl_trim(tables, ref_mhz, band) : arguments.code("trim", 4);
  } else {
    if (arguments.has("trim")) throw std::invalid_argument("--trim needs --band");
    nsk::ColdOptions options;
    options.ref_mhz = ref_mhz;
    const nsk::ColdResult cold = nsk::cold_start(tables, options);
    if (!cold.locked) throw std::runtime_error("the cold start did not lock, so there is no lock point");
    band = cold.band;
    trim = cold.trim;
  }
  const nsk::LockPoint point = nsk::lock_point(tables, ref_mhz, band, trim);
  const nsk::Jitter jitter = nsk::integrated_jitter(tables, point);

  std::ofstream out(arguments.text("csv"));
  if (!out) throw std::runtime_error("cannot write " + arguments.text("csv"));
  char line[512];
  std::snprintf(line, sizeof line, "# generated by nskmodel noise: output phase noise by source, an estimate from "
                "the noise tables through the linear loop; reference %.3f MHz, band %u, trim %u, jitter 10 kHz to "
                "125 MHz %.3f ps rms\n", ref_mhz, band, trim, jitter.total_ps);
  out << line;
  out << "freq_hz,osc_thermal_rad2_per_hz,osc_flicker_rad2_per_hz,pump_rad2_per_hz,bias_rad2_per_hz,"
         "filter_rad2_per_hz,detector_rad2_per_hz,divider_rad2_per_hz,total_rad2_per_hz,total_dbc_per_hz\n";

  // The tables' span, 1 kHz to 1 GHz, at 20 points a decade
  const int points = 6 * 20;
  for (int k = 0; k <= points; ++k) {
    const double f = nsk::noise_table_low_hz * std::pow(10.0, 6.0 * k / points);
    const nsk::PhaseNoise n = nsk::phase_noise(tables, point, f);
    // L(f) in dBc/Hz is half the one-sided phase PSD
    std::snprintf(line, sizeof line, "%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.3f\n", f, n.osc_thermal,
                  n.osc_flicker, n.pump, n.bias, n.filter, n.detector, n.divider, n.total(),
                  10 * std::log10(0.5 * n.total()));
    out << line;
  }
  if (!out) throw std::runtime_error("cannot write " + arguments.text("csv"));

  figure("jitter_ps", jitter.total_ps);
  figure("jitter_osc_ps", jitter.osc_ps);
  figure("jitter_pump_ps", jitter.pump_ps);
  figure("jitter_bias_ps", jitter.bias_ps);
  figure("jitter_filter_ps", jitter.filter_ps);
  figure("jitter_detector_ps", jitter.detector_ps);
  figure("jitter_divider_ps", jitter.divider_ps);
  std::printf("band = %u\n", band);
  std::printf("trim = %u\n", trim);
  std::fprintf(stderr, "nskmodel noise: an estimate from simulated impulse sensitivity and device noise, not from a "
               "noiseless transient; %d frequencies written to %s\n", points + 1, arguments.text("csv").c_str());
  return 0;
}

int loopgain(const Arguments& arguments) {
  const nsk::Tables tables = nsk::read_tables(arguments.text("tables"));
  const double ref_mhz = arguments.number("ref-mhz");
  const unsigned band = arguments.code("band", 16);
  const std::string trim_text = arguments.text("trim");
  const unsigned trim = trim_text == "auto" ? nsk::rtl_trim(tables, ref_mhz, band) : arguments.code("trim", 4);
  const nsk::LoopGain gain = nsk::loop_gain(tables, ref_mhz, band, trim);
  figure("crossover_mhz", gain.crossover_mhz);
  figure("phase_margin_deg", gain.phase_margin_deg, 2);
  figure("kvco_ghz_per_v", gain.kvco_ghz_per_v);
  figure("icp_ua", gain.icp_ua, 2);
  figure("lock_vctrl_v", gain.lock_vctrl_v, 4);
  std::printf("trim = %u\n", trim);
  return 0;
}

int step(const Arguments& arguments) {
  const nsk::Tables tables = nsk::read_tables(arguments.text("tables"));
  const double ref_mhz = arguments.number("ref-mhz", 250.0);
  const double step_ps = arguments.number("step-ps", 100.0);
  const long cycles = static_cast<long>(arguments.number("cycles"));
  const long settle_cycles = static_cast<long>(arguments.number("settle-cycles", 1000));
  const long before_cycles = static_cast<long>(arguments.number("before-cycles", 32));
  const double start_ps = arguments.number("start-ps", 0.0);
  const long start_cycles = static_cast<long>(arguments.number("start-cycles", 0));
  if (cycles <= 0 || before_cycles <= 0 || settle_cycles < before_cycles)
    throw std::invalid_argument("--cycles, --before-cycles or --settle-cycles");
  if (arguments.has("start-ps") != arguments.has("start-cycles") || start_cycles < 0 ||
      (arguments.has("start-ps") && start_cycles < before_cycles))
    throw std::invalid_argument("--start-ps needs --start-cycles of at least --before-cycles");

  nsk::Pll pll(tables, nsk::LogicKind::fixed);
  pll.set_ref_mhz(ref_mhz);
  nsk::Controls controls;
  controls.bias_en = true;
  controls.pfd_en = true;
  controls.div_rst = false;
  controls.band = arguments.code("band", 16);
  controls.trim = arguments.code("trim", 4);
  pll.force_controls(controls);
  pll.start_in_lock(arguments.number("vctrl"));

  // Settle in lock, start from an error if asked, step the reference, record from the cycles before the step
  pll.run_ref_cycles(settle_cycles);
  if (start_cycles > 0) {
    pll.step_ref_phase_ps(start_ps);
    pll.run_ref_cycles(start_cycles);
  }
  const long step_cycle = pll.ref_cycles();
  pll.step_ref_phase_ps(step_ps);
  pll.run_ref_cycles(cycles + 1);

  std::ofstream out(arguments.text("out"));
  if (!out) throw std::runtime_error("cannot write " + arguments.text("out"));
  out << "# generated by nskmodel step: reference " << ref_mhz << " MHz, band " << controls.band << ", trim "
      << controls.trim << ", step " << step_ps << " ps";
  if (start_cycles > 0) out << " after " << start_cycles << " cycles from a " << start_ps << " ps step";
  out << "\n";
  out << "cycle,error_ps\n";
  int written = 0;
  for (const nsk::ErrorSample& sample : pll.errors()) {
    const long cycle = sample.cycle - step_cycle - 1;
    if (cycle < -before_cycles || cycle >= cycles) continue;
    if (std::isnan(sample.error_s)) throw std::runtime_error("a cycle with no fdiv edge");
    char line[64];
    std::snprintf(line, sizeof line, "%ld,%.4f\n", cycle, sample.error_s * 1e12);
    out << line;
    ++written;
  }
  if (written != cycles + before_cycles) throw std::runtime_error("short step run");
  std::fprintf(stderr, "nskmodel step: %d cycles written to %s\n", written, arguments.text("out").c_str());
  return 0;
}

int cold(const Arguments& arguments) {
  const nsk::Tables tables = nsk::read_tables(arguments.text("tables"));
  nsk::ColdOptions options;
  options.ref_mhz = arguments.number("ref-mhz");
  options.reg_mhz = arguments.number("reg-mhz", 200.0);
  options.run_us = arguments.number("run-us", 20.0);
  options.trace_csv = arguments.text("trace", "");
  const nsk::ColdResult result = nsk::cold_start(tables, options);
  print_bringup(result);
  if (result.locked) figure("cold_lock_us", result.cold_lock_us);
  if (result.rtl_locked) figure("cold_lock_flag_us", result.lock_flag_us);
  std::printf("band = %u\n", result.band);
  std::printf("trim = %u\n", result.trim);
  std::printf("rtl_locked = %d\n", result.rtl_locked ? 1 : 0);
  std::fprintf(stderr, "vctrl %.4f V, end error %.2f ps%s\n", result.vctrl_v, result.end_error_ps,
               result.rtl_false_lock ? ", RTL read locked with the error outside" : "");
  if (!result.locked) std::fprintf(stderr, "nskmodel cold: no lock\n");
  return (result.locked && result.rtl_locked && !result.rtl_false_lock) ? 0 : 1;
}

// The reference sweep (design review R2): a cold start at every reference step from 212.5 to 287.5 MHz, each
// run as the bench's cold starts are, then the linear loop at its lock point with the band and trim the logic
// picked. One CSV row a step; a step that fails is written as it is and the command exits 1 after the last.
int sweep(const Arguments& arguments) {
  const std::string tables_dir = arguments.text("tables");
  const nsk::Tables tables = nsk::read_tables(tables_dir);
  const double from_mhz = arguments.number("from-mhz", ref_low_mhz);
  const double to_mhz = arguments.number("to-mhz", ref_high_mhz);
  const double step_mhz = arguments.number("step-mhz", 0.5);
  if (step_mhz <= 0 || to_mhz < from_mhz) throw std::invalid_argument("--from-mhz, --to-mhz or --step-mhz");
  const long steps = std::lround((to_mhz - from_mhz) / step_mhz) + 1;
  if (std::fabs(from_mhz + (steps - 1) * step_mhz - to_mhz) > 1e-9)
    throw std::invalid_argument("--to-mhz is not a whole number of steps from --from-mhz");

  nsk::ColdOptions options;
  options.reg_mhz = arguments.number("reg-mhz", 200.0);

  const std::string csv = arguments.text("csv");
  std::ofstream out(csv);
  if (!out) throw std::runtime_error("cannot write " + csv);
  char line[512];
  std::snprintf(line, sizeof line, "# generated by nskmodel sweep: tables %s, references %.3f to %.3f MHz in %.3f "
                "MHz steps, each a cold start of %ld..%ld reference cycles (%.1f us), reg_clk %.1f MHz, lock "
                "within %.1f ps\n", tables_dir.c_str(), from_mhz, to_mhz, step_mhz,
                std::lround(options.run_us * from_mhz), std::lround(options.run_us * to_mhz), options.run_us,
                options.reg_mhz, options.tolerance_ps);
  out << line;
  out << "ref_mhz,result,cold_lock_us,rtl_locked,rtl_false_lock,band,trim,vctrl_v,end_error_ps,crossover_mhz,"
         "phase_margin_deg,kvco_ghz_per_v,icp_ua\n";

  long failed = 0;
  for (long k = 0; k < steps; ++k) {
    options.ref_mhz = from_mhz + k * step_mhz;
    const nsk::ColdResult cold = nsk::cold_start(tables, options);

    // The result as the bench judges it: no lock, the RTL's flag disagreeing, or no linear loop at the point
    std::string result = "ok";
    if (!cold.locked) {
      result = "no_lock";
    } else if (!cold.rtl_locked || cold.rtl_false_lock) {
      result = "rtl_disagrees";
    }
    std::string gain_fields = ",,,";
    if (cold.locked) {
      try {
        const nsk::LoopGain gain = nsk::loop_gain(tables, options.ref_mhz, cold.band, cold.trim);
        std::snprintf(line, sizeof line, "%.4f,%.3f,%.4f,%.3f", gain.crossover_mhz, gain.phase_margin_deg,
                      gain.kvco_ghz_per_v, gain.icp_ua);
        gain_fields = line;
      } catch (const std::exception& error) {
        std::fprintf(stderr, "ref %.3f MHz: linear loop: %s\n", options.ref_mhz, error.what());
        if (result == "ok") result = "no_linear_loop";
      }
    }
    if (result != "ok") ++failed;
    std::string lock_field;
    if (cold.locked) {
      std::snprintf(line, sizeof line, "%.4f", cold.cold_lock_us);
      lock_field = line;
    }
    std::snprintf(line, sizeof line, "%.3f,%s,%s,%d,%d,%u,%u,%.5f,%.3f,%s\n", options.ref_mhz, result.c_str(),
                  lock_field.c_str(), cold.rtl_locked ? 1 : 0, cold.rtl_false_lock ? 1 : 0, cold.band, cold.trim,
                  cold.vctrl_v, cold.end_error_ps, gain_fields.c_str());
    out << line;
    std::fprintf(stderr, "ref %.3f MHz: %s, %s%s, band %u, trim %u\n", options.ref_mhz, result.c_str(),
                 cold.locked ? "lock in " : "no lock", lock_field.c_str(), cold.band, cold.trim);
  }
  // The last line says the sweep ran to its end
  out << "# end: " << steps << " steps, " << failed << " failed\n";
  out.close();
  if (!out) throw std::runtime_error("short write to " + csv);
  std::printf("steps = %ld\n", steps);
  std::printf("failed_steps = %ld\n", failed);
  return failed == 0 ? 0 : 1;
}

// Supply transfer: at each lock point of a push file, the peak output time per mV peak of a supply tone from
// 100 kHz to 1 GHz, with the ring on vring (the supply table's H) and on vdd (H = 1); the worst of them all
int supply(const Arguments& arguments) {
  const std::string tables_dir = arguments.text("tables");
  const nsk::Tables tables = nsk::read_tables(tables_dir);
  if (!tables.supply) throw nsk::TableError("no supply.csv in " + tables_dir);
  const std::string push_file = arguments.text("push");
  const std::vector<nsk::PushPoint> pushes = nsk::read_push_points(push_file);

  // Each lock point over the grid
  std::vector<nsk::SupplyCurve> curves;
  double worst_vdd_ps_per_mv = 0;
  for (const nsk::PushPoint& push : pushes) {
    curves.push_back(nsk::supply_curve(tables, push));
    const nsk::SupplyCurve& curve = curves.back();
    std::fprintf(stderr, "ref %.3f MHz, band %u, trim %u, lock vctrl %.4f V, push %.3f GHz/V: on vring %.4f ps/mV "
                 "at %.3f MHz, on vdd %.4f ps/mV at %.3f MHz\n", push.ref_mhz, push.band, push.trim,
                 curve.lock_vctrl_v, push.push_ghz_per_v, curve.vring_ps_per_mv[curve.worst],
                 curve.freq_hz[curve.worst] * 1e-6, curve.vdd_ps_per_mv[curve.worst_vdd],
                 curve.freq_hz[curve.worst_vdd] * 1e-6);
    worst_vdd_ps_per_mv = std::max(worst_vdd_ps_per_mv, curve.vdd_ps_per_mv[curve.worst_vdd]);
  }
  const nsk::SupplyCurve& worst = curves[nsk::worst_supply(curves)];

  // The worst lock point's curve, for a plot
  if (arguments.has("curve-out")) {
    const std::string csv = arguments.text("curve-out");
    std::ofstream out(csv);
    if (!out) throw std::runtime_error("cannot write " + csv);
    char line[512];
    std::snprintf(line, sizeof line, "# generated by nskmodel supply: peak output time per mV peak of a supply tone "
                  "at the worst lock point, reference %.3f MHz, band %u, trim %u, push %.3f GHz/V; tables %s, "
                  "lock points %s\n", worst.push.ref_mhz, worst.push.band, worst.push.trim,
                  worst.push.push_ghz_per_v, tables_dir.c_str(), push_file.c_str());
    out << line;
    out << "freq_hz,vring_ps_per_mv,vdd_ps_per_mv\n";
    for (std::size_t k = 0; k < worst.freq_hz.size(); ++k) {
      std::snprintf(line, sizeof line, "%.6g,%.6g,%.6g\n", worst.freq_hz[k], worst.vring_ps_per_mv[k],
                    worst.vdd_ps_per_mv[k]);
      out << line;
    }
    out.close();
    if (!out) throw std::runtime_error("short write to " + csv);
    std::fprintf(stderr, "nskmodel supply: %zu frequencies written to %s\n", worst.freq_hz.size(), csv.c_str());
  }

  figure("supply_ps_per_mv", worst.vring_ps_per_mv[worst.worst], 4);
  figure("supply_worst_mhz", worst.freq_hz[worst.worst] * 1e-6);
  figure("supply_worst_ref_mhz", worst.push.ref_mhz);
  figure("supply_vdd_ps_per_mv", worst_vdd_ps_per_mv, 4);
  std::fprintf(stderr, "nskmodel supply: worst of %zu lock points, 100 kHz to 1 GHz at %d points a decade, "
               "through the linear loop\n", curves.size(), nsk::supply_points_per_decade);
  return 0;
}

// The free-running ring's transfer from a supply tone, no loop: the figure a transistor run with a tone checks.
// It reads the supply table alone, so a bench that measures the rail and the ring needs no loop tables.
int supply_tone(const Arguments& arguments) {
  const std::string tables_dir = arguments.text("tables");
  if (!std::filesystem::exists(tables_dir + "/supply.csv")) throw nsk::TableError("no supply.csv in " + tables_dir);
  const nsk::SupplyTable supply = nsk::read_supply(tables_dir + "/supply.csv");
  const double push_ghz_per_v = arguments.number("push-ghz-per-v");
  const double freq_hz = arguments.number("freq-hz");
  const double f0_ghz = arguments.number("f0-ghz");
  if (!(freq_hz > 0) || !(f0_ghz > 0)) throw std::invalid_argument("--freq-hz and --f0-ghz must be positive");
  const double open_ps_per_mv =
      nsk::open_supply_ps_per_mv(push_ghz_per_v * 1e9, supply.transfer_at(freq_hz), freq_hz, f0_ghz * 1e9);
  if (!std::isfinite(open_ps_per_mv)) throw std::runtime_error("a figure that is not finite");
  figure("open_ps_per_mv", open_ps_per_mv, 6);
  return 0;
}

void usage() {
  std::fprintf(stderr,
               "usage: nskmodel bench --tables DIR [--reg-mhz F] [--jitter yes|no] [--lockpoints-out CSV]\n"
               "       nskmodel loopgain --tables DIR --ref-mhz F --band B --trim T|auto\n"
               "       nskmodel step --tables DIR --ref-mhz F --band B --trim T --vctrl V --step-ps P --cycles N"
               " --out CSV\n"
               "                    [--before-cycles 32] [--start-ps P --start-cycles N]\n"
               "       nskmodel cold --tables DIR --ref-mhz F [--reg-mhz F] [--run-us T] [--trace CSV]\n"
               "       nskmodel noise --tables DIR [--ref-mhz F --band B --trim T|auto] --csv FILE\n"
               "       nskmodel sweep --tables DIR --csv FILE [--from-mhz 212.5 --to-mhz 287.5 --step-mhz 0.5]"
               " [--reg-mhz F]\n"
               "       nskmodel supply --tables DIR --push FILE [--curve-out CSV]\n"
               "       nskmodel supply-tone --tables DIR --push-ghz-per-v K --freq-hz F --f0-ghz F0\n");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    usage();
    return 2;
  }
  const std::string command = argv[1];
  try {
    const Arguments arguments = parse(argc, argv);
    if (command == "bench") return bench(arguments);
    if (command == "loopgain") return loopgain(arguments);
    if (command == "step") return step(arguments);
    if (command == "cold") return cold(arguments);
    if (command == "noise") return noise(arguments);
    if (command == "sweep") return sweep(arguments);
    if (command == "supply") return supply(arguments);
    if (command == "supply-tone") return supply_tone(arguments);
    usage();
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "nskmodel %s: %s\n", command.c_str(), error.what());
    return 1;
  }
}
