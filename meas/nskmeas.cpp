// PLL waveform measurements
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "edges.hpp"
#include "lock.hpp"
#include "phase.hpp"
#include "power.hpp"
#include "waveform.hpp"

namespace {

using meas::Error;

constexpr double ps_per_s = 1e12;
constexpr double ns_per_s = 1e9;
constexpr double default_band_v = 0.02;

const char* usage =
    "usage:\n"
    "  nskmeas loop --wave FILE --ref COL --fb COL --supply COL --vdd V --level V\n"
    "               --step-at S [--tol-ps 25] [--hold 32] [--band V] [--edges-out CSV]\n"
    "  nskmeas period --wave FILE --col COL --level V [--last N] [--band V]\n"
    "  nskmeas edges --wave FILE --col COL --level V --edge rise|fall [--band V]\n"
    "  nskmeas power --wave FILE --supply COL --vdd V --from S --to S\n";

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
  const double step_s = options.number("step-at");
  const double tolerance_s = options.number("tol-ps", 25.0) / ps_per_s;
  const std::size_t hold = options.count("hold", 32);
  const double band_v = options.number("band", default_band_v);

  // Find the edges
  using meas::Edge;
  const auto reference_rise = meas::crossing_times_s(time_s, reference, level_v, Edge::rise, band_v);
  const auto reference_fall = meas::crossing_times_s(time_s, reference, level_v, Edge::fall, band_v);
  const auto feedback_rise = meas::crossing_times_s(time_s, feedback, level_v, Edge::rise, band_v);
  const auto feedback_fall = meas::crossing_times_s(time_s, feedback, level_v, Edge::fall, band_v);
  if (reference_rise.size() < 2 || reference_fall.size() < 2)
    throw Error("reference '" + options.text("ref") + "' has fewer than 2 edges");

  // Judge lock on the rising edges
  const auto rise_errors = meas::per_cycle_error(reference_rise, feedback_rise);
  const auto fall_errors = meas::per_cycle_error(reference_fall, feedback_fall);
  const meas::LockJudgement lock = meas::judge_lock(rise_errors, tolerance_s, hold, step_s);
  print_figure("locked", lock.locked ? 1.0 : 0.0);
  if (lock.lock_time_s)
    print_figure("lock_time_ns", *lock.lock_time_s * ns_per_s);
  else
    print_missing("lock_time_ns", "no run of " + std::to_string(hold) +
                                      " edges within tolerance before the step");

  // Measure the static window before the step
  if (lock.edges_before_step >= hold) {
    const double period_s = meas::median_period_s(reference_rise);
    const double from_s = rise_errors[lock.edges_before_step - hold].reference_time_s;
    const double to_s = from_s + static_cast<double>(hold) * period_s;
    const auto rise_static = meas::static_phase_error_s(rise_errors, from_s, step_s);
    const auto fall_static = meas::static_phase_error_s(fall_errors, from_s, std::min(to_s, step_s));
    if (rise_static) {
      print_figure("static_phase_error_ps", std::fabs(*rise_static) * ps_per_s);
      print_figure("static_phase_error_signed_ps", *rise_static * ps_per_s);
    } else {
      print_missing("static_phase_error_ps", "unpaired rising edge before the step");
    }
    if (fall_static)
      print_figure("falling_edge_offset_ps", *fall_static * ps_per_s);
    else
      print_missing("falling_edge_offset_ps", "unpaired or no falling edge before the step");
    if (to_s <= time_s.back())
      print_figure("power_mw",
                   meas::average_power_w(time_s, supply, vdd_v, from_s, to_s) * 1e3);
    else
      print_missing("power_mw", "window runs past the end of the waveform");

    // Measure the step response around the static error
    const auto peak = rise_static ? meas::peak_deviation_s(rise_errors, step_s, *rise_static)
                                  : std::nullopt;
    if (peak)
      print_figure("step_peak_ps", *peak * ps_per_s);
    else
      print_missing("step_peak_ps", "no static error, no edge or an unpaired edge after the step");
  } else {
    print_missing("static_phase_error_ps, falling_edge_offset_ps, power_mw, step_peak_ps",
                  "fewer than " + std::to_string(hold) + " reference edges before the step");
  }
  print_figure("edges_after_step", static_cast<double>(lock.edges_after_step));

  // Write the edge table
  if (options.has("edges-out")) {
    std::ofstream table(options.text("edges-out"));
    if (!table) throw Error(options.text("edges-out") + ": cannot write");
    table << "cycle,t_ref_ns,error_ps,edge_kind\n";
    char line[128];
    for (std::size_t n = 0; n < rise_errors.size(); ++n) {
      const auto& entry = rise_errors[n];
      const char* kind = entry.reference_time_s < step_s ? "lock" : "step";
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

}  // namespace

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
                              {"tol-ps", "hold", "band", "edges-out"}));
    if (command == "period")
      return run_period(Options(arguments, {"wave", "col", "level"}, {"last", "band"}));
    if (command == "edges")
      return run_edges(Options(arguments, {"wave", "col", "level", "edge"}, {"band"}));
    if (command == "power")
      return run_power(Options(arguments, {"wave", "supply", "vdd", "from", "to"}, {}));
    std::fprintf(stderr, "nskmeas: unknown command '%s'\n%s", command.c_str(), usage);
    return 2;
  } catch (const std::exception& failure) {
    std::fprintf(stderr, "nskmeas %s: %s\n", command.c_str(), failure.what());
    return 2;
  }
}
