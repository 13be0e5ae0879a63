// PLL waveform measurements
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "correction.hpp"
#include "edges.hpp"
#include "isf.hpp"
#include "lock.hpp"
#include "lockpoint.hpp"
#include "mismatch.hpp"
#include "noise.hpp"
#include "offset.hpp"
#include "osc.hpp"
#include "osc_noise.hpp"
#include "phase.hpp"
#include "power.hpp"
#include "release.hpp"
#include "ringorder.hpp"
#include "ripple.hpp"
#include "rot_spacing.hpp"
#include "table.hpp"
#include "rotator.hpp"
#include "spacing.hpp"
#include "step.hpp"
#include "tone.hpp"
#include "waveform.hpp"

namespace {

using meas::Error;

constexpr double ps_per_s = 1e12;
constexpr double ns_per_s = 1e9;
constexpr double default_band_v = 0.02;
const double pi = std::acos(-1.0);

const char* usage =
    "usage:\n"
    "  nskmeas loop --wave FILE --ref COL --fb COL --supply COL --vdd V --level V\n"
    "               --step-at S [--window-from S] [--tol-ps 25] [--hold 32] [--end-hold 4]\n"
    "               [--fb-level V] [--band V] [--edges-out CSV]\n"
    "  nskmeas step-compare --measured CSV --model CSV --step-ps PS [--least-edges 8]\n"
    "  nskmeas correction --wave FILE --ref COL --fb COL --level V --from S\n"
    "               [--cycles 10] [--clk COL --ratio N] [--fb-level V] [--band V]\n"
    "  nskmeas period --wave FILE --col COL --level V [--last N] [--band V]\n"
    "  nskmeas edges --wave FILE --col COL --level V --edge rise|fall [--band V]\n"
    "  nskmeas power --wave FILE --supply COL --vdd V --from S --to S\n"
    "  nskmeas rotator --wave FILE --ring-cols COL,.. --out-cols COL,.. --level V --updates CSV\n"
    "               --glitch-tol S --least-pulse RATIO\n"
    "               [--band V] [--positions-out CSV]\n"
    "  nskmeas edge-charge --wave FILE --current-cols COL,.. --edge-cols COL,.. --level V --vdd V\n"
    "               --at S,S,.. --half-window S [--band V]\n"
    "  nskmeas edge-jitter --stages FILE --rate-hz F --from-hz F --to-hz F\n"
    "  nskmeas osc --wave FILE --schedule CSV --level V --vmid V --refs-mhz F,F,.. --ratio N\n"
    "              [--count-error 0.008] [--band V] [--table-out CSV] [--candidates-out CSV]\n"
    "  nskmeas loop-range --table CSV\n"
    "  nskmeas ringorder --wave FILE --cols COL,COL,.. --level V --from S [--tol 0.3] [--hold 8]\n"
    "               [--band V]\n"
    "  nskmeas spans --wave FILE --col COL --level V --spans FILE [--settle S] [--periods first|all]\n"
    "               [--band V]\n"
    "  nskmeas settle --wave FILE --col COL --from S --tol FRACTION\n"
    "  nskmeas slope --wave FILE --col COL --level V --span V --edge rise|fall --from S\n"
    "  nskmeas noise-loop --pump-on FILE --pump-off FILE --filter FILE --r1 OHM --c-zero F\n"
    "              --reset-ps PS --ref-hz HZ --stages FILE --divider-stages FILE --trim T --icp-ua UA\n"
    "              --out CSV --title TEXT\n"
    "  nskmeas ripple --wave FILE --col COL --freq-hz F --from S --cycles N [--window hann|rect]\n"
    "               [--kvco-ghz-per-v K]\n"
    "  nskmeas lock-point --points FILE --target-ghz F [--middle V]\n"
    "  nskmeas isf --wave FILE --cols COL,COL,.. --level V --kicks FILE --from S\n"
    "              [--settle S] [--band V] [--table-out CSV]\n"
    "  nskmeas cycle-points --wave FILE --cols COL,COL,.. --level V --from S --points N\n"
    "              --out CSV [--band V]\n"
    "  nskmeas osc-noise --isf CSV --points FILE --nodes N --vdd V --f0-hz HZ --corner NAME\n"
    "              --writer TEXT --table-out CSV\n"
    "  nskmeas spacing --wave FILE --cols COL,COL,.. --level V --from S --cycles N [--band V]\n"
    "  nskmeas spacing-stats --table CSV [--nodes CSV]\n"
    "  nskmeas mismatch --netlist FILE --instances INST:SUBCKT,.. --seed N --sigma-mv MV\n"
    "               [--count-only 1] [--sigma-only 1]\n"
    "  nskmeas snapshot --wave FILE --at S\n"
    "  nskmeas tone --wave FILE --col COL --level V --freq-hz F --from S --periods N [--band V]\n"
    "  nskmeas offset --wave FILE --ref COL --fb COL --current COL --level V --from S --cycles N\n"
    "               --pattern K [--band V]\n"
    "  nskmeas offset-stats --table CSV [--whole CSV]\n"
    "  nskmeas periodic-source --wave FILE --cols COL,.. --names NODE,.. --from S --period S\n"
    "               --harmonics N [--delays PARAM,..]\n"
    "  nskmeas rot-sens --log FILE --edges N --reads CLASS:EDGE,.. --netlist FILE --seeds-n CSV\n"
    "               --states CSV --sigma-mv MV --max-move-ps PS --out-prefix PREFIX\n";

class Options {
 public:
  Options(const std::vector<std::string>& arguments, const std::set<std::string>& required,
          const std::set<std::string>& optional) {
    for (std::size_t k = 0; k < arguments.size(); k += 2) {
      const std::string& key = arguments[k];
      if (key.size() < 3 || key.compare(0, 2, "--") != 0)
        throw Error("expected an option, got '" + key + "'");
      const std::string name = key.substr(2);
      if (!required.count(name) && !optional.count(name))
        throw Error("unknown option '" + key + "'");
      if (k + 1 >= arguments.size()) throw Error("option '" + key + "' needs a value");
      if (!values_.emplace(name, arguments[k + 1]).second)
        throw Error("option '" + key + "' given twice");
    }
    for (const auto& name : required)
      if (!values_.count(name)) throw Error("missing option '--" + name + "'");
  }

  bool has(const std::string& name) const { return values_.count(name) != 0; }

  std::string text(const std::string& name) const { return values_.at(name); }

  double number(const std::string& name) const {
    const std::string& field = values_.at(name);
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(field.c_str(), &end);
    if (end == field.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
      throw Error("option '--" + name + "' is not a number: '" + field + "'");
    return value;
  }

  double number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
  }

  std::size_t count(const std::string& name, std::size_t fallback) const {
    if (!has(name)) return fallback;
    const std::string& field = values_.at(name);
    char* end = nullptr;
    errno = 0;
    const unsigned long long value = std::strtoull(field.c_str(), &end, 10);
    if (field.empty() || field[0] == '-' || *end != '\0' || errno == ERANGE)
      throw Error("option '--" + name + "' is not a count: '" + field + "'");
    return static_cast<std::size_t>(value);
  }

 private:
  std::map<std::string, std::string> values_;
};

void print_figure(const std::string& name, double value) {
  std::printf("%s = %.9g\n", name.c_str(), value);
}

void print_missing(const std::string& name, const std::string& reason) {
  std::fprintf(stderr, "nskmeas: %s not measured: %s\n", name.c_str(), reason.c_str());
}

int run_loop(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto& time_s = wave.time_s();
  const auto& reference = wave.column(options.text("ref"));
  const auto& feedback = wave.column(options.text("fb"));
  const auto& supply = wave.column(options.text("supply"));
  const double vdd_v = options.number("vdd");
  const double level_v = options.number("level");
  const double band_v = options.number("band", default_band_v);

  // Find the edges
  using meas::Edge;
  const auto reference_rise = meas::crossing_times_s(time_s, reference, level_v, Edge::rise, band_v);
  const auto reference_fall = meas::crossing_times_s(time_s, reference, level_v, Edge::fall, band_v);
  const double feedback_level_v = options.number("fb-level", level_v);
  const auto feedback_rise =
      meas::crossing_times_s(time_s, feedback, feedback_level_v, Edge::rise, band_v);
  const auto feedback_fall =
      meas::crossing_times_s(time_s, feedback, feedback_level_v, Edge::fall, band_v);
  if (reference_rise.size() < 2 || reference_fall.size() < 2)
    throw Error("reference '" + options.text("ref") + "' has fewer than 2 edges");
  const double period_s = meas::median_period_s(reference_rise);

  // Place the window: given, or the hold count of edges before the step
  meas::LockCriteria criteria;
  criteria.step_time_s = options.number("step-at");
  criteria.tolerance_s = options.number("tol-ps", 25.0) / ps_per_s;
  criteria.hold = options.count("hold", 32);
  criteria.end_hold = options.count("end-hold", 4);
  criteria.window_from_s =
      options.number("window-from", criteria.step_time_s -
                                        static_cast<double>(criteria.hold) * period_s);

  // Judge lock before the step and the hold after it
  const auto rise_errors = meas::per_cycle_error(reference_rise, feedback_rise);
  const auto fall_errors = meas::per_cycle_error(reference_fall, feedback_fall);
  const meas::LockJudgement lock = meas::judge_lock(rise_errors, criteria);
  print_figure("locked", lock.locked ? 1.0 : 0.0);
  print_figure("locked_before_step", lock.locked_before_step ? 1.0 : 0.0);
  print_figure("held", lock.held ? 1.0 : 0.0);
  print_figure("slipped", lock.slipped ? 1.0 : 0.0);
  print_figure("window_edges", static_cast<double>(lock.window_edges));
  print_figure("edges_after_step", static_cast<double>(lock.edges_after_step));
  if (lock.lock_time_s)
    print_figure("lock_time_ns", *lock.lock_time_s * ns_per_s);
  else
    print_missing("lock_time_ns", "the window before the step is not locked");

  // Measure the window before the step
  if (lock.window_edges > 0) {
    const double from_s = rise_errors[lock.window_begin].reference_time_s;
    const double to_s = criteria.step_time_s;
    const auto rise_static = meas::static_phase_error_s(rise_errors, from_s, to_s);
    const auto fall_static = meas::static_phase_error_s(fall_errors, from_s, to_s);
    if (rise_static) {
      print_figure("static_phase_error_ps", std::fabs(*rise_static) * ps_per_s);
      print_figure("static_phase_error_signed_ps", *rise_static * ps_per_s);
    } else {
      print_missing("static_phase_error_ps", "unpaired rising edge in the window");
    }
    if (fall_static)
      print_figure("falling_edge_offset_ps", *fall_static * ps_per_s);
    else
      print_missing("falling_edge_offset_ps", "unpaired or no falling edge in the window");
    if (to_s <= time_s.back())
      print_figure("power_mw",
                   meas::average_power_w(time_s, supply, vdd_v, from_s, to_s) * 1e3);
    else
      print_missing("power_mw", "window runs past the end of the waveform");

    // Measure the step response around the static error
    const auto peak = rise_static ? meas::peak_deviation_s(rise_errors, to_s, *rise_static)
                                  : std::nullopt;
    if (peak)
      print_figure("step_peak_ps", *peak * ps_per_s);
    else
      print_missing("step_peak_ps", "no static error, no edge or an unpaired edge after the step");
  } else {
    print_missing("static_phase_error_ps, falling_edge_offset_ps, power_mw, step_peak_ps",
                  "no reference edge between the window start and the step");
  }

  // Write the edge table
  if (options.has("edges-out")) {
    std::ofstream table(options.text("edges-out"));
    if (!table) throw Error(options.text("edges-out") + ": cannot write");
    table << "cycle,t_ref_ns,error_ps,edge_kind\n";
    char line[128];
    for (std::size_t n = 0; n < rise_errors.size(); ++n) {
      const auto& entry = rise_errors[n];
      const char* kind = n < lock.window_begin ? "acquire" : n < lock.step_index ? "window" : "step";
      if (entry.paired)
        std::snprintf(line, sizeof line, "%zu,%.6f,%.4f,%s\n", n,
                      entry.reference_time_s * ns_per_s, entry.error_s * ps_per_s, kind);
      else
        std::snprintf(line, sizeof line, "%zu,%.6f,,%s\n", n,
                      entry.reference_time_s * ns_per_s, kind);
      table << line;
    }
    if (!table) throw Error(options.text("edges-out") + ": write failed");
  }
  return 0;
}

int run_step_compare(const Options& options) {
  const meas::StepResponse measured = meas::read_edge_table(options.text("measured"));
  const meas::StepResponse model = meas::read_model_table(options.text("model"));
  const double step_ps = options.number("step-ps");
  if (!(std::fabs(step_ps) > 0.0)) throw Error("option '--step-ps' must not be zero");
  const meas::StepComparison comparison = meas::compare_steps(
      measured.response_s, model.response_s, options.count("least-edges", 8));

  print_figure("step_error_pct", comparison.worst_s * ps_per_s / std::fabs(step_ps) * 100.0);
  print_figure("worst_edge", static_cast<double>(comparison.worst_edge));
  print_figure("edges_compared", static_cast<double>(comparison.edges));
  print_figure("measured_baseline_ps", measured.baseline_s * ps_per_s);
  print_figure("model_baseline_ps", model.baseline_s * ps_per_s);
  return 0;
}

int run_correction(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const double level_v = options.number("level");
  const double band_v = options.number("band", default_band_v);
  const auto rises = [&](const std::string& column) {
    const double column_level_v = column == "fb" ? options.number("fb-level", level_v) : level_v;
    return meas::crossing_times_s(wave.time_s(), wave.column(options.text(column)),
                                  column_level_v, meas::Edge::rise, band_v);
  };
  if (options.has("clk") != options.has("ratio"))
    throw Error("options '--clk' and '--ratio' go together");
  const std::size_t ratio = options.count("ratio", 0);
  if (options.has("ratio") && ratio == 0) throw Error("option '--ratio' must be at least 1");
  const std::vector<double> clock = options.has("clk") ? rises("clk") : std::vector<double>{};

  const meas::CorrectionCheck check =
      meas::check_correction(rises("ref"), rises("fb"), clock, ratio, options.number("from"),
                             options.count("cycles", 10));
  print_figure("reference_cycles", static_cast<double>(check.reference_cycles));
  print_figure("all_paired", check.all_paired ? 1.0 : 0.0);
  if (!check.all_paired) {
    print_figure("count_ok", 0.0);
    print_figure("correction_ok", 0.0);
    print_missing("feedback_cycles, errors", "a reference edge has no feedback edge");
    return 0;
  }
  print_figure("feedback_cycles", static_cast<double>(check.feedback_cycles));
  if (check.clock_per_feedback_min) {
    print_figure("clock_per_feedback_min", static_cast<double>(*check.clock_per_feedback_min));
    print_figure("clock_per_feedback_max", static_cast<double>(*check.clock_per_feedback_max));
  }
  print_figure("count_ok", check.count_ok ? 1.0 : 0.0);
  print_figure("first_error_ps", check.errors_s.front() * ps_per_s);
  print_figure("first_correction_ps", check.first_correction_s * ps_per_s);
  print_figure("last_error_ps", check.errors_s.back() * ps_per_s);
  print_figure("sign_ok", check.sign_ok ? 1.0 : 0.0);
  print_figure("shrinks", check.shrinks ? 1.0 : 0.0);
  print_figure("correction_ok", check.sign_ok && check.shrinks ? 1.0 : 0.0);
  for (std::size_t n = 0; n < check.errors_s.size(); ++n)
    std::fprintf(stderr, "cycle %zu error %.3f ps\n", n, check.errors_s[n] * ps_per_s);
  return 0;
}

int run_period(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto edges = meas::crossing_times_s(wave.time_s(), wave.column(options.text("col")),
                                            options.number("level"), meas::Edge::rise,
                                            options.number("band", default_band_v));
  const std::size_t used = options.count("last", 0) == 0 ? edges.size() : options.count("last", 0);
  const double period_s = meas::mean_period_s(edges, used);
  print_figure("period_ps", period_s * ps_per_s);
  print_figure("freq_ghz", 1e-9 / period_s);
  print_figure("edges", static_cast<double>(used));
  return 0;
}

int run_edges(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto edges = meas::crossing_times_s(wave.time_s(), wave.column(options.text("col")),
                                            options.number("level"),
                                            meas::parse_edge(options.text("edge")),
                                            options.number("band", default_band_v));
  for (double time : edges) std::printf("%.15g\n", time);
  return 0;
}

int run_power(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const double power_w = meas::average_power_w(wave.time_s(), wave.column(options.text("supply")),
                                               options.number("vdd"), options.number("from"),
                                               options.number("to"));
  print_figure("power_mw", power_w * 1e3);
  return 0;
}

int run_release(const Options& options) {
  const double level_v = options.number("level");
  const double band_v = options.number("band", default_band_v);
  const double period_s = options.number("ref-period");

  // Split the list of wave files
  std::vector<std::string> paths;
  const std::string list = options.text("waves");
  for (std::size_t start = 0; start <= list.size();) {
    const std::size_t comma = std::min(list.find(',', start), list.size());
    if (comma == start) throw Error("empty name in --waves '" + list + "'");
    paths.push_back(list.substr(start, comma - start));
    start = comma + 1;
  }

  // Measure each run's first error and first pulse
  std::vector<double> errors_s;
  for (std::size_t k = 0; k < paths.size(); ++k) {
    const meas::Waveform wave = meas::read_wrdata(paths[k]);
    const auto edges = [&](const std::string& option, meas::Edge edge) {
      return meas::crossing_times_s(wave.time_s(), wave.column(options.text(option)), level_v,
                                    edge, band_v);
    };
    const auto enable = edges("enable", meas::Edge::rise);
    if (enable.empty()) throw Error(paths[k] + ": the detector is never enabled");
    const std::string error_name = "first_error_k" + std::to_string(k) + "_ps";
    const std::string pulse_name = "first_pulse_k" + std::to_string(k) + "_ps";
    const auto first = meas::first_phase_error(edges("ref", meas::Edge::rise),
                                               edges("fb", meas::Edge::rise), enable.front(),
                                               period_s);
    if (first) {
      print_figure(error_name, first->error_s * ps_per_s);
      errors_s.push_back(first->error_s);
    } else {
      print_missing(error_name, paths[k] + ": no feedback edge within half a period of a "
                                           "reference edge after enable");
    }
    const auto pulse = meas::first_pulse_difference_s(
        edges("up", meas::Edge::rise), edges("up", meas::Edge::fall),
        edges("dn", meas::Edge::rise), edges("dn", meas::Edge::fall), enable.front());
    if (pulse)
      print_figure(pulse_name, *pulse * ps_per_s);
    else
      print_missing(pulse_name, paths[k] + ": no whole up and dn pulse after enable");
  }

  // Sum up over the runs
  if (errors_s.size() < paths.size()) {
    print_missing("first_error_worst_ps, first_error_mean_ps", "a run has no first error");
    return 0;
  }
  const meas::ErrorSpread spread = meas::error_spread(errors_s);
  print_figure("first_error_worst_ps", std::fabs(spread.worst_s) * ps_per_s);
  print_figure("first_error_worst_signed_ps", spread.worst_s * ps_per_s);
  print_figure("first_error_mean_ps", std::fabs(spread.mean_s) * ps_per_s);
  print_figure("first_error_mean_signed_ps", spread.mean_s * ps_per_s);
  return 0;
}

int run_osc(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  std::ifstream schedule_file(options.text("schedule"));
  if (!schedule_file) throw Error(options.text("schedule") + ": cannot open");
  const auto schedule = meas::parse_schedule(schedule_file, options.text("schedule"));

  // Read the reference list
  meas::OscSettings settings{options.number("level"), options.number("band", default_band_v),
                             options.number("vmid"), {}, options.number("ratio"),
                             options.number("count-error", 0.008)};
  std::string field;
  std::istringstream refs(options.text("refs-mhz"));
  while (std::getline(refs, field, ',')) {
    char* end = nullptr;
    const double ref_mhz = std::strtod(field.c_str(), &end);
    if (field.empty() || *end != '\0' || !(ref_mhz > 0))
      throw Error("--refs-mhz: '" + field + "' is not a frequency");
    settings.refs_hz.push_back(ref_mhz * 1e6);
  }
  if (settings.refs_hz.empty()) throw Error("--refs-mhz: no frequency");

  const meas::OscReport report = meas::analyse_tuning(wave, schedule, settings);
  for (const auto& [name, value] : report.figures) print_figure(name, value);

  // Write the tuning table and the search's bands
  if (options.has("table-out")) {
    std::ofstream table(options.text("table-out"));
    if (!table) throw Error(options.text("table-out") + ": cannot write");
    table << "# written by nskmeas osc from the tuning run\nband,vctrl_v,freq_ghz\n";
    char line[96];
    for (std::size_t band = 0; band < report.curves.size(); ++band)
      for (const auto& point : report.curves[band]) {
        std::snprintf(line, sizeof line, "%zu,%.6f,%.6f\n", band, point.vctrl_v,
                      point.freq_hz * 1e-9);
        table << line;
      }
    if (!table) throw Error(options.text("table-out") + ": write failed");
  }
  if (options.has("candidates-out")) {
    std::ofstream table(options.text("candidates-out"));
    if (!table) throw Error(options.text("candidates-out") + ": cannot write");
    table << "ref_mhz,band,lock_vctrl_v,kvco_ghz_per_v\n";
    for (const auto& candidate : report.candidates) {
      table << candidate.ref_hz * 1e-6 << "," << candidate.band << ",";
      if (candidate.lock_vctrl_v) table << *candidate.lock_vctrl_v;
      table << ",";
      if (candidate.gain_hz_per_v) table << *candidate.gain_hz_per_v * 1e-9;
      table << "\n";
    }
    if (!table) throw Error(options.text("candidates-out") + ": write failed");
  }
  return 0;
}

int run_loop_range(const Options& options) {
  std::ifstream table(options.text("table"));
  if (!table) throw Error(options.text("table") + ": cannot open");
  const meas::LoopRange range = meas::loop_range(table, options.text("table"));
  print_figure("crossover_min_mhz", range.crossover_min_mhz);
  print_figure("crossover_max_mhz", range.crossover_max_mhz);
  print_figure("phase_margin_deg", range.phase_margin_min_deg);
  print_figure("loop_points", static_cast<double>(range.points));
  return 0;
}

int run_ringorder(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const double level_v = options.number("level");
  const double band_v = options.number("band", default_band_v);

  // Find each phase's rising edges
  std::vector<std::vector<double>> rises;
  std::string cols = options.text("cols") + ",";
  for (std::size_t comma; (comma = cols.find(',')) != std::string::npos; cols.erase(0, comma + 1))
    rises.push_back(meas::crossing_times_s(wave.time_s(), wave.column(cols.substr(0, comma)),
                                           level_v, meas::Edge::rise, band_v));

  // Judge order and spacing from the given time on
  meas::RingOrderCriteria criteria;
  criteria.from_s = options.number("from");
  criteria.tolerance = options.number("tol", criteria.tolerance);
  criteria.hold = options.count("hold", criteria.hold);
  const meas::RingOrderJudgement judgement = meas::judge_ring_order(rises, criteria);
  print_figure("started", judgement.start_time_s ? 1.0 : 0.0);
  print_figure("cycles", static_cast<double>(judgement.cycles));
  print_figure("cycles_in_order", static_cast<double>(judgement.cycles_in_order));
  if (!judgement.start_time_s) {
    print_missing("start_ns, freq_ghz, spacing_error_pct",
                  "the phases are not in order over the last cycles");
    return 0;
  }
  print_figure("start_ns", (*judgement.start_time_s - criteria.from_s) * ns_per_s);
  print_figure("freq_ghz", 1.0 / (*judgement.period_s * ns_per_s));
  print_figure("spacing_error_pct", *judgement.worst_error * 100.0);
  return 0;
}

int run_spans(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto rises = meas::crossing_times_s(wave.time_s(), wave.column(options.text("col")),
                                            options.number("level"), meas::Edge::rise,
                                            options.number("band", default_band_v));
  const std::string periods = options.has("periods") ? options.text("periods") : "first";
  if (periods != "first" && periods != "all") throw Error("--periods must be first or all, not '" + periods + "'");
  const auto spans = meas::read_spans(options.text("spans"));
  const double settle_s = options.number("settle", 0.0);
  const auto frequencies = periods == "all" ? meas::span_mean_frequencies_hz(rises, spans, settle_s)
                                            : meas::span_frequencies_hz(rises, spans, settle_s);
  std::printf("span,freq_ghz\n");
  for (std::size_t k = 0; k < frequencies.size(); ++k)
    std::printf("%zu,%.9g\n", k, frequencies[k] * 1e-9);
  return 0;
}

int run_tone(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto rises = meas::crossing_times_s(wave.time_s(), wave.column(options.text("col")),
                                            options.number("level"), meas::Edge::rise,
                                            options.number("band", default_band_v));
  const std::size_t periods = options.count("periods", 0);
  const double freq_hz = options.number("freq-hz");
  const double from_s = options.number("from");
  if (from_s < wave.time_s().front() || from_s + static_cast<double>(periods) / freq_hz > wave.time_s().back())
    throw Error("the tone's periods lie outside the waveform");
  const meas::ToneFit tone = meas::fit_tone(rises, freq_hz, from_s, periods);
  print_figure("tone_peak_ps", tone.peak_s * ps_per_s);
  print_figure("tone_phase_deg", tone.phase_rad * 180.0 / pi);
  print_figure("tone_freq_ghz", 1.0 / (tone.period_s * ns_per_s));
  print_figure("tone_fit_rms_ps", tone.rms_s * ps_per_s);
  print_figure("tone_edges", static_cast<double>(tone.edges));
  print_figure("tone_periods", static_cast<double>(periods));
  return 0;
}

int run_settle(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const double settle_s = meas::settle_time_s(wave.time_s(), wave.column(options.text("col")),
                                              options.number("from"), options.number("tol"));
  print_figure("settle_ns", settle_s * ns_per_s);
  return 0;
}

std::vector<std::string> split_items(const std::string& text) {
  std::vector<std::string> items;
  std::string item;
  std::istringstream stream(text);
  while (std::getline(stream, item, ',')) {
    if (item.empty()) throw Error("empty item in the list '" + text + "'");
    items.push_back(item);
  }
  return items;
}

int run_spacing(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const double level_v = options.number("level");
  const double band_v = options.number("band", default_band_v);
  std::vector<std::vector<double>> rises;
  for (const auto& name : split_items(options.text("cols")))
    rises.push_back(meas::crossing_times_s(wave.time_s(), wave.column(name), level_v,
                                           meas::Edge::rise, band_v));
  const auto spacing = meas::measure_spacing(rises, options.number("from"), options.count("cycles", 0));
  print_figure("period_ps", spacing.period_s * ps_per_s);
  for (std::size_t k = 0; k < spacing.spacing_s.size(); ++k)
    print_figure("spacing" + std::to_string(k) + "_ps", spacing.spacing_s[k] * ps_per_s);
  print_figure("spacing_error_ps", std::fabs(spacing.worst_error_s) * ps_per_s);
  print_figure("spacing_error_signed_ps", spacing.worst_error_s * ps_per_s);
  print_figure("worst_pair", static_cast<double>(spacing.worst_pair));
  print_figure("first_edge_s", spacing.first_edge_s);
  print_figure("last_edge_s", spacing.last_edge_s);
  return 0;
}

int run_spacing_stats(const Options& options) {
  // Read and check both tables before printing anything
  const auto rows = meas::read_spacing_table(options.text("table"));
  const auto stats = meas::spacing_stats(rows);
  std::vector<meas::SpacingRow> nodes;
  meas::SpacingStats node_stats;
  std::vector<double> buffer_sigma;
  if (options.has("nodes")) {
    nodes = meas::read_spacing_table(options.text("nodes"));
    node_stats = meas::spacing_stats(nodes);
    if (node_stats.sigma_ps.size() != stats.sigma_ps.size()) throw Error("tables of unequal width");
    buffer_sigma = meas::difference_sigma_ps(rows, nodes);
  }
  print_figure("seeds", static_cast<double>(rows.size()));
  print_figure("spacing_error_ps", stats.worst_error_ps);
  print_figure("worst_seed", static_cast<double>(stats.worst_seed));
  print_figure("worst_pair", static_cast<double>(stats.worst_pair));
  for (std::size_t k = 0; k < stats.sigma_ps.size(); ++k)
    print_figure("sigma" + std::to_string(k) + "_ps", stats.sigma_ps[k]);
  print_figure("sigma_max_ps", stats.sigma_max_ps);
  print_figure("sigma_rms_ps", stats.sigma_rms_ps);
  if (options.has("nodes")) {
    // The stage between the ring nodes and the phase outputs: the buffers with their loads
    double share_square = 0.0, buffer_square = 0.0, buffer_max = 0.0;
    for (std::size_t k = 0; k < stats.sigma_ps.size(); ++k) {
      const double share = std::sqrt(std::max(0.0, stats.sigma_ps[k] * stats.sigma_ps[k] -
                                                        node_stats.sigma_ps[k] * node_stats.sigma_ps[k]));
      print_figure("node_sigma" + std::to_string(k) + "_ps", node_stats.sigma_ps[k]);
      print_figure("buffer_sigma" + std::to_string(k) + "_ps", buffer_sigma[k]);
      share_square += share * share;
      buffer_square += buffer_sigma[k] * buffer_sigma[k];
      buffer_max = std::max(buffer_max, buffer_sigma[k]);
    }
    const double phases = static_cast<double>(stats.sigma_ps.size());
    print_figure("node_spacing_error_ps", node_stats.worst_error_ps);
    print_figure("node_sigma_rms_ps", node_stats.sigma_rms_ps);
    print_figure("buffer_share_rms_ps", std::sqrt(share_square / phases));
    print_figure("buffer_sigma_rms_ps", std::sqrt(buffer_square / phases));
    print_figure("buffer_sigma_max_ps", buffer_max);
  }
  return 0;
}

int run_mismatch(const Options& options) {
  std::vector<std::pair<std::string, std::string>> instances;
  for (const auto& item : split_items(options.text("instances"))) {
    const auto colon = item.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == item.size())
      throw Error("instance '" + item + "' is not INSTANCE:SUBCIRCUIT");
    instances.emplace_back(item.substr(0, colon), item.substr(colon + 1));
  }
  std::ifstream netlist(options.text("netlist"));
  if (!netlist) throw Error("cannot open '" + options.text("netlist") + "'");
  const auto devices = meas::expand_finfets(netlist, options.text("netlist"), instances);
  const std::size_t seed = options.count("seed", 0);
  const double sigma_v = options.number("sigma-mv") * 1e-3;
  if (!(sigma_v > 0)) throw Error("--sigma-mv must be positive");
  if (options.has("count-only")) {
    print_figure("finfets", static_cast<double>(devices.size()));
    return 0;
  }
  // --sigma-only 1: each device moved by one sigma, for a sensitivity deck
  const bool one_sigma = options.has("sigma-only");
  for (const auto& device : devices)
    std::printf("alter @%s[delvtrand]=%.6e\n", device.path.c_str(),
                one_sigma ? sigma_v / std::sqrt(static_cast<double>(device.nfin))
                          : meas::threshold_offset_v(seed, device, sigma_v));
  return 0;
}

int run_offset(const Options& options) {
  // Net charge a reference cycle against the fb offset at the detector's inputs; the offsets repeat
  // in a pattern of K, and the offset where the charge crosses zero is the static phase error
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto cycles = meas::cycle_charges(
      wave.time_s(), wave.column(options.text("ref")), wave.column(options.text("fb")),
      wave.column(options.text("current")), options.number("level"), options.number("band", default_band_v),
      options.number("from"), options.count("cycles", 0));
  const auto points = meas::pattern_points(cycles, options.count("pattern", 0));
  for (std::size_t p = 0; p < points.size(); ++p) {
    print_figure("offset" + std::to_string(p) + "_ps", points[p].offset_s * ps_per_s);
    print_figure("charge" + std::to_string(p) + "_fc", points[p].charge_c * 1e15);
  }
  const auto zero = meas::zero_charge(points);
  if (!zero) throw Error("the net charge does not cross zero between the pattern's offsets");
  print_figure("static_phase_error_ps", zero->offset_s * ps_per_s);
  print_figure("charge_gain_c_per_s", zero->gain_c_per_s);
  return 0;
}

int run_offset_stats(const Options& options) {
  // Worst, mean and sigma of the seeds' static phase errors; with --whole, the variance's share of
  // that of the whole run
  const auto stats = meas::offset_stats(meas::read_seed_errors(options.text("table")));
  print_figure("seeds", static_cast<double>(stats.seeds));
  print_figure("offset_error_ps", stats.worst_ps);
  print_figure("worst_seed", stats.worst_seed);
  print_figure("median_seed", stats.median_seed);
  print_figure("best_seed", stats.best_seed);
  print_figure("offset_mean_ps", stats.mean_ps);
  print_figure("offset_sigma_ps", stats.sigma_ps);
  if (options.has("whole")) {
    const auto whole = meas::offset_stats(meas::read_seed_errors(options.text("whole")));
    if (!(whole.sigma_ps > 0)) throw Error("the whole run's sigma is zero");
    print_figure("variance_share_pct", 100 * stats.sigma_ps * stats.sigma_ps / (whole.sigma_ps * whole.sigma_ps));
  }
  return 0;
}

int run_snapshot(const Options& options) {
  // Node voltages at one time, as .ic lines for a run that starts there
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const double at_s = options.number("at");
  const auto& time_s = wave.time_s();
  if (!(at_s >= time_s.front() && at_s <= time_s.back()))
    throw Error("time " + std::to_string(at_s) + " s lies outside the waveform");
  const auto upper = std::upper_bound(time_s.begin(), time_s.end(), at_s);
  const std::size_t i = upper == time_s.end() ? time_s.size() - 1 : static_cast<std::size_t>(upper - time_s.begin());
  const double fraction = (at_s - time_s[i - 1]) / (time_s[i] - time_s[i - 1]);
  std::vector<std::string> lines;
  for (std::size_t k = 1; k < wave.names.size(); ++k) {
    const std::string& name = wave.names[k];
    if (name.size() < 4 || name.compare(0, 2, "v(") != 0 || name.back() != ')')
      throw Error("column '" + name + "' is not a node voltage v(...)");
    const auto& column = wave.columns[k];
    const double value = column[i - 1] + fraction * (column[i] - column[i - 1]);
    char text[256];
    std::snprintf(text, sizeof text, ".ic %s=%.6e", name.c_str(), value);
    lines.push_back(text);
  }
  for (const auto& line : lines) std::printf("%s\n", line.c_str());
  return 0;
}

int run_slope(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const std::string edge = options.text("edge");
  if (edge != "rise" && edge != "fall") throw Error("--edge must be rise or fall");
  const double slope = meas::edge_slope_v_per_s(wave.time_s(), wave.column(options.text("col")),
                                                options.number("level"), options.number("span"),
                                                edge == "rise", options.number("from"));
  print_figure("slope_v_per_ps", slope / ps_per_s);
  return 0;
}

// Sum the timing noise of the stages on one edge's path, each sampled once a reference period: the
// folded PSD on the table's grid, and the rms timing of one edge from the whole sweeps
struct EdgeNoise {
  std::vector<double> folded_s2_per_hz;
  double jitter_s2 = 0.0;
};

EdgeNoise edge_noise(const std::vector<meas::TimingStage>& stages, double ref_hz,
                     const std::vector<double>& grid) {
  EdgeNoise edge;
  edge.folded_s2_per_hz.assign(grid.size(), 0.0);
  for (const auto& stage : stages) {
    const auto sweep = meas::read_noise(stage.noise_path);
    const auto selected = meas::selected_psd(sweep, stage.selectors);
    const auto timing = meas::edge_timing_psd(stage, sweep.freq_hz, selected);
    const auto folded = meas::folded_psd(sweep.freq_hz, timing, ref_hz, grid);
    for (std::size_t k = 0; k < grid.size(); ++k) edge.folded_s2_per_hz[k] += folded[k];
    const double stage_s2 = meas::integrated_psd(sweep.freq_hz, timing);
    edge.jitter_s2 += stage_s2;
    if (stage.held())
      std::fprintf(stderr, "nskmeas: stage %s: held at %.4g uA, %.4g V/ps, weight %.4g, %.4g fs rms\n",
                   stage.name.c_str(), stage.held_current_a * 1e6, stage.slope_v_per_s / ps_per_s, stage.weight,
                   std::sqrt(stage_s2) * 1e15);
    else
      std::fprintf(stderr, "nskmeas: stage %s: %.4g V rms at %.4g V/ps, weight %.4g, %.4g fs rms\n",
                   stage.name.c_str(), std::sqrt(stage_s2) * stage.slope_v_per_s / stage.weight,
                   stage.slope_v_per_s / ps_per_s, stage.weight, std::sqrt(stage_s2) * 1e15);
  }
  return edge;
}

int run_noise_loop(const Options& options) {
  const auto grid = meas::table_grid_hz();
  const double ref_hz = options.number("ref-hz");
  const double on_fraction = options.number("reset-ps") / ps_per_s * ref_hz;
  if (!(on_fraction > 0.0 && on_fraction < 1.0))
    throw Error("reset pulse over the reference period is " + std::to_string(on_fraction) +
                ", outside 0 to 1");

  // Average the pump's noise over the period: on for the reset pulse, off (leakage) otherwise
  const auto pump_on = meas::read_noise(options.text("pump-on"));
  const auto pump_off = meas::read_noise(options.text("pump-off"));
  meas::check_table_grid(pump_on.freq_hz, options.text("pump-on"));
  meas::check_table_grid(pump_off.freq_hz, options.text("pump-off"));
  const auto pump_on_psd = meas::selected_psd(pump_on, {"xcp."});
  const auto bias_on_psd = meas::selected_psd(pump_on, {"xbias."});
  const auto pump_off_psd = meas::selected_psd(pump_off, {"xcp."});
  const auto bias_off_psd = meas::selected_psd(pump_off, {"xbias."});

  // Refer the filter resistor's current into the held vctrl to a voltage in series with it
  const auto filter = meas::read_noise(options.text("filter"));
  meas::check_table_grid(filter.freq_hz, options.text("filter"));
  const auto filter_current = meas::selected_psd(filter, {"xlpf.r1"});
  const double r1_ohm = options.number("r1");
  const double c_zero_f = options.number("c-zero");
  if (!(r1_ohm > 0.0 && c_zero_f > 0.0)) throw Error("--r1 and --c-zero must be positive");

  // The pump's noise is taken at one trim, whose current the model scales from
  const double trim = options.number("trim");
  const double icp_ua = options.number("icp-ua");
  if (!(trim >= 0.0 && trim <= 3.0 && trim == std::floor(trim))) throw Error("--trim must be 0, 1, 2 or 3");
  if (!(icp_ua > 0.0)) throw Error("--icp-ua must be positive");

  // Sum the timing noise of the detector's stages and of the divider's, each sampled once a reference period
  const EdgeNoise detector_edges = edge_noise(meas::read_timing_stages(options.text("stages")), ref_hz, grid);
  const EdgeNoise divider_edges =
      edge_noise(meas::read_timing_stages(options.text("divider-stages")), ref_hz, grid);
  const auto& detector = detector_edges.folded_s2_per_hz;
  const auto& divider = divider_edges.folded_s2_per_hz;

  // Write the table
  std::vector<double> pump(grid.size()), bias(grid.size()), resistor(grid.size());
  double off_share = 0.0;
  for (std::size_t k = 0; k < grid.size(); ++k) {
    pump[k] = on_fraction * pump_on_psd[k] + (1.0 - on_fraction) * pump_off_psd[k];
    bias[k] = on_fraction * bias_on_psd[k] + (1.0 - on_fraction) * bias_off_psd[k];
    const double reactance = 1.0 / (2.0 * pi * grid[k] * c_zero_f);
    resistor[k] = filter_current[k] * (r1_ohm * r1_ohm + reactance * reactance);
    off_share = std::max(off_share, (1.0 - on_fraction) * (pump_off_psd[k] + bias_off_psd[k]) /
                                        (pump[k] + bias[k]));
    for (double value : {pump[k], bias[k], resistor[k], detector[k], divider[k]})
      if (!(value >= 0.0) || !std::isfinite(value))
        throw Error("a table value at " + std::to_string(grid[k]) + " Hz is negative or not finite");
  }
  std::ofstream table(options.text("out"));
  if (!table) throw Error(options.text("out") + ": cannot write");
  char pump_point[96];
  std::snprintf(pump_point, sizeof pump_point, "pump_trim=%d pump_icp_ua=%.6g", static_cast<int>(trim), icp_ua);
  table << "# " << options.text("title") << "; pump and bias at " << pump_point << "\n";
  table << "freq_hz,pump_a2_per_hz,bias_a2_per_hz,filter_v2_per_hz,detector_s2_per_hz,divider_s2_per_hz\n";
  char row[192];
  for (std::size_t k = 0; k < grid.size(); ++k) {
    std::snprintf(row, sizeof row, "%.6e,%.6e,%.6e,%.6e,%.6e,%.6e\n", grid[k], pump[k], bias[k],
                  resistor[k], detector[k], divider[k]);
    table << row;
  }
  if (!table.flush()) throw Error(options.text("out") + ": write failed");

  // Print the main figures, in band at 1 MHz
  const std::size_t in_band = 30;
  print_figure("on_fraction", on_fraction);
  print_figure("pump_on_noise_pa_rthz", std::sqrt(pump_on_psd[in_band] + bias_on_psd[in_band]) * 1e12);
  print_figure("pump_noise_pa_rthz", std::sqrt(pump[in_band]) * 1e12);
  print_figure("bias_noise_pa_rthz", std::sqrt(bias[in_band]) * 1e12);
  print_figure("loop_current_noise_pa_rthz", std::sqrt(pump[in_band] + bias[in_band]) * 1e12);
  print_figure("off_time_share_pct", off_share * 100.0);
  print_figure("r1_noise_nv_rthz", std::sqrt(resistor[in_band]) * 1e9);
  print_figure("detector_noise_fs_rthz", std::sqrt(detector[in_band]) * 1e15);
  print_figure("detector_jitter_ps", std::sqrt(detector_edges.jitter_s2) * ps_per_s);
  print_figure("divider_noise_fs_rthz", std::sqrt(divider[in_band]) * 1e15);
  print_figure("divider_jitter_ps", std::sqrt(divider_edges.jitter_s2) * ps_per_s);
  return 0;
}

int run_ripple(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const std::size_t cycles = options.count("cycles", 0);
  const double freq_hz = options.number("freq-hz");
  const meas::RippleWindow window =
      options.has("window") ? meas::parse_ripple_window(options.text("window")) : meas::RippleWindow::hann;
  const meas::Ripple ripple =
      meas::ripple_fundamental(wave.time_s(), wave.column(options.text("col")), freq_hz,
                               options.number("from"), cycles, window);
  print_figure("ripple_mv", ripple.amplitude_v * 1e3);
  print_figure("ripple_phase_deg", ripple.phase_rad * 180.0 / 3.141592653589793);
  print_figure("ripple_mean_v", ripple.mean_v);
  print_figure("ripple_pp_mv", ripple.peak_to_peak_v * 1e3);
  print_figure("ripple_cycles", static_cast<double>(cycles));
  if (options.has("kvco-ghz-per-v")) {
    if (ripple.amplitude_v > 0.0)
      print_figure("ref_spur_dbc",
                   meas::sideband_dbc(options.number("kvco-ghz-per-v") * 1e9, ripple.amplitude_v, freq_hz));
    else
      print_missing("ref_spur_dbc", "the ripple has no fundamental");
  }
  return 0;
}

int run_lock_point(const Options& options) {
  std::ifstream file(options.text("points"));
  if (!file) throw Error(options.text("points") + ": cannot open");
  const auto locks = meas::chord_lock_points(meas::parse_ring_points(file, options.text("points")),
                                             options.number("target-ghz"));
  for (const auto& lock : locks)
    std::fprintf(stderr, "band %d: lock at %.6f V, chord %.4f GHz/V\n", lock.band, lock.lock_vctrl_v,
                 lock.kvco_ghz_per_v);
  if (!options.has("middle") && locks.size() != 1)
    throw Error("without --middle the points must hold one band, not " + std::to_string(locks.size()));
  if (options.has("middle")) {
    const auto next = meas::next_band(locks, options.number("middle"));
    if (next && (*next < 0 || *next > 15)) throw Error("the middle lies beyond band 0 or band 15");
    print_figure("bracketed", next ? 0.0 : 1.0);
    if (next) {
      print_figure("next_band", *next);
      return 0;
    }
  }
  const meas::LockPoint lock =
      options.has("middle") ? meas::nearest_lock_point(locks, options.number("middle")) : locks.front();
  print_figure("band", lock.band);
  print_figure("lock_vctrl_v", lock.lock_vctrl_v);
  print_figure("kvco_ghz_per_v", lock.kvco_ghz_per_v);
  print_figure("lock_inside", lock.inside ? 1.0 : 0.0);
  return 0;
}

std::vector<std::string> split_columns(const std::string& text) {
  std::vector<std::string> names;
  std::string field;
  std::istringstream list(text);
  while (std::getline(list, field, ',')) {
    if (field.empty()) throw Error("--cols: empty column name in '" + text + "'");
    names.push_back(field);
  }
  if (names.empty()) throw Error("--cols: no column");
  return names;
}

int run_isf(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const double level_v = options.number("level");
  const double band_v = options.number("band", default_band_v);

  // Find every node's rising edges
  std::vector<std::vector<double>> rises;
  for (const auto& name : split_columns(options.text("cols")))
    rises.push_back(meas::crossing_times_s(wave.time_s(), wave.column(name), level_v,
                                           meas::Edge::rise, band_v));

  // Fit the edges and take each kick's shift
  const auto kicks = meas::read_kicks(options.text("kicks"));
  if (kicks.back().end_s >= wave.time_s().back())
    throw Error("the last kick ends after the waveform");
  const meas::IsfMeasurement isf =
      meas::isf_from_edges(rises, kicks, options.number("from"), options.number("settle", 0.0));
  std::vector<meas::CycleFunction::Sample> samples;
  for (const auto& point : isf.points) samples.push_back({point.phase, point.isf_rad_per_c});
  const meas::CycleFunction function(samples);
  print_figure("isf_period_ps", isf.period_s * ps_per_s);
  print_figure("isf_kicks", static_cast<double>(isf.points.size()));
  print_figure("isf_edges", static_cast<double>(isf.edges_used));
  print_figure("isf_fit_rms_ps", isf.residual_rms_s * ps_per_s);
  print_figure("isf_fit_worst_ps", isf.residual_worst_s * ps_per_s);
  print_figure("isf_rms_rad_per_fc", function.rms() * 1e-15);
  print_figure("isf_dc_rad_per_fc", function.mean() * 1e-15);

  // Write the table in phase order
  if (options.has("table-out")) {
    auto points = isf.points;
    std::sort(points.begin(), points.end(),
              [](const meas::IsfPoint& a, const meas::IsfPoint& b) { return a.phase < b.phase; });
    std::ofstream table(options.text("table-out"));
    if (!table) throw Error(options.text("table-out") + ": cannot write");
    table << "phase,shift_rad,isf_rad_per_c\n";
    char line[128];
    for (const auto& point : points) {
      std::snprintf(line, sizeof line, "%.6f,%.9g,%.9g\n", point.phase, point.shift_rad,
                    point.isf_rad_per_c);
      table << line;
    }
    if (!table) throw Error(options.text("table-out") + ": write failed");
  }
  return 0;
}

int run_cycle_points(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto names = split_columns(options.text("cols"));
  std::vector<std::vector<double>> columns;
  for (const auto& name : names) columns.push_back(wave.column(name));
  const auto rises = meas::crossing_times_s(wave.time_s(), columns.front(), options.number("level"),
                                            meas::Edge::rise, options.number("band", default_band_v));
  const std::size_t count = options.count("points", 0);
  const meas::CycleSnapshot snapshot =
      meas::cycle_snapshot(wave.time_s(), columns, rises, options.number("from"), count);
  print_figure("cycle_period_ps", snapshot.period_s * ps_per_s);
  print_figure("cycle_start_ns", snapshot.start_s * ns_per_s);

  // Write one row a phase
  std::ofstream table(options.text("out"));
  if (!table) throw Error(options.text("out") + ": cannot write");
  table << "phase,time_s";
  for (const auto& name : names) table << "," << name;
  table << "\n";
  char field[64];
  for (std::size_t k = 0; k < snapshot.phases.size(); ++k) {
    std::snprintf(field, sizeof field, "%.6f,%.9e", snapshot.phases[k],
                  snapshot.start_s + snapshot.phases[k] * snapshot.period_s);
    table << field;
    for (double volts : snapshot.volts[k]) {
      std::snprintf(field, sizeof field, ",%.6f", volts);
      table << field;
    }
    table << "\n";
  }
  if (!table) throw Error(options.text("out") + ": write failed");
  return 0;
}

int run_osc_noise(const Options& options) {
  const meas::CycleFunction isf = meas::read_isf_table(options.text("isf"));
  const auto points = meas::read_noise_points(options.text("points"));
  const std::size_t nodes = options.count("nodes", 0);
  const double vdd_v = options.number("vdd");
  const double f0_hz = options.number("f0-hz");
  if (!(vdd_v > 0.0) || !(f0_hz > 0.0)) throw Error("--vdd and --f0-hz must be positive");
  const meas::OscNoise noise = meas::combine_osc_noise(isf, points, nodes);
  meas::check_table_grid(noise.freq_hz);

  // Normalise the sensitivity by the node's charge swing, its cycle-mean capacitance times vdd
  std::vector<meas::CycleFunction::Sample> capacitance;
  for (const auto& point : points) capacitance.push_back({point.phase, point.capacitance_f});
  const double charge_c = meas::CycleFunction(capacitance).mean() * vdd_v;
  print_figure("node_capacitance_ff", charge_c / vdd_v * 1e15);
  print_figure("isf_rms", isf.rms() * charge_c);
  print_figure("isf_dc", isf.mean() * charge_c);

  // Print the phase noise at 1 MHz as single-sideband power, half the phase PSD
  const std::size_t at_1mhz = 30;
  const double phase_psd = noise.thermal_rad2_per_hz[at_1mhz] + noise.flicker_rad2_per_hz[at_1mhz];
  if (!(phase_psd > 0.0)) throw Error("the phase noise at 1 MHz is zero");
  print_figure("phase_noise_1mhz_dbc", 10.0 * std::log10(0.5 * phase_psd));
  for (const auto& [name, psd] : {std::pair{"phase_noise_1mhz_thermal_dbc",
                                            noise.thermal_rad2_per_hz[at_1mhz]},
                                  std::pair{"phase_noise_1mhz_flicker_dbc",
                                            noise.flicker_rad2_per_hz[at_1mhz]}}) {
    if (psd > 0.0)
      print_figure(name, 10.0 * std::log10(0.5 * psd));
    else
      print_missing(name, "this part is zero at 1 MHz");
  }
  if (const auto corner = meas::flicker_corner_hz(noise))
    print_figure("flicker_corner_khz", *corner * 1e-3);
  else
    print_missing("flicker_corner_khz", "flicker and white parts do not cross from 1 kHz to 1 GHz");

  // Write the table
  for (std::size_t k = 0; k < noise.freq_hz.size(); ++k)
    if (!(std::isfinite(noise.thermal_rad2_per_hz[k]) && noise.thermal_rad2_per_hz[k] >= 0.0 &&
          std::isfinite(noise.flicker_rad2_per_hz[k]) && noise.flicker_rad2_per_hz[k] >= 0.0))
      throw Error("a phase noise value is negative or not finite");
  std::ofstream table(options.text("table-out"));
  if (!table) throw Error(options.text("table-out") + ": cannot write");
  char line[160];
  std::snprintf(line, sizeof line,
                "# free-running oscillator phase noise at %s, f0_hz=%.6e (written by %s)\n",
                options.text("corner").c_str(), f0_hz, options.text("writer").c_str());
  table << line << "freq_hz,thermal_rad2_per_hz,flicker_rad2_per_hz\n";
  for (std::size_t k = 0; k < noise.freq_hz.size(); ++k) {
    std::snprintf(line, sizeof line, "%.6e,%.6e,%.6e\n", noise.freq_hz[k],
                  noise.thermal_rad2_per_hz[k], noise.flicker_rad2_per_hz[k]);
    table << line;
  }
  if (!table) throw Error(options.text("table-out") + ": write failed");
  return 0;
}


// Updates table 'update,word_s,code,next_s' with that header
std::vector<meas::RotatorUpdate> read_updates(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw Error(path + ": cannot open");
  std::string line;
  if (!std::getline(input, line) || line != "update,word_s,code,next_s")
    throw Error(path + ": the header must be 'update,word_s,code,next_s'");
  std::vector<meas::RotatorUpdate> updates;
  for (std::size_t row = 2; std::getline(input, line); ++row) {
    const auto fields = split_items(line);
    const std::string where = path + ":" + std::to_string(row);
    if (fields.size() != 4) throw Error(where + ": four fields expected");
    char* end = nullptr;
    meas::RotatorUpdate update;
    update.word_s = std::strtod(fields[1].c_str(), &end);
    if (*end != '\0' || !std::isfinite(update.word_s)) throw Error(where + ": bad time");
    update.code = std::strtol(fields[2].c_str(), &end, 10);
    if (*end != '\0' || update.code < 0 || update.code > 159) throw Error(where + ": bad code");
    update.next_s = std::strtod(fields[3].c_str(), &end);
    if (*end != '\0' || !std::isfinite(update.next_s)) throw Error(where + ": bad next change");
    updates.push_back(update);
  }
  if (updates.size() < 3) throw Error(path + ": fewer than three updates");
  return updates;
}

int run_rotator(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const double level_v = options.number("level");
  const double band_v = options.number("band", default_band_v);
  const auto ring_cols = split_items(options.text("ring-cols"));
  const auto out_cols = split_items(options.text("out-cols"));
  if (ring_cols.size() != out_cols.size()) throw Error("as many ring columns as output columns");
  std::vector<std::vector<double>> ring, rises, falls;
  for (const auto& name : ring_cols)
    ring.push_back(meas::crossing_times_s(wave.time_s(), wave.column(name), level_v, meas::Edge::rise, band_v));
  for (const auto& name : out_cols) {
    rises.push_back(meas::crossing_times_s(wave.time_s(), wave.column(name), level_v, meas::Edge::rise, band_v));
    falls.push_back(meas::crossing_times_s(wave.time_s(), wave.column(name), level_v, meas::Edge::fall, band_v));
  }
  const auto updates = read_updates(options.text("updates"));

  // The ring's period over the walk, and where each word change falls on the ring
  std::vector<double> window;
  for (double t : ring.front())
    if (t >= updates.front().word_s && t <= updates.back().word_s) window.push_back(t);
  if (window.size() < 3) throw Error("under three ring edges between the first and last update");
  const double period = (window.back() - window.front()) / static_cast<double>(window.size() - 1);
  double phase_min = INFINITY, phase_max = -INFINITY;
  for (const auto& update : updates) {
    const auto it = std::upper_bound(ring.front().begin(), ring.front().end(), update.word_s);
    if (it == ring.front().begin()) throw Error("a word change before the ring's first edge");
    phase_min = std::min(phase_min, update.word_s - *(it - 1));
    phase_max = std::max(phase_max, update.word_s - *(it - 1));
  }
  const auto walk = meas::measure_rotator_walk(ring, rises, updates, period);
  const auto glitch = meas::measure_rotator_glitch(rises, falls, updates.front().word_s,
                                                   updates.back().word_s + period, period);
  const double tolerance = options.number("glitch-tol");
  const double least = options.number("least-pulse");
  print_figure("period_ps", period * ps_per_s);
  print_figure("update_phase_min_ps", phase_min * ps_per_s);
  print_figure("update_phase_max_ps", phase_max * ps_per_s);
  print_figure("updates", static_cast<double>(updates.size()));
  print_figure("moving_updates", static_cast<double>(walk.moving_updates));
  print_figure("holds", static_cast<double>(walk.holds));
  print_figure("outputs_read", static_cast<double>(walk.outputs_read));
  print_figure("dnl_ps", walk.dnl_s * ps_per_s);
  print_figure("dnl_output", static_cast<double>(walk.dnl_output));
  print_figure("dnl_from_code", static_cast<double>(updates[walk.dnl_update - 1].code));
  print_figure("dnl_to_code", static_cast<double>(updates[walk.dnl_update].code));
  print_figure("inl_ps", walk.inl_s * ps_per_s);
  print_figure("inl_output", static_cast<double>(walk.inl_output));
  print_figure("inl_code", static_cast<double>(updates[walk.inl_update].code));
  print_figure("path_spread_ps", walk.spread_s * ps_per_s);
  print_figure("path_spread_output", static_cast<double>(walk.spread_output));
  print_figure("path_spread_code", static_cast<double>(walk.spread_code));
  print_figure("path_spread_visits", static_cast<double>(walk.spread_visits));
  print_figure("glitch_period_error_ps", glitch.worst_period_error_s * ps_per_s);
  print_figure("glitch_fall_period_error_ps", glitch.worst_fall_period_error_s * ps_per_s);
  print_figure("glitch_output", static_cast<double>(glitch.worst_output));
  print_figure("glitch_at_ns", glitch.worst_at_s * ns_per_s);
  print_figure("glitch_least_pulse_ratio", glitch.least_pulse_s / period);
  print_figure("glitch_ok", (glitch.worst_period_error_s <= tolerance && glitch.least_pulse_s >= least * period) ? 1 : 0);
  if (options.has("positions-out")) {
    std::ofstream table(options.text("positions-out"));
    table << "update,code,move";
    for (std::size_t j = 0; j < walk.positions_s.size(); ++j) table << ",out" << j << "_ps";
    table << '\n';
    for (std::size_t u = 0; u < updates.size(); ++u) {
      table << u << ',' << updates[u].code << ','
            << (u == 0 ? 0 : walk.walk_code[u] - walk.walk_code[u - 1]);
      for (const auto& position : walk.positions_s) table << ',' << position[u] * ps_per_s;
      table << '\n';
    }
    if (!table) throw Error(options.text("positions-out") + ": write failed");
  }
  return 0;
}

int run_edge_charge(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto currents = split_items(options.text("current-cols"));
  const auto edges = split_items(options.text("edge-cols"));
  if (currents.size() != edges.size()) throw Error("as many current columns as edge columns");
  const double level_v = options.number("level");
  const double vdd_v = options.number("vdd");
  if (!(vdd_v > 0.0)) throw Error("--vdd must be positive");
  double worst = -INFINITY, least = INFINITY;
  std::size_t worst_col = 0;
  for (const auto& at : split_items(options.text("at"))) {
    const double at_s = std::stod(at);
    for (std::size_t k = 0; k < currents.size(); ++k) {
      const auto rises = meas::crossing_times_s(wave.time_s(), wave.column(edges[k]), level_v, meas::Edge::rise,
                                                options.number("band", default_band_v));
      const double charge = meas::edge_charge_c(wave.time_s(), wave.column(currents[k]), rises, at_s,
                                                options.number("half-window"));
      if (charge > worst) { worst = charge; worst_col = k; }
      least = std::min(least, charge);
    }
  }
  print_figure("cin_max_ff", worst / vdd_v * 1e15);
  print_figure("cin_min_ff", least / vdd_v * 1e15);
  print_figure("cin_worst_col", static_cast<double>(worst_col));
  return 0;
}

// Rms timing noise that a chain of stages adds to a clock's edges, each stage's noise sampled once a
// clock period, integrated over a band of the folded spectrum (power-law segments on a log grid)
int run_edge_jitter(const Options& options) {
  const double rate_hz = options.number("rate-hz");
  const double from_hz = options.number("from-hz");
  const double to_hz = options.number("to-hz");
  if (!(from_hz > 0.0 && to_hz > from_hz && to_hz <= rate_hz / 2))
    throw Error("the band must lie inside 0 to half the rate");
  std::vector<double> grid;
  const std::size_t points = 400;
  for (std::size_t k = 0; k <= points; ++k)
    grid.push_back(from_hz * std::pow(to_hz / from_hz, static_cast<double>(k) / points));
  auto band = [&](const std::vector<double>& psd) {
    double sum = 0.0;
    for (std::size_t k = 1; k < grid.size(); ++k) {
      const double a = psd[k - 1], b = psd[k], fa = grid[k - 1], fb = grid[k];
      if (a > 0.0 && b > 0.0 && std::fabs(a - b) > 1e-12 * a) {
        const double n = std::log(b / a) / std::log(fb / fa);
        sum += std::fabs(n + 1.0) < 1e-9 ? a * fa * std::log(fb / fa)
                                         : a * fa / (n + 1.0) * (std::pow(fb / fa, n + 1.0) - 1.0);
      } else {
        sum += 0.5 * (a + b) * (fb - fa);
      }
    }
    return sum;
  };
  double total = 0.0;
  for (const auto& stage : meas::read_timing_stages(options.text("stages"))) {
    const EdgeNoise one = edge_noise({stage}, rate_hz, grid);
    const double variance = band(one.folded_s2_per_hz);
    print_figure("jitter_" + stage.name + "_ps", std::sqrt(variance) * ps_per_s);
    total += variance;
  }
  print_figure("jitter_ps", std::sqrt(total) * ps_per_s);
  return 0;
}

}  // namespace

// One smooth source a column: the Fourier series of one period of the waveform, as a B source that repeats it
int run_periodic_source(const Options& options) {
  const meas::Waveform wave = meas::read_wrdata(options.text("wave"));
  const auto cols = split_items(options.text("cols"));
  const auto names = split_items(options.text("names"));
  std::vector<std::string> delays(cols.size(), "0");
  if (options.has("delays")) delays = split_items(options.text("delays"));
  if (names.size() != cols.size() || delays.size() != cols.size())
    throw Error("--cols, --names and --delays must name as many items");
  const double from = options.number("from");
  const double period = options.number("period");
  const std::size_t harmonics = options.count("harmonics", 0);
  for (std::size_t c = 0; c < cols.size(); ++c) {
    const auto series = meas::fourier_series(wave.time_s(), wave.column(cols[c]), from, period, harmonics);
    std::printf("b%s %s 0 v=%.9e", names[c].c_str(), names[c].c_str(), series.mean);
    for (std::size_t h = 0; h < harmonics; ++h) {
      const double omega = 6.283185307179586 * static_cast<double>(h + 1) / period;
      std::printf("\n+ %+.9e*cos(%.12e*(time-%s)) %+.9e*sin(%.12e*(time-%s))", series.cos_terms[h], omega,
                  delays[c].c_str(), series.sin_terms[h], omega, delays[c].c_str());
    }
    std::printf("\n");
  }
  return 0;
}

std::vector<meas::Finfet> finfets_of(const std::string& netlist_path, const std::string& instances_text) {
  std::vector<std::pair<std::string, std::string>> instances;
  for (const auto& item : split_items(instances_text)) {
    const auto colon = item.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == item.size())
      throw Error("instance '" + item + "' is not INSTANCE:SUBCIRCUIT");
    instances.emplace_back(item.substr(0, colon), item.substr(colon + 1));
  }
  std::ifstream netlist(netlist_path);
  if (!netlist) throw Error("cannot open '" + netlist_path + "'");
  return meas::expand_finfets(netlist, netlist_path, instances);
}

// Paths under one instance, with the instance's prefix taken off
std::vector<std::string> relative_paths(const std::vector<meas::Finfet>& devices, const std::string& prefix) {
  std::vector<std::string> paths;
  for (const auto& device : devices)
    if (device.path.compare(0, prefix.size(), prefix) == 0) paths.push_back(device.path.substr(prefix.size()));
  if (paths.empty()) throw Error("no FinFET under " + prefix);
  return paths;
}

// The rotator's spacing at each code of the session for every seed of the ring's own run, from the cell
// deck's sensitivities (meas/rot_spacing.hpp)
int run_rot_sens(const Options& options) {
  const std::size_t edges = options.count("edges", 0);
  std::ifstream log(options.text("log"));
  if (!log) throw Error("cannot open '" + options.text("log") + "'");
  const auto runs = meas::parse_sens_log(log, options.text("log"), edges);
  std::map<std::string, std::size_t> reads;
  for (const auto& item : split_items(options.text("reads"))) {
    const auto colon = item.find(':');
    if (colon == std::string::npos || colon == 0) throw Error("read '" + item + "' is not CLASS:EDGE");
    const long edge = std::strtol(item.c_str() + colon + 1, nullptr, 10);
    if (edge < 1) throw Error("read '" + item + "' names no edge");
    reads[item.substr(0, colon)] = static_cast<std::size_t>(edge - 1);
  }
  for (const char* name : {"0", "mid", "16", "check"})
    if (!reads.count(name)) throw Error(std::string("--reads has no class ") + name);
  const auto classes = meas::cell_sensitivity(runs, reads, options.number("max-move-ps") * 1e-12);
  const double sigma_v = options.number("sigma-mv") * 1e-3;
  if (!(sigma_v > 0)) throw Error("--sigma-mv must be positive");
  const std::string netlist = options.text("netlist");
  const std::string dff = "DFFHQNx1_ASAP7_75t_R";
  // the deck's devices and the product's, each with its fins
  const auto deck = finfets_of(netlist, "xcell:rot_cell,xbufa:phbuf_phase,xsample:" + dff);
  std::string product_instances = "xphbuf:phbuf,xrot:rot";
  for (int k = 0; k < 10; ++k) product_instances += ",xsample" + std::to_string(k) + ":" + dff;
  const auto product = finfets_of(netlist, product_instances);
  std::map<std::string, int> fins;
  for (const auto& device : product) fins[device.path] = device.nfin;
  std::map<std::string, int> deck_fins;  // without ngspice's 'n.'
  for (const auto& device : deck) deck_fins[device.path.substr(2)] = device.nfin;
  for (const auto& device : finfets_of(netlist, "xbufb:phbuf_phase")) deck_fins[device.path.substr(2)] = device.nfin;
  const auto cell_devices = relative_paths(deck, "n.xcell.");
  const auto buffer_devices = relative_paths(deck, "n.xbufa.");
  const auto sampler_devices = relative_paths(deck, "n.xsample.");
  const auto sigma_of_deck = [&](const std::string& path) {
    const auto found = deck_fins.find(path);
    if (found == deck_fins.end()) throw Error("the deck moved " + path + ", which its cells do not hold");
    return sigma_v / std::sqrt(static_cast<double>(found->second));
  };
  for (const auto& run : runs)
    if (run.kind == "moved") sigma_of_deck(run.device);
  for (const char* name : {"0", "mid", "16"}) {
    print_figure(std::string("rot_sens_gain_a_") + name, classes.at(name).gain_a);
    print_figure(std::string("rot_sens_gain_b_") + name, classes.at(name).gain_b);
  }
  print_figure("rot_sens_runs", static_cast<double>(runs.size()));
  print_figure("rot_sens_symmetry_ps", meas::symmetry_error_s(classes.at("mid"), classes.at("check"), sigma_of_deck) * 1e12);
  // the logic's states at the session's codes: rot_seq's rows (step, edge, code, word, sa, sb)
  std::ifstream states_file(options.text("states"));
  if (!states_file) throw Error("cannot open '" + options.text("states") + "'");
  std::vector<meas::RotState> states;
  for (std::string line; std::getline(states_file, line);) {
    if (line.empty()) continue;
    const auto fields = meas::split_fields(line);
    if (fields.size() != 6 || fields[4].size() != 5 || fields[5].size() != 5)
      throw Error(options.text("states") + ": '" + line + "' is not a row of rot_seq");
    meas::RotState state;
    state.code = static_cast<int>(meas::parse_number(fields[2], options.text("states")));
    state.word = fields[3];
    for (int m = 0; m < 5; ++m) {
      if (fields[4][static_cast<std::size_t>(4 - m)] == '1') state.sa = m;
      if (fields[5][static_cast<std::size_t>(4 - m)] == '1') state.sb = m;
    }
    if (std::count(fields[4].begin(), fields[4].end(), '1') != 1 || std::count(fields[5].begin(), fields[5].end(), '1') != 1)
      throw Error(options.text("states") + ": selects of code " + fields[2] + " are not one-hot");
    states.push_back(state);
  }
  if (states.empty()) throw Error(options.text("states") + ": no state");
  const auto ring = meas::read_spacing_table(options.text("seeds-n"));
  std::size_t left = 0;
  for (const auto& state : states) {
    const auto& sens = classes.at(meas::code_class(state));
    std::size_t omitted = 0;
    double square = 0.0;
    for (const auto& term : meas::cell_terms(0, state, sens, cell_devices, buffer_devices, sampler_devices, &omitted)) {
      const auto found = fins.find(term.path);
      if (found == fins.end()) throw Error("the product holds no " + term.path);
      const double move = term.s_per_v * sigma_v / std::sqrt(static_cast<double>(found->second));
      square += move * move;
    }
    print_figure("rot_edge_sigma_code" + std::to_string(state.code) + "_ps", std::sqrt(square) * 1e12);
    const std::string out = options.text("out-prefix") + std::to_string(state.code) + "_pr.csv";
    std::ofstream table(out);
    if (!table) throw Error("cannot write '" + out + "'");
    table << "seed,period_ps";
    for (int k = 0; k < 10; ++k) table << ",spacing" << k << "_ps";
    table << "\n";
    for (const auto& row : ring) {
      const auto draw = [&](const std::string& path) {
        const auto found = fins.find(path);
        if (found == fins.end()) throw Error("the product holds no " + path);
        return meas::threshold_offset_v(static_cast<std::uint64_t>(row.seed), meas::Finfet{path, found->second}, sigma_v);
      };
      const auto spacing = meas::rotated_spacing(row, state, sens, cell_devices, buffer_devices, sampler_devices, draw);
      table << spacing.row.seed << "," << std::setprecision(12) << spacing.row.period_ps;
      for (double value : spacing.row.spacing_ps) table << "," << value;
      table << "\n";
    }
    if (!table) throw Error("cannot write '" + out + "'");
    left = omitted;
  }
  // the sampler's devices that the deck did not move, left at zero in every seed (each under 0.005 ps a sigma)
  print_figure("rot_sens_sampler_devices_left", static_cast<double>(left));
  return 0;
}

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fputs(usage, stderr);
    return 2;
  }
  const std::string command = argv[1];
  const std::vector<std::string> arguments(argv + 2, argv + argc);

  try {
    if (command == "loop")
      return run_loop(Options(arguments,
                              {"wave", "ref", "fb", "supply", "vdd", "level", "step-at"},
                              {"window-from", "tol-ps", "hold", "end-hold", "band",
                               "edges-out", "fb-level"}));
    if (command == "step-compare")
      return run_step_compare(
          Options(arguments, {"measured", "model", "step-ps"}, {"least-edges"}));
    if (command == "correction")
      return run_correction(Options(arguments, {"wave", "ref", "fb", "level", "from"},
                                    {"cycles", "clk", "ratio", "band", "fb-level"}));
    if (command == "period")
      return run_period(Options(arguments, {"wave", "col", "level"}, {"last", "band"}));
    if (command == "edges")
      return run_edges(Options(arguments, {"wave", "col", "level", "edge"}, {"band"}));
    if (command == "power")
      return run_power(Options(arguments, {"wave", "supply", "vdd", "from", "to"}, {}));
    if (command == "release")
      return run_release(Options(
          arguments, {"waves", "ref", "fb", "up", "dn", "enable", "level", "ref-period"}, {"band"}));
    if (command == "osc")
      return run_osc(Options(arguments, {"wave", "schedule", "level", "vmid", "refs-mhz", "ratio"},
                             {"count-error", "band", "table-out", "candidates-out"}));
    if (command == "loop-range") return run_loop_range(Options(arguments, {"table"}, {}));
    if (command == "ringorder")
      return run_ringorder(Options(arguments, {"wave", "cols", "level", "from"},
                                   {"tol", "hold", "band"}));
    if (command == "spans")
      return run_spans(Options(arguments, {"wave", "col", "level", "spans"}, {"settle", "periods", "band"}));
    if (command == "tone")
      return run_tone(Options(arguments, {"wave", "col", "level", "freq-hz", "from", "periods"}, {"band"}));
    if (command == "settle")
      return run_settle(Options(arguments, {"wave", "col", "from", "tol"}, {}));
    if (command == "slope")
      return run_slope(Options(arguments, {"wave", "col", "level", "span", "edge", "from"}, {}));
    if (command == "noise-loop")
      return run_noise_loop(Options(arguments,
                                    {"pump-on", "pump-off", "filter", "r1", "c-zero", "reset-ps",
                                     "ref-hz", "stages", "divider-stages", "trim", "icp-ua", "out", "title"},
                                    {}));
    if (command == "lock-point")
      return run_lock_point(Options(arguments, {"points", "target-ghz"}, {"middle"}));
    if (command == "ripple")
      return run_ripple(Options(arguments, {"wave", "col", "freq-hz", "from", "cycles"},
                                {"window", "kvco-ghz-per-v"}));
    if (command == "isf")
      return run_isf(Options(arguments, {"wave", "cols", "level", "kicks", "from"},
                             {"settle", "band", "table-out"}));
    if (command == "cycle-points")
      return run_cycle_points(
          Options(arguments, {"wave", "cols", "level", "from", "points", "out"}, {"band"}));
    if (command == "osc-noise")
      return run_osc_noise(Options(
          arguments, {"isf", "points", "nodes", "vdd", "f0-hz", "corner", "writer", "table-out"}, {}));
    if (command == "spacing")
      return run_spacing(Options(arguments, {"wave", "cols", "level", "from", "cycles"}, {"band"}));
    if (command == "spacing-stats")
      return run_spacing_stats(Options(arguments, {"table"}, {"nodes"}));
    if (command == "mismatch")
      return run_mismatch(Options(arguments, {"netlist", "instances", "seed", "sigma-mv"}, {"count-only", "sigma-only"}));
    if (command == "snapshot") return run_snapshot(Options(arguments, {"wave", "at"}, {}));
    if (command == "offset")
      return run_offset(Options(arguments, {"wave", "ref", "fb", "current", "level", "from", "cycles", "pattern"},
                                {"band"}));
    if (command == "rotator")
      return run_rotator(Options(arguments, {"wave", "ring-cols", "out-cols", "level", "updates",
                                             "glitch-tol", "least-pulse"},
                                 {"band", "positions-out"}));
    if (command == "edge-charge")
      return run_edge_charge(Options(arguments, {"wave", "current-cols", "edge-cols", "level", "vdd", "at",
                                                 "half-window"}, {"band"}));
    if (command == "edge-jitter")
      return run_edge_jitter(Options(arguments, {"stages", "rate-hz", "from-hz", "to-hz"}, {}));
    if (command == "offset-stats") return run_offset_stats(Options(arguments, {"table"}, {"whole"}));
    if (command == "periodic-source")
      return run_periodic_source(Options(arguments, {"wave", "cols", "names", "from", "period", "harmonics"}, {"delays"}));
    if (command == "rot-sens")
      return run_rot_sens(Options(arguments, {"log", "edges", "reads", "netlist", "seeds-n", "states", "sigma-mv",
                                              "max-move-ps", "out-prefix"}, {}));
    std::fprintf(stderr, "nskmeas: unknown command '%s'\n%s", command.c_str(), usage);
    return 2;
  } catch (const std::exception& failure) {
    std::fprintf(stderr, "nskmeas %s: %s\n", command.c_str(), failure.what());
    return 2;
  }
}
