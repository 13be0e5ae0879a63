// Command-line tests
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "test.hpp"
#include "test_signals.hpp"

namespace {

using test::check;
using test::check_near;

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

struct Result {
  int status = -1;
  std::string out;
  std::string err;
  std::map<std::string, double> figures;
};

std::string quoted(const std::string& text) {
  std::string result = "'";
  for (char c : text) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

std::string slurp(const std::string& path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

Result nskmeas(const std::vector<std::string>& arguments) {
  check(!test::cli_path().empty(), "path of nskmeas not given to the test runner");
  const std::string out_path = test::scratch_file("cli.out");
  const std::string err_path = test::scratch_file("cli.err");
  std::string command = quoted(test::cli_path());
  for (const auto& argument : arguments) command += " " + quoted(argument);
  command += " >" + quoted(out_path) + " 2>" + quoted(err_path);

  Result result;
  const int raw = std::system(command.c_str());
  check(raw != -1 && WIFEXITED(raw), "nskmeas did not run: " + command);
  result.status = WEXITSTATUS(raw);
  result.out = slurp(out_path);
  result.err = slurp(err_path);

  // Collect name = number lines
  std::istringstream lines(result.out);
  std::string name, equals;
  double value = 0;
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream fields(line);
    if (fields >> name >> equals >> value && equals == "=") result.figures[name] = value;
  }
  return result;
}

double figure(const Result& result, const std::string& name) {
  const auto found = result.figures.find(name);
  check(found != result.figures.end(), "no figure " + name + " in:\n" + result.out);
  return found->second;
}

void check_fails(const std::vector<std::string>& arguments, const std::string& what) {
  const Result result = nskmeas(arguments);
  check(result.status == 2, what + ": exit status " + std::to_string(result.status) + ", not 2");
  check(!result.err.empty(), what + ": no message on stderr");
  check(result.figures.empty(), what + ": printed figures");
}

// Loop run: 80 reference cycles, 100 ps reference step before edge 50
constexpr double period = 4 * ns;
constexpr int step_edge = 50;
constexpr int cycles = 80;

double loop_error_ps(int n) {
  if (n < step_edge) return 5 + 300 * std::exp(-n / 4.0);
  return 5 - 100 * std::exp(-(n - step_edge) / 4.0);
}

double reference_rise(int n) { return 2 * ns + n * period + (n >= step_edge ? 100 * ps : 0); }

std::string write_loop_wave(const std::string& name, bool dead_feedback,
                            double feedback_shift_v = 0) {
  std::vector<double> reference_rises, feedback_rises;
  for (int n = 0; n < cycles; ++n) {
    reference_rises.push_back(reference_rise(n));
    feedback_rises.push_back(reference_rise(n) + loop_error_ps(n) * ps);
  }
  const auto reference = test::clock_wave(reference_rises, 0.5 * period, 20 * ps, 0.7);
  auto feedback = test::clock_wave(feedback_rises, 0.4 * period, 20 * ps, 0.7);
  if (dead_feedback) feedback = test::Pwl{{0.0}, {0.0}};
  for (double& value : feedback.value) value += feedback_shift_v;
  const test::Pwl supply{{0, 100 * ns, 100.001 * ns}, {-2e-3, -2e-3, -1e-3}};

  const double end = cycles * period + 4 * ns;
  const auto time = test::merged_time({&reference, &feedback, &supply}, end);
  const std::string path = test::scratch_file(name);
  test::write_wrdata(path, {"v(ref)", "v(fdiv)", "i(vdd)"}, time,
                     {test::sample(reference, time), test::sample(feedback, time),
                      test::sample(supply, time)});
  return path;
}

std::vector<std::string> loop_arguments(const std::string& wave) {
  return {"loop", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fdiv)", "--supply", "i(vdd)",
          "--vdd", "0.7", "--level", "0.35", "--step-at", "201e-9", "--tol-ps", "25",
          "--hold", "16"};
}

const test::Register loop_run("cli: loop figures of a settling run", [] {
  double static_ps = 0;
  for (int n = step_edge - 16; n < step_edge; ++n) static_ps += loop_error_ps(n) / 16;
  double peak_ps = 0;
  for (int n = step_edge; n < cycles; ++n)
    peak_ps = std::max(peak_ps, std::fabs(loop_error_ps(n) - static_ps));

  const std::string table = test::scratch_file("loop_edges.csv");
  auto arguments = loop_arguments(write_loop_wave("loop.txt", false));
  arguments.insert(arguments.end(), {"--edges-out", table});
  const Result result = nskmeas(arguments);
  check(result.status == 0, "exit status " + std::to_string(result.status) + ": " + result.err);

  check_near(figure(result, "locked"), 1, 0, "locked");
  check_near(figure(result, "lock_time_ns"), 46, 1e-6, "lock time at edge 11");
  check_near(figure(result, "static_phase_error_ps"), static_ps, 1e-4, "static error");
  check_near(figure(result, "static_phase_error_signed_ps"), static_ps, 1e-4, "signed static");
  check_near(figure(result, "falling_edge_offset_ps"), static_ps - 400, 1e-4, "falling offset");
  check_near(figure(result, "power_mw"), 0.7, 1e-6, "power in the static window");
  check_near(figure(result, "step_peak_ps"), peak_ps, 1e-4, "step peak");
  check_near(figure(result, "edges_after_step"), 30, 0, "edges after the step");
  check_near(figure(result, "window_edges"), 16, 0, "16 window edges by default");
  check_near(figure(result, "held"), 1, 0, "held");
  check_near(figure(result, "slipped"), 0, 0, "no slip");

  // Compare the step with a model that lags it by 3 ps at edge 4
  std::string model_text = "cycle,error_ps\n-1,0\n";
  for (int n = step_edge; n < cycles; ++n)
    model_text += std::to_string(n - step_edge) + "," +
                  std::to_string(loop_error_ps(n) - static_ps + (n == step_edge + 4 ? 3.0 : 0.0)) +
                  "\n";
  const std::string model = test::scratch_file("model.csv");
  std::ofstream(model) << model_text;
  const Result compare = nskmeas({"step-compare", "--measured", table, "--model", model,
                                  "--step-ps", "100"});
  check(compare.status == 0, "step-compare exit status " + compare.err);
  check_near(figure(compare, "step_error_pct"), 3, 1e-3, "3 ps of 100 ps");
  check_near(figure(compare, "worst_edge"), 4, 0, "at edge 4");
  check_near(figure(compare, "edges_compared"), 30, 0, "30 edges");
  check_near(figure(compare, "measured_baseline_ps"), static_ps, 1e-3, "measured baseline");

  // Check the edge table
  std::istringstream rows(slurp(table));
  std::string row;
  std::vector<std::string> lines;
  while (std::getline(rows, row)) lines.push_back(row);
  check(lines.size() == cycles + 1, "header and 80 rows");
  check(lines[0] == "cycle,t_ref_ns,error_ps,edge_kind", "header: " + lines[0]);
  check(lines[1] == "0,2.000000,305.0000,acquire", "first row: " + lines[1]);
  check(lines[35].substr(0, 3) == "34," && lines[35].substr(lines[35].size() - 7) == ",window",
        "first window row: " + lines[35]);
  check(lines[34].substr(lines[34].size() - 8) == ",acquire", "last acquire row: " + lines[34]);
  check(lines[step_edge + 1] == "50,202.100000,-95.0000,step", "step row: " + lines[step_edge + 1]);
});

const test::Register loop_window("cli: loop window from a given time", [] {
  auto arguments = loop_arguments(write_loop_wave("loop.txt", false));
  arguments.insert(arguments.end(), {"--window-from", "100e-9", "--end-hold", "30"});
  const Result result = nskmeas(arguments);
  check(result.status == 0, "exit status " + result.err);
  check_near(figure(result, "window_edges"), 25, 0, "edges 25 to 49");
  double static_ps = 0;
  for (int n = 25; n < step_edge; ++n) static_ps += loop_error_ps(n) / 25;
  check_near(figure(result, "static_phase_error_ps"), static_ps, 1e-4, "static error");
  check_near(figure(result, "held"), 0, 0, "30 end edges include the step");
  check_near(figure(result, "locked"), 0, 0, "not locked");
  check_near(figure(result, "locked_before_step"), 1, 0, "locked before the step");

  auto early = loop_arguments(write_loop_wave("loop.txt", false));
  early.insert(early.end(), {"--window-from", "20e-9"});
  check_near(figure(nskmeas(early), "locked"), 0, 0, "window from 20 ns holds edge 5");
});

const test::Register loop_feedback_level("cli: loop with the feedback at its own level", [] {
  auto arguments = loop_arguments(write_loop_wave("shifted.txt", false, -0.4));
  const Result at_reference_level = nskmeas(arguments);
  check_near(figure(at_reference_level, "locked"), 0, 0, "no feedback edge at 0.35 V");
  arguments.insert(arguments.end(), {"--fb-level", "-0.05"});
  const Result result = nskmeas(arguments);
  check_near(figure(result, "locked"), 1, 0, "locked");
  check_near(figure(result, "lock_time_ns"), 46, 1e-6, "lock time at edge 11");
});

const test::Register loop_dead("cli: loop with a dead feedback is not locked", [] {
  const Result result = nskmeas(loop_arguments(write_loop_wave("dead.txt", true)));
  check(result.status == 0, "exit status " + std::to_string(result.status));
  check_near(figure(result, "locked"), 0, 0, "not locked");
  check(!result.figures.count("lock_time_ns"), "no lock time");
  check(!result.figures.count("static_phase_error_ps"), "no static error");
  check(!result.figures.count("step_peak_ps"), "no step peak");
  check(result.err.find("not measured") != std::string::npos, "reason on stderr");
});

std::string write_clock_wave(const std::string& name) {
  const auto clock = test::clock_wave(test::regular_edges(100 * ps, 250 * ps, 20), 125 * ps,
                                      10 * ps, 0.7);
  const test::Pwl supply{{0, 1 * ns}, {-1.5e-3, -1.5e-3}};
  const auto time = test::merged_time({&clock}, 5.5 * ns);
  const std::string path = test::scratch_file(name);
  test::write_wrdata(path, {"v(ph0)", "vdd#branch"}, time,
                     {test::sample(clock, time), test::sample(supply, time)});
  return path;
}

const test::Register period_run("cli: period of a 4 GHz clock", [] {
  const std::string wave = write_clock_wave("clock.txt");
  const Result all = nskmeas({"period", "--wave", wave, "--col", "v(ph0)", "--level", "0.35"});
  check(all.status == 0, "exit status");
  check_near(figure(all, "period_ps"), 250, 1e-6, "period");
  check_near(figure(all, "freq_ghz"), 4, 1e-8, "frequency");
  check_near(figure(all, "edges"), 20, 0, "edge count");
  const Result last = nskmeas(
      {"period", "--wave", wave, "--col", "v(ph0)", "--level", "0.35", "--last", "5"});
  check_near(figure(last, "edges"), 5, 0, "last 5 edges");
  check_near(figure(last, "period_ps"), 250, 1e-6, "period of the last 5");
});

const test::Register edges_run("cli: edges one a line", [] {
  const std::string wave = write_clock_wave("clock.txt");
  const Result result = nskmeas(
      {"edges", "--wave", wave, "--col", "v(ph0)", "--level", "0.35", "--edge", "fall"});
  check(result.status == 0, "exit status");
  std::istringstream lines(result.out);
  std::vector<double> times;
  double time = 0;
  while (lines >> time) times.push_back(time);
  check(times.size() == 20, "20 falling edges");
  check_near(times.front(), 225 * ps, 1e-6 * ps, "first fall");
  check_near(times.back(), 4975 * ps, 1e-6 * ps, "last fall");
});

const test::Register power_run("cli: power of a known current", [] {
  const std::string wave = write_clock_wave("clock.txt");
  const Result result = nskmeas({"power", "--wave", wave, "--supply", "i(vdd)", "--vdd", "0.7",
                                 "--from", "1e-9", "--to", "4e-9"});
  check(result.status == 0, "exit status " + result.err);
  check_near(figure(result, "power_mw"), 1.05, 1e-9, "1.5 mA at 0.7 V");
});

std::string write_text(const std::string& name, const std::string& text) {
  const std::string path = test::scratch_file(name);
  std::ofstream(path) << text;
  return path;
}

// Ten-cycle run: reference from 10 ns, feedback 150 ps late and closing, a 16-edge clock
std::string write_correction_wave(const std::string& name, double growth_ps) {
  std::vector<double> reference_rises, feedback_rises, clock_rises;
  for (int n = 0; n < 14; ++n) {
    reference_rises.push_back(10 * ns + n * period);
    feedback_rises.push_back(reference_rises.back() +
                             (150 * std::exp(-n / 5.0) + growth_ps * n) * ps);
  }
  for (double rise = 9 * ns; rise < 66 * ns; rise += 250 * ps) clock_rises.push_back(rise);
  const auto reference = test::clock_wave(reference_rises, 0.5 * period, 20 * ps, 0.7);
  const auto feedback = test::clock_wave(feedback_rises, 0.5 * period, 20 * ps, 0.7);
  const auto clock = test::clock_wave(clock_rises, 125 * ps, 10 * ps, 0.7);
  const auto time = test::merged_time({&reference, &feedback, &clock}, 70 * ns);
  const std::string path = test::scratch_file(name);
  test::write_wrdata(path, {"v(ref)", "v(fdiv)", "v(divclk)"}, time,
                     {test::sample(reference, time), test::sample(feedback, time),
                      test::sample(clock, time)});
  return path;
}

std::vector<std::string> correction_arguments(const std::string& wave) {
  return {"correction", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fdiv)", "--level", "0.35",
          "--from", "9e-9", "--cycles", "10"};
}

const test::Register correction_run("cli: correction of a ten-cycle run", [] {
  auto arguments = correction_arguments(write_correction_wave("correction.txt", 0));
  arguments.insert(arguments.end(), {"--clk", "v(divclk)", "--ratio", "16"});
  const Result result = nskmeas(arguments);
  check(result.status == 0, "exit status " + result.err);
  check_near(figure(result, "count_ok"), 1, 0, "count");
  check_near(figure(result, "feedback_cycles"), 10, 0, "10 cycles");
  check_near(figure(result, "clock_per_feedback_min"), 16, 0, "16 clock edges");
  check_near(figure(result, "first_error_ps"), 150, 1e-3, "first error");
  check_near(figure(result, "last_error_ps"), 150 * std::exp(-2.0), 1e-3, "last error");
  check_near(figure(result, "correction_ok"), 1, 0, "correction");

  const Result growing = nskmeas(correction_arguments(write_correction_wave("growing.txt", 30)));
  check(growing.status == 0, "exit status");
  check_near(figure(growing, "count_ok"), 1, 0, "count");
  check_near(figure(growing, "sign_ok"), 0, 0, "wrong sign");
  check_near(figure(growing, "correction_ok"), 0, 0, "no correction");

  auto wrong_ratio = correction_arguments(write_correction_wave("correction.txt", 0));
  wrong_ratio.insert(wrong_ratio.end(), {"--clk", "v(divclk)", "--ratio", "8"});
  check_near(figure(nskmeas(wrong_ratio), "count_ok"), 0, 0, "ratio 8");
});

const test::Register compare_bad("cli: step-compare with bad input exits 2", [] {
  const std::string table = write_text(
      "edges.csv", "cycle,t_ref_ns,error_ps,edge_kind\n0,2,5,window\n" +
                       std::string("1,6,-95,step\n2,10,-60,step\n3,14,-30,step\n"));
  const std::string model = write_text("model.csv", "cycle,error_ps\n0,-100\n1,-70\n2,-35\n");
  const auto compare = [&](const std::string& measured, const std::string& modelled) {
    return std::vector<std::string>{"step-compare", "--measured", measured, "--model", modelled,
                                    "--step-ps", "100", "--least-edges", "3"};
  };
  const Result good = nskmeas(compare(table, model));
  check(good.status == 0, "the good pair passes: " + good.err);
  check_near(figure(good, "step_error_pct"), 5, 1e-9, "5 % at edge 1");

  check_fails(compare(test::scratch_file("absent.csv"), model), "missing measured table");
  check_fails(compare(table, test::scratch_file("absent.csv")), "missing model table");
  check_fails(compare(table, write_text("bad.csv", "cycle,error_ps\n0,-100\n1,x\n2,-35\n")),
              "garbled model");
  check_fails(compare(write_text("bad.csv", "cycle,t_ref_ns,error_ps,edge_kind\n0,2,5\n"), model),
              "garbled measured");
  auto more = compare(table, model);
  more.back() = "4";
  check_fails(more, "fewer edges than asked");
  check_fails({"step-compare", "--measured", table, "--model", model, "--step-ps", "0"},
              "zero step");
});

const test::Register correction_bad("cli: correction with bad input exits 2", [] {
  const std::string wave = write_correction_wave("correction.txt", 0);
  auto missing = correction_arguments(wave);
  missing[6] = "v(nothere)";
  check_fails(missing, "missing column");
  auto lonely = correction_arguments(wave);
  lonely.insert(lonely.end(), {"--clk", "v(divclk)"});
  check_fails(lonely, "clock without ratio");
  auto long_run = correction_arguments(wave);
  long_run.back() = "14";
  check_fails(long_run, "more cycles than the run holds");
  check_fails(correction_arguments(test::scratch_file("absent.txt")), "missing file");
});

std::vector<std::string> power_of(const std::string& wave) {
  return {"power", "--wave", wave, "--supply", "i(vdd)", "--vdd", "0.7", "--from", "0",
          "--to", "1e-12"};
}

const test::Register bad_input("cli: bad input exits 2", [] {
  const std::string good = write_text("good.txt", "time i(vdd)\n0 -1e-3\n1e-12 -1e-3\n");
  check(nskmeas(power_of(good)).status == 0, "the good file passes");

  check_fails(power_of(test::scratch_file("absent.txt")), "missing file");
  check_fails(power_of(write_text("garbled.txt", "time i(vdd)\n0 -1e-3\n1e-12 -1e-3x\n")),
              "garbled row");
  check_fails(power_of(write_text("one_row.txt", "time i(vdd)\n0 -1e-3\n")), "one row");
  check_fails(power_of(write_text("backwards.txt", "time i(vdd)\n0 -1e-3\n0 -1e-3\n")),
              "repeated time");
  check_fails({"power", "--wave", good, "--supply", "i(vss)", "--vdd", "0.7", "--from", "0",
               "--to", "1e-12"},
              "missing column");

  auto loop = loop_arguments(good);
  loop[6] = "v(nothere)";
  check_fails(loop, "loop with a missing column");
});

const test::Register ripple_run("cli: ripple figures and the spur", [] {
  // 0.35 V with 2 mV at 250 MHz and 1 mV at 500 MHz, every 2 ps for 80 ns
  std::vector<double> time, vctrl;
  for (int k = 0; k <= 40000; ++k) {
    const double t = k * 2 * ps;
    time.push_back(t);
    vctrl.push_back(0.35 + 2e-3 * std::sin(2 * M_PI * 250e6 * t) + 1e-3 * std::cos(4 * M_PI * 250e6 * t));
  }
  const std::string wave = test::scratch_file("ripple.txt");
  test::write_wrdata(wave, {"v(vctrl)"}, time, {vctrl});
  const std::vector<std::string> arguments{"ripple", "--wave", wave, "--col", "v(vctrl)",
                                           "--freq-hz", "250e6", "--from", "8e-9", "--cycles", "16",
                                           "--kvco-ghz-per-v", "3"};
  const Result result = nskmeas(arguments);
  check(result.status == 0, "exit status " + std::to_string(result.status) + ": " + result.err);
  check_near(figure(result, "ripple_mv"), 2, 0.01, "fundamental in mV");
  check_near(figure(result, "ripple_phase_deg"), 90, 0.5, "a sine lags the cosine by 90 degrees");
  check_near(figure(result, "ripple_mean_v"), 0.35, 1e-5, "mean");
  check_near(figure(result, "ref_spur_dbc"), -38.42, 0.02, "spur at 3 GHz/V");
  check_near(figure(result, "ripple_cycles"), 16, 0, "cycles");

  auto missing = arguments;
  missing[4] = "v(nothere)";
  check_fails(missing, "ripple with a missing column");
  auto past = arguments;
  past[10] = "40";
  check_fails(past, "ripple past the end");
  auto window = arguments;
  window.insert(window.end(), {"--window", "flat"});
  check_fails(window, "unknown window");
  check_fails({"ripple", "--wave", test::scratch_file("nothere.txt"), "--col", "v(vctrl)",
               "--freq-hz", "250e6", "--from", "0", "--cycles", "1"},
              "missing file");
  check_fails({"ripple", "--wave", write_text("garbled.txt", "time v(vctrl)\n0 0.35\n1e-9 0.3x5\n2e-9 0.35\n"),
               "--col", "v(vctrl)", "--freq-hz", "250e6", "--from", "0", "--cycles", "1"},
              "garbled wave");
});

const test::Register lock_point_run("cli: lock point of the search and of the gain pair", [] {
  const std::string search = write_text("search.points",
      "6 0.30 0.7 4.09\n6 0.40 0.7 4.43\n7 0.40 0.7 4.17\n7 0.30 0.7 3.85\n8 0.30 0.7 3.66\n8 0.40 0.7 3.93\n");
  const Result chosen = nskmeas({"lock-point", "--points", search, "--target-ghz", "4.0", "--middle", "0.35"});
  check(chosen.status == 0, "exit status " + std::to_string(chosen.status) + ": " + chosen.err);
  check_near(figure(chosen, "band"), 7, 0, "band 7");
  check_near(figure(chosen, "lock_vctrl_v"), 0.346875, 1e-6, "chord lock voltage");
  check_near(figure(chosen, "kvco_ghz_per_v"), 3.2, 1e-6, "chord slope");
  check_near(figure(chosen, "lock_inside"), 1, 0, "inside");

  const std::string pair = write_text("gain.points", "7 0.3275 0.72 3.9352\n7 0.3675 0.72 4.0664\n");
  const Result gain = nskmeas({"lock-point", "--points", pair, "--target-ghz", "4.0"});
  check_near(figure(gain, "kvco_ghz_per_v"), 3.28, 1e-6, "gain pair slope");
  check_near(figure(gain, "lock_vctrl_v"), 0.3275 + 0.0648 / 3.28, 1e-6, "gain pair lock");

  check_near(figure(chosen, "bracketed"), 1, 0, "bracketed");
  const Result under = nskmeas({"lock-point", "--points", search, "--target-ghz", "4.0", "--middle", "0.45"});
  check(under.status == 0, "not bracketed still exits 0: " + under.err);
  check_near(figure(under, "bracketed"), 0, 0, "not bracketed");
  check_near(figure(under, "next_band"), 9, 0, "the next band is 9");
  check(!under.figures.count("band"), "no band chosen");
  check_fails({"lock-point", "--points", write_text("top.points", "15 0.3 0.7 4.3\n15 0.4 0.7 4.6\n"),
               "--target-ghz", "4.0", "--middle", "0.35"},
              "the middle beyond band 15");
  check_fails({"lock-point", "--points", search, "--target-ghz", "4.0"}, "three bands without --middle");
  check_fails({"lock-point", "--points", test::scratch_file("nothere.points"), "--target-ghz", "4.0"},
              "missing file");
  check_fails({"lock-point", "--points", write_text("garbled.points", "7 0.30 0.7 3.8\n7 0.4O 0.7 4.2\n"),
               "--target-ghz", "4.0"},
              "garbled points");
});

const test::Register bad_usage("cli: bad usage exits 2", [] {
  const std::string good = write_text("good.txt", "time i(vdd)\n0 -1e-3\n1e-12 -1e-3\n");
  auto arguments = power_of(good);
  arguments.push_back("--colour");
  arguments.push_back("red");
  check_fails(arguments, "unknown option");
  check_fails({"power", "--wave", good, "--supply", "i(vdd)", "--vdd", "0.7", "--from", "0"},
              "missing option");
  check_fails({"power", "--wave", good, "--supply", "i(vdd)", "--vdd", "0.7V", "--from", "0",
               "--to", "1e-12"},
              "garbled number");
  check_fails({"edges", "--wave", good, "--col", "i(vdd)", "--level", "0", "--edge", "up"},
              "unknown edge");
  check_fails({"jitter", "--wave", good}, "unknown command");
  check_fails({}, "no command");
});

}  // namespace

namespace {

const test::Register spacing_cli("cli: spacing and spacing-stats", [] {
  // Four phases at 100 ps, phase 2 3 ps late, sampled every 0.5 ps
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;
  const auto time = test::uniform_time(1.2 * ns, 0.5 * ps);
  for (int k = 0; k < 4; ++k) {
    const double offset = k * 25 * ps + (k == 2 ? 3 * ps : 0.0);
    const auto wave = test::clock_wave(test::regular_edges(100 * ps + offset, 100 * ps, 10), 50 * ps, 8 * ps, 0.7);
    names.push_back("v(p" + std::to_string(k) + ")");
    columns.push_back(test::sample(wave, time));
  }
  const std::string path = test::scratch_file("spacing.txt");
  test::write_wrdata(path, names, time, columns);
  const Result result = nskmeas({"spacing", "--wave", path, "--cols", "v(p0),v(p1),v(p2),v(p3)", "--level", "0.35",
                                 "--from", "0.2e-9", "--cycles", "6"});
  check(result.status == 0, "status 0: " + result.err);
  check_near(figure(result, "period_ps"), 100, 0.01, "period");
  check_near(figure(result, "spacing1_ps"), 28, 0.01, "spacing 1");
  check_near(figure(result, "spacing2_ps"), 22, 0.01, "spacing 2");
  check_near(figure(result, "spacing_error_ps"), 3, 0.01, "worst");
  // Columns in the wrong order fail; so do a missing column and a missing file
  check_fails({"spacing", "--wave", path, "--cols", "v(p0),v(p2),v(p1),v(p3)", "--level", "0.35", "--from", "0.2e-9",
               "--cycles", "6"}, "phases out of order");
  check_fails({"spacing", "--wave", path, "--cols", "v(p0),v(p1),v(p9),v(p3)", "--level", "0.35", "--from", "0.2e-9",
               "--cycles", "6"}, "missing column");
  check_fails({"spacing", "--wave", test::scratch_file("none.txt"), "--cols", "v(p0),v(p1),v(p2)", "--level", "0.35",
               "--from", "0", "--cycles", "2"}, "missing file");
  check_fails({"spacing", "--wave", path, "--cols", "v(p0),v(p1),v(p2),v(p3)", "--level", "0.35", "--from", "0.2e-9",
               "--cycles", "40"}, "more cycles than the run holds");

  // Stats of two tables: worst and the stage between them
  const std::string outer = test::scratch_file("outer.csv"), inner = test::scratch_file("inner.csv");
  std::ofstream(outer) << "seed,period_ps,spacing0_ps,spacing1_ps,spacing2_ps\n1,75,25,25,25\n2,75,24,27,24\n3,75,26,23,26\n";
  std::ofstream(inner) << "seed,period_ps,spacing0_ps,spacing1_ps,spacing2_ps\n1,75,25,25,25\n2,75,24,26,25\n3,75,26,24,25\n";
  const Result stats = nskmeas({"spacing-stats", "--table", outer, "--nodes", inner});
  check(stats.status == 0, "stats status 0: " + stats.err);
  check_near(figure(stats, "spacing_error_ps"), 2, 1e-6, "worst of the outer table");
  check_near(figure(stats, "worst_seed"), 2, 0, "worst seed");
  check_near(figure(stats, "sigma1_ps"), 2, 1e-6, "sigma of 25, 27, 23");
  check_near(figure(stats, "node_sigma1_ps"), 1, 1e-6, "inner sigma of 25, 26, 24");
  check_near(figure(stats, "buffer_sigma1_ps"), 1, 1e-6, "stage sigma of 0, 1, -1");
  std::ofstream(inner) << "seed,period_ps,spacing0_ps,spacing1_ps\n1,75,25,50\n2,75,24,51\n";
  check_fails({"spacing-stats", "--table", outer, "--nodes", inner}, "inner table of another width");
  check_fails({"spacing-stats", "--table", test::scratch_file("none.csv")}, "missing table");
});

const test::Register mismatch_cli("cli: mismatch prints one alter line a FinFET", [] {
  const std::string path = test::scratch_file("mismatch.sp");
  std::ofstream(path) << ".subckt inv a y vdd vss\nNn y a vss vss nmos_rvt l=20n nfin=4\n"
                         "Np y a vdd vdd pmos_rvt l=20n nfin=4\n.ends inv\n";
  const Result result = nskmeas({"mismatch", "--netlist", path, "--instances", "x1:inv,x2:inv", "--seed", "5",
                                 "--sigma-mv", "12"});
  check(result.status == 0, "status 0: " + result.err);
  std::istringstream lines(result.out);
  std::string line;
  std::vector<std::string> all;
  while (std::getline(lines, line)) all.push_back(line);
  check(all.size() == 4, "4 lines, got " + std::to_string(all.size()));
  check(all[0].rfind("alter @n.x1.nn[delvtrand]=", 0) == 0, "first line: " + all[0]);
  check(all[3].rfind("alter @n.x2.np[delvtrand]=", 0) == 0, "last line: " + all[3]);
  const Result again = nskmeas({"mismatch", "--netlist", path, "--instances", "x1:inv,x2:inv", "--seed", "5",
                                "--sigma-mv", "12"});
  check(again.out == result.out, "same seed, same draws");
  check_fails({"mismatch", "--netlist", path, "--instances", "x1:nosuch", "--seed", "5", "--sigma-mv", "12"},
              "unknown subcircuit");
  check_fails({"mismatch", "--netlist", path, "--instances", "x1", "--seed", "5", "--sigma-mv", "12"},
              "instance with no subcircuit");
  check_fails({"mismatch", "--netlist", path, "--instances", "x1:inv", "--seed", "-1", "--sigma-mv", "12"},
              "negative seed");
});

}  // namespace

namespace {

const test::Register snapshot_cli("cli: snapshot gives each node's voltage at a time", [] {
  // Two ramps sampled every 10 ps: at 25 ps one reads 0.25 V, the other 0.5 V
  const auto time = test::uniform_time(100 * ps, 10 * ps);
  std::vector<double> slow, fast;
  for (double t : time) {
    slow.push_back(t / (100 * ps));
    fast.push_back(2 * t / (100 * ps));
  }
  const std::string path = test::scratch_file("snapshot.txt");
  test::write_wrdata(path, {"v(n0)", "v(xring.foot0)"}, time, {slow, fast});
  const Result result = nskmeas({"snapshot", "--wave", path, "--at", "25e-12"});
  check(result.status == 0, "status 0: " + result.err);
  std::istringstream lines(result.out);
  std::string first, second;
  std::getline(lines, first);
  std::getline(lines, second);
  check(first.rfind(".ic v(n0)=2.5", 0) == 0, "first line: " + first);
  check(second.rfind(".ic v(xring.foot0)=5.0", 0) == 0, "second line: " + second);
  check_fails({"snapshot", "--wave", path, "--at", "2e-10"}, "time past the end");
  test::write_wrdata(path, {"v(n0)", "i(vring)"}, time, {slow, fast});
  check_fails({"snapshot", "--wave", path, "--at", "25e-12"}, "a current column");
});

}  // namespace

namespace {

const test::Register offset_cli("cli: offset and offset-stats", [] {
  // Six reference cycles of 4 ns; fb at -20 and +20 ps in turn; the charge a cycle is 90 uA times the
  // offset less 4 ps, so it crosses zero at +4 ps
  const auto ref_edges = test::regular_edges(2 * ns, 4 * ns, 6);
  std::vector<double> fb_edges;
  test::Pwl current;
  current.time_s = {0.0};
  current.value = {0.0};
  for (std::size_t k = 0; k < ref_edges.size(); ++k) {
    const double offset = (k % 2 == 0 ? -20 : 20) * ps;
    fb_edges.push_back(ref_edges[k] + offset);
    // a 1 ns wide pulse after the edges, of the cycle's charge
    const double amps = 90e-6 * (offset - 4 * ps) / (1 * ns);
    const double start = ref_edges[k] + 0.5 * ns;
    current.time_s.insert(current.time_s.end(), {start, start + 1 * ps, start + 1 * ns, start + 1 * ns + 1 * ps});
    current.value.insert(current.value.end(), {0.0, amps, amps, 0.0});
  }
  const auto ref = test::clock_wave(ref_edges, 2 * ns, 20 * ps, 0.7);
  const auto fb = test::clock_wave(fb_edges, 2 * ns, 20 * ps, 0.7);
  const auto time = test::merged_time({&ref, &fb, &current}, 26 * ns);
  const std::string path = test::scratch_file("offset.txt");
  test::write_wrdata(path, {"v(ref_clk)", "v(fb)", "i(vhold)"}, time,
                     {test::sample(ref, time), test::sample(fb, time), test::sample(current, time)});
  const std::vector<std::string> base{"offset", "--wave", path, "--ref", "v(ref_clk)", "--fb", "v(fb)",
                                      "--current", "i(vhold)", "--level", "0.35", "--from", "1e-9"};
  auto with = [&](std::vector<std::string> extra) {
    std::vector<std::string> arguments(base);
    arguments.insert(arguments.end(), extra.begin(), extra.end());
    return arguments;
  };
  const Result result = nskmeas(with({"--cycles", "4", "--pattern", "2"}));
  check(result.status == 0, "status 0: " + result.err);
  check_near(figure(result, "offset0_ps"), -20, 1e-6, "first place's offset");
  check_near(figure(result, "charge1_fc"), 90e-6 * 16e-12 * 1e15, 1e-6, "second place's charge");
  check_near(figure(result, "static_phase_error_ps"), 4, 1e-6, "zero of the charge");
  check_near(figure(result, "charge_gain_c_per_s"), 90e-6, 1e-12, "charge gain");
  check_fails(with({"--cycles", "9", "--pattern", "2"}), "more cycles than the run holds");
  check_fails(with({"--cycles", "4", "--pattern", "1"}), "a pattern of one");
  check_fails(with({"--cycles", "4", "--pattern", "2", "--current", "i(none)"}), "missing column");

  // Stats of the seeds, and a group's share of the whole run's variance
  const std::string seeds = test::scratch_file("offset_seeds.csv"), whole = test::scratch_file("offset_whole.csv");
  std::ofstream(seeds) << "seed,error_ps\n1,-1\n2,1\n3,3\n";
  std::ofstream(whole) << "seed,error_ps\n1,-2\n2,2\n3,6\n";
  const Result stats = nskmeas({"offset-stats", "--table", seeds, "--whole", whole});
  check(stats.status == 0, "stats status 0: " + stats.err);
  check_near(figure(stats, "offset_error_ps"), 3, 0, "worst");
  check_near(figure(stats, "worst_seed"), 3, 0, "worst seed");
  check_near(figure(stats, "median_seed"), 2, 0, "median seed");
  check_near(figure(stats, "best_seed"), 1, 0, "best seed: the first of equal magnitudes");
  check_near(figure(stats, "offset_mean_ps"), 1, 1e-12, "mean");
  check_near(figure(stats, "offset_sigma_ps"), 2, 1e-12, "sigma");
  check_near(figure(stats, "variance_share_pct"), 25, 1e-9, "a quarter of the variance");
  std::ofstream(seeds) << "seed,error_ps\n1,x\n";
  check_fails({"offset-stats", "--table", seeds}, "an unparsed line");
});

}  // namespace
